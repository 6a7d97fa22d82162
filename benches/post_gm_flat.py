"""gm spread over common mode, and junction extremes of every npn13G2, from the gm_flat run."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, measure, netlist, raw


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "gm_flat.dat")
    cm, values = benchdata.read_table(path)
    gain = benchdata.column(values, "a10k", path)
    out_error = benchdata.column(values, "out_err", path)
    if np.max(np.abs(out_error)) > 0.2:
        bad = cm[np.argmax(np.abs(out_error))]
        raise measure.MeasureError(f"servo lost OUT at CM {bad:.2f} V: op-amp not in its linear range")
    # with the servo closed, OUT - MID = INN - CM = minus the input offset
    offset = -out_error
    for x, a, v in zip(cm, gain, offset):
        print(f"cm {x:5.2f} V  |A(10 kHz)| {a:8.3f}  offset {1e3 * v:8.3f} mV")
    window = (cm >= 1.2 - 1e-6) & (cm <= 2.0 + 1e-6)
    if window.sum() < 2:
        raise measure.MeasureError("fewer than two points between 1.2 and 2.0 V of CM")
    span = float(np.ptp(offset[window]))
    print(f"offset_span_mv = {1e3 * span:.4f}")
    spread = measure.spread_pct(gain)
    low, low_cm = measure.worst(gain, list(cm), "min")
    high, high_cm = measure.worst(gain, list(cm), "max")
    print(f"lowest at cm {low_cm:.2f} V, highest at cm {high_cm:.2f} V")
    print(f"gm_var_pct = {spread:.3f}")

    plot = raw.read_one(os.path.join(folder, "gm_flat_dc.raw"))
    cells = sorted(glob.glob(os.path.join(folder, "*.spice")))
    devices = netlist.flatten([os.path.join(folder, "run.sp")] + cells, ["npn13g2"])
    print(f"{len(devices)} npn13G2 devices")
    vce, vce_device, reverse, reverse_device = junctions.junction_extremes(plot, devices)
    print(f"largest VCE at {vce_device}; largest reverse VBE at {reverse_device}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbe_reverse_max_v = {reverse:.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
