"""Phase margins of the stability run: each op-amp's own loop and the coupled A1/A2 loops."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, measure


def loop_gain(folder, name, driven, driving):
    """Return ratio T = -V(op-amp side) / V(network side), summed over the listed pairs."""
    path = os.path.join(folder, f"stab_{name}.dat")
    freq, values = benchdata.read_table(path)
    amp = sum(sign * benchdata.column(values, node, path) for node, sign in driving)
    net = sum(sign * benchdata.column(values, node, path) for node, sign in driven)
    return freq, -amp / net


def margin(folder, name, driven, driving):
    freq, loop = loop_gain(folder, name, driven, driving)
    pm = measure.phase_margin(freq, loop)
    fu = measure.unity_frequency(freq, loop)
    print(f"loop {name}: unity at {fu / 1e3:8.2f} kHz, phase margin {pm:6.2f} deg")
    return pm


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    own1 = margin(folder, "a1", [("o1", 1)], [("a1o", 1)])
    own2 = margin(folder, "a2", [("o2", 1)], [("a2o", 1)])
    common = margin(folder, "cm", [("o1", 1), ("o2", 1)], [("a1o", 1), ("a2o", 1)])
    differential = margin(folder, "dm", [("o1", 1), ("o2", -1)], [("a1o", 1), ("a2o", -1)])
    own3 = margin(folder, "a3", [("outn", 1)], [("a3o", 1)])
    pm1, loop1 = measure.worst([own1, common, differential], ["own", "common", "differential"], "min")
    pm2, loop2 = measure.worst([own2, common, differential], ["own", "common", "differential"], "min")
    print(f"A1 limited by its {loop1} loop, A2 by its {loop2} loop")
    print(f"pm_a1_deg = {pm1:.3f}")
    print(f"pm_a2_deg = {pm2:.3f}")
    print(f"pm_a3_deg = {own3:.3f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
