"""gm spread over common mode, offset against CM, and junction extremes of every npn13G2."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, measure, netlist, raw

FREQ = 10e3
WINDOW = 0.2e-3
RAMP = (0.5e-3, 14.1e-3)
POINTS = 34
INVERSE_BETA = 5.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    path = os.path.join(folder, "gm_flat_tran.dat")
    time, values = benchdata.read_table(path)
    cm = benchdata.column(values, "cm", path)
    aout = benchdata.column(values, "aout", path)
    out = benchdata.column(values, "out", path)
    if np.max(np.abs(aout - np.median(aout))) > 0.2:
        bad = cm[np.argmax(np.abs(aout - np.median(aout)))]
        raise measure.MeasureError(f"OUT left mid-supply at CM {bad:.2f} V: op-amp not in its linear range")
    half = WINDOW / 2
    centres = np.linspace(RAMP[0] + half, RAMP[1] - half, POINTS)
    # loop gain T = -V(op-amp side) / V(network side); |A| = |T| / beta
    ratio = measure.windowed_ratio(time, out, aout, FREQ, centres, WINDOW)
    gain = INVERSE_BETA * np.abs(ratio)
    cm_at = np.interp(centres, time, cm)
    for x, a in zip(cm_at, gain):
        print(f"cm {x:5.2f} V  |A(10 kHz)| {a:8.3f}")
    low, low_cm = measure.worst(gain, [f"{x:.2f} V" for x in cm_at], "min")
    high, high_cm = measure.worst(gain, [f"{x:.2f} V" for x in cm_at], "max")
    print(f"lowest {low:.3f} at CM {low_cm}, highest {high:.3f} at CM {high_cm}")
    print(f"gm_var_pct = {measure.spread_pct(gain):.3f}")

    sweep = raw.read_one(os.path.join(folder, "gm_flat_dc.raw"))
    cm_dc = np.real(sweep.scale)
    offset = np.real(sweep["cm"] - sweep["inn"])
    window = (cm_dc >= 1.2 - 1e-6) & (cm_dc <= 2.0 + 1e-6)
    if window.sum() < 2:
        raise measure.MeasureError("fewer than two points between 1.2 and 2.0 V of CM")
    print(f"offset {1e3 * offset[0]:.3f} mV at CM 0 V, {1e3 * offset[-1]:.3f} mV at CM {cm_dc[-1]:.2f} V")
    print(f"offset_span_mv = {1e3 * float(np.ptp(offset[window])):.4f}")

    cells = sorted(glob.glob(os.path.join(folder, "*.spice")))
    devices = netlist.flatten([os.path.join(folder, "run.sp")] + cells, ["npn13g2"])
    print(f"{len(devices)} npn13G2 devices")
    vce, vce_device, reverse, reverse_device = junctions.junction_extremes(sweep, devices)
    print(f"largest VCE at {vce_device}; largest reverse VBE at {reverse_device}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbe_reverse_max_v = {reverse:.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
