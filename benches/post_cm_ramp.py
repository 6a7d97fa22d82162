"""Largest VCE of every npn13G2 while both inputs ramp, then step, down to AVSS and back together."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, netlist, raw
from lbmeas.measure import MeasureError

# the deck's inputs: ramps down from 20 us and up from 120 us, 1 us steps at 220 us and 320 us;
# each window runs until the next event starts
RAMPS = (20e-6, 220e-6)
STEPS = (220e-6, 400e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.read_one(os.path.join(folder, "cm_ramp.raw"))
    time = np.real(plot.scale)
    if time[-1] < STEPS[1] * 0.999:
        raise MeasureError(f"the record ends at {1e6 * time[-1]:.1f} us, before the steps do")
    cells = sorted(glob.glob(os.path.join(folder, "*.spice")))
    devices = netlist.flatten([os.path.join(folder, "run.sp")] + cells, ["npn13g2"])
    print(f"{len(devices)} npn13G2 devices")
    cm = np.real(plot["inps"])
    print(f"input common mode from {cm.max():.3f} V to {cm.min():.3f} V")
    figures = {}
    for name, (start, stop) in (("ramp", RAMPS), ("step", STEPS)):
        vce, device, reverse, where = junctions.junction_extremes(raw.between(plot, start, stop),
                                                                  devices)
        print(f"{name}s: largest VCE {vce:.4f} V at {device}, "
              f"largest reverse VBE {reverse:.4f} V at {where}")
        figures[name] = vce
    print(f"vce_ramp_max_v = {figures['ramp']:.4f}")
    print(f"vce_step_max_v = {figures['step']:.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
