"""Loop gains and phase margins of the stability run, from two injections at each break."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, measure

F_LOOP = 10.0
F_START, F_STOP = 10.0, 100e6
OUTPUT = {1: "a1o", 2: "a2o", 3: "a3o"}
BREAK = {1: "o1x", 2: "o2x", 3: "outx"}


def weighted_sum(values, path, terms):
    return sum(sign * benchdata.column(values, name, path) for name, sign in terms)


# A1 and A2 broken together, in phase and in antiphase, as sums of their single runs
TOGETHER = {"cm": 1, "dm": -1}


def read_file(folder, name, kind):
    path = os.path.join(folder, f"stab_{name}_{kind}.dat")
    freq, values = benchdata.read_table(path)
    if abs(freq[0] / F_START - 1) > 1e-6 or abs(freq[-1] / F_STOP - 1) > 1e-6:
        raise benchdata.BenchDataError(f"{path}: sweep {freq[0]} to {freq[-1]} Hz, not the full one")
    return freq, values, path


def read_run(folder, name, kind):
    if name not in TOGETHER:
        return read_file(folder, name, kind)
    freq, first, path_1 = read_file(folder, "a1", kind)
    freq_2, second, path_2 = read_file(folder, "a2", kind)
    if len(freq) != len(freq_2) or np.any(np.abs(freq / freq_2 - 1) > 1e-9):
        raise benchdata.BenchDataError(f"{path_1} and {path_2} have different sweeps")
    path = f"{path_1} {'+' if TOGETHER[name] > 0 else '-'} {path_2}"
    return freq, benchdata.superpose(first, second, TOGETHER[name], path), path


def loop(folder, name, members):
    """Return frequency, T and the voltage run of one loop; members are (op-amp, sign) pairs."""
    freq_v, volts, path_v = read_run(folder, name, "v")
    freq_i, amps, path_i = read_run(folder, name, "i")
    if len(freq_v) != len(freq_i) or np.any(np.abs(freq_v / freq_i - 1) > 1e-9):
        raise benchdata.BenchDataError(f"stab_{name}: the two injections have different sweeps")
    returned = weighted_sum(volts, path_v, [(OUTPUT[k], s) for k, s in members])
    injected = weighted_sum(volts, path_v, [(BREAK[k], s) for k, s in members])
    voltage_ratio = -returned / injected
    # i(VINJ) flows from the break node back into the op-amp's output: the returned current
    # with its sign flipped, so the ratio below is -I(returned) / I(network)
    back = weighted_sum(amps, path_i, [(f"i(vinj{k})", s) for k, s in members])
    forward = weighted_sum(amps, path_i, [(f"i(vsns{k})", s) for k, s in members])
    current_ratio = back / forward
    return freq_v, measure.double_injection(voltage_ratio, current_ratio), volts, path_v


def report(name, freq, gain):
    pm = measure.phase_margin(freq, gain)
    fu = measure.unity_frequency(freq, gain)
    low = 20 * np.log10(abs(measure.value_at_frequency(freq, gain, F_LOOP)))
    print(f"loop {name}: {low:6.2f} dB at 10 Hz, unity at {fu / 1e3:8.2f} kHz, "
          f"phase margin {pm:6.2f} deg")
    return pm, low


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    loops = {
        "a1": [(1, 1)],
        "a2": [(2, 1)],
        "cm": [(1, 1), (2, 1)],
        "dm": [(1, 1), (2, -1)],
        "a3": [(3, 1)],
    }
    margins, lows, runs, gains = {}, {}, {}, {}
    for name, members in loops.items():
        freq, gain, volts, path = loop(folder, name, members)
        margins[name], lows[name] = report(name, freq, gain)
        runs[name] = (freq, volts, path)
        gains[name] = gain

    # A1's open-loop gain as loaded by the network: its loop gain over the feedback factor,
    # which the voltage run gives as the input difference per volt on the network side
    freq, volts, path = runs["a1"]
    differential = benchdata.column(volts, "inp", path) - benchdata.column(volts, "fb1", path)
    feedback = -differential / benchdata.column(volts, "o1x", path)
    a1_open = measure.value_at_frequency(freq, gains["a1"] / feedback, F_LOOP)
    if a1_open.real <= 0:
        raise measure.MeasureError("A1's open-loop gain is not positive at 10 Hz: wrong sign")
    print(f"A1 open loop, loaded by the network: {20 * np.log10(abs(a1_open)):.2f} dB at 10 Hz")

    pm1, loop1 = measure.worst([margins[k] for k in ("a1", "cm", "dm")],
                               ["own", "common", "differential"], "min")
    pm2, loop2 = measure.worst([margins[k] for k in ("a2", "cm", "dm")],
                               ["own", "common", "differential"], "min")
    print(f"A1 limited by its {loop1} loop, A2 by its {loop2} loop")
    print(f"pm_a1_deg = {pm1:.3f}")
    print(f"pm_a2_deg = {pm2:.3f}")
    print(f"pm_a3_deg = {margins['a3']:.3f}")
    for name in loops:
        print(f"loop_{name}_10hz_db = {lows[name]:.3f}")
    print(f"a1_open_loop_10hz_db = {20 * np.log10(abs(a1_open)):.3f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
