"""Wake-up figures: VALID time, settling of OUT, the clamp before EN, junction extremes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, measure, netlist, raw

T_EN = 100e-6
T_FINAL = T_EN + 2e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.read_one(os.path.join(folder, "wake.raw"))
    time = np.real(plot.scale)
    out = np.real(plot["out"])
    ref = np.real(plot["ref"])
    vin = np.real(plot["inps"] - plot["inns"])
    dvdd = float(np.real(plot["dvdd"][-1]))

    t_en = measure.crossing(time, np.real(plot["en"]), dvdd / 2, "rise")
    t_bias = measure.crossing(time, np.real(plot["bias_en"]), dvdd / 2, "rise", after=t_en)
    t_rel = measure.crossing(time, np.real(plot["rel"]), dvdd / 2, "rise", after=t_bias)
    t_valid = measure.crossing(time, np.real(plot["valid"]), dvdd / 2, "rise", after=t_rel)
    print(f"EN at {1e6 * t_en:.1f} us; BIAS_EN +{1e6 * (t_bias - t_en):.1f} us, "
          f"REL +{1e6 * (t_rel - t_en):.1f} us, VALID +{1e6 * (t_valid - t_en):.1f} us")

    before = measure.value_at(time, out - ref, t_en - 1e-6)
    at_valid = measure.value_at(time, out, t_valid)
    final = measure.value_at(time, out, t_en + 2e-3)
    step = measure.value_at(time, vin, t_en + 2e-3)
    gain_valid = (at_valid - measure.value_at(time, ref, t_valid)) / step
    gain_final = (final - measure.value_at(time, ref, t_en + 2e-3)) / step
    print(f"OUT - REF before EN {1e3 * before:.3f} mV; gain at VALID {gain_valid:.4f}, "
          f"at 2 ms {gain_final:.4f}")

    # bias phase: A1 and A2 awake, A3 still off on the live switch bias
    supply = plot["i(vavdd)"] if "i(vavdd)" in plot else plot["vavdd#branch"]
    idd_bias = -measure.mean_over(time, np.real(supply), t_bias, t_rel)
    p3 = measure.value_at(time, np.real(plot["xcore.p3"]), t_rel - 1e-6)
    divider = measure.value_at(time, np.real(plot["xcore.o1"] + plot["ref"]) / 2, t_rel - 1e-6)
    print(f"bias phase: AVDD {1e6 * idd_bias:.2f} uA on average; at its end P3 {p3:.4f} V, "
          f"{1e3 * (p3 - divider):.3f} mV from the divider of O1 and REF")

    devices = netlist.flatten([os.path.join(folder, "run.sp")], ["npn13g2"])
    vce, vce_device, reverse, reverse_device = junctions.junction_extremes(plot, devices)
    print(f"{len(devices)} npn13G2: largest VCE at {vce_device}, reverse VBE at {reverse_device}")

    # wake order (design review R2): each op-amp's summing mirror cascode gate VBNC reaches 90 %
    # of its final value before any folding source carries 10 % of its current (I R across its
    # degeneration rppd, from AVDD to SFDA, SFDB, SFLA or SFLB)
    leads = []
    for opamp, enable in (("xa1", "enh"), ("xa2", "enh"), ("xa3", "relh")):
        start = measure.crossing(time, np.real(plot[f"xcore.{enable}"]),
                                 float(np.real(plot["avdd"][-1])) / 2, "rise", after=t_en)
        t_mirror = measure.move_time(time, np.real(plot[f"xcore.{opamp}.vbnc"]), 0.9, start,
                                     time[-1])
        t_fold = min(measure.move_time(time, np.real(plot[f"xcore.{opamp}.{source}"]), 0.1, start,
                                       time[-1])
                     for source in ("sfda", "sfdb", "sfla", "sflb"))
        leads.append(t_fold - t_mirror)
        print(f"{opamp.upper()}: VBNC at 90 % {1e6 * (t_mirror - start):.2f} us after its "
              f"enable, first folding source at 10 % of its current {1e6 * (t_fold - start):.2f} us")

    print(f"t_valid_ms = {1e3 * (t_valid - t_en):.5f}")
    print(f"settle_err_mv = {1e3 * abs(at_valid - final):.4f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbe_reverse_max_v = {reverse:.4f}")
    print(f"out_before_en_mv = {1e3 * abs(before):.4f}")
    print(f"gain_at_valid = {gain_valid:.5f}")
    print(f"gain_at_2ms = {gain_final:.5f}")
    print(f"idd_bias_phase_ua = {1e6 * idd_bias:.3f}")
    print(f"p3_bias_phase_v = {p3:.4f}")
    print(f"p3_bias_phase_error_mv = {1e3 * (p3 - divider):.4f}")
    print(f"mirror_lead_us = {1e6 * min(leads):.3f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
