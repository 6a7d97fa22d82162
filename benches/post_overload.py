"""Largest VCE of every npn13G2 through the overloads, and OUT's recovery after each."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, measure, netlist, overload, raw

OPEN_LOOP = 0.05
OUTPUTS = {"O1": "xcore.o1", "O2": "xcore.o2", "OUT": "out"}
INPUTS = {"A1": ("inp", "xcore.fb1"), "A2": ("inn", "xcore.fb2"), "A3": ("xcore.p3", "xcore.n3")}
SETTLE_BAND = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.read_one(os.path.join(folder, "overload.raw"))
    time = np.real(plot.scale)
    inp = np.real(plot["inps"])
    inn = np.real(plot["inns"])
    out = np.real(plot["out"])

    # find the devices and the overloads
    cells = sorted(glob.glob(os.path.join(folder, "*.spice")))
    devices = netlist.flatten([os.path.join(folder, "run.sp")] + cells, ["npn13g2"])
    print(f"{len(devices)} npn13G2 devices")
    spans = overload.windows(time, inp, inn)
    print(f"{len(spans)} overloads")

    # each overload and the rest after it
    recoveries = []
    for number, (start, stop) in enumerate(spans):
        end = spans[number + 1][0] if number + 1 < len(spans) else time[-1]
        before = overload.held_until(time, inp, inn, start, stop)
        at_inp = measure.value_at(time, inp, before)
        at_inn = measure.value_at(time, inn, before)
        outputs = {name: measure.value_at(time, np.real(plot[node]), before)
                   for name, node in OUTPUTS.items()}
        errors = {name: measure.value_at(time, np.real(plot[plus] - plot[minus]), before)
                  for name, (plus, minus) in INPUTS.items()}
        opened = overload.open_loops(errors, OPEN_LOOP)
        part = raw.between(plot, start, end)
        vce, device, _, _ = junctions.junction_extremes(part, devices)
        settle = overload.recovery(time, out, stop, end, SETTLE_BAND)
        recoveries.append(settle)
        print(f"INP {at_inp:6.3f} V, INN {at_inn:6.3f} V: O1 {outputs['O1']:.3f} V, "
              f"O2 {outputs['O2']:.3f} V, OUT {outputs['OUT']:.3f} V, open {', '.join(opened)}; "
              f"largest VCE {vce:.4f} V at {device}; OUT back within 1 % in {1e6 * settle:.1f} us")

    # whole record, rests included
    vce, device, _, _ = junctions.junction_extremes(plot, devices)
    slowest, which = measure.worst(recoveries, [f"overload {n + 1}" for n in range(len(spans))])
    print(f"largest VCE at {device}; slowest recovery after {which}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"recovery_us = {1e6 * slowest:.2f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
