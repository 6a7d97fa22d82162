#!/usr/bin/env python3
"""Input noise against common mode for the datasheet."""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from lbmeas import noisecm  # noqa: E402
from lbmeas.measure import MeasureError  # noqa: E402

BASE = "signoff/lilbeat.toml"
DECK = "benches/noise_cm.sp"
CONFIG = "build/noise_cm/noise_cm.toml"
BENCH = "noise_cm"
CSV = "doc/lb_noise_cm.csv"
PNG = "doc/lb_noise_cm.png"
LOW, STEP, EDGE = 0.2, 0.3, 0.2
LIMITS = {"noise row, 2.0 uVrms": 2.0, "CM 0.8 V row, 3.0 uVrms": 3.0}


def write_config(path):
    # The bench rides on the macro's configuration, so it gets its models, options and the
    # extracted op-amps, but stays out of that configuration's own sign-off.
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(f'include = "{BASE}"\n\n[[bench]]\nname = "{BENCH}"\ndeck = "{DECK}"\n')


def run_folder(corner):
    name = os.path.splitext(os.path.basename(CONFIG))[0]
    return os.path.join(ROOT, "build", "signoff", f"{name}.sim.{BENCH}", "spec", BENCH, corner)


def measure(folder):
    with open(os.path.join(folder, "run.log"), encoding="latin-1") as handle:
        points = noisecm.parse_points(handle.read())
    with open(os.path.join(folder, "run.sp"), encoding="latin-1") as handle:
        vdd = noisecm.supply(handle.read())
    noisecm.check_grid(points, LOW, vdd - EDGE, STEP)
    return points, vdd


def plot(points, path, where="tt, AVDD 3.3 V"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cm = [p[0] for p in points]
    noise = [p[1] for p in points]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogy(cm, noise, "o-", color="tab:blue", label="input noise, 0.5 to 150 Hz")
    for (label, level), style in zip(LIMITS.items(), ("--", ":")):
        axes.axhline(level, color="tab:red", linestyle=style, label=label)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("input-referred noise (uVrms)")
    axes.set_title(f"Lilbeat input noise against common mode, {where}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reuse", action="store_true", help="read the last run instead of simulating")
    args = parser.parse_args()

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner]
    if not args.reuse:
        write_config(CONFIG)
        print("running " + " ".join(command), flush=True)
        status = subprocess.run(command, cwd=ROOT).returncode
        if status != 0:
            print(f"error: signoff sim exited with {status}")
            return 1

    # read, check and record the points
    folder = run_folder(args.corner)
    try:
        points, vdd = measure(folder)
    except (OSError, MeasureError) as error:
        print(f"error: {error}")
        return 1
    for cm, noise, offset in points:
        print(f"CM {cm:5.2f} V: {noise:9.3f} uVrms, OUT - REF {offset:9.3f} mV")
    notes = [f"command: {' '.join(command)} (from {os.path.relpath(__file__, ROOT)})",
             f"configuration: {BASE} with the bench {DECK}, op-amps and bias extracted",
             f"corner: {args.corner}, AVDD {vdd} V",
             "input-referred noise, 0.5 to 150 Hz, 10 kOhm sources included"]
    with open(os.path.join(ROOT, CSV), "w") as handle:
        handle.write(noisecm.csv_text(points, notes))
    print(f"wrote {CSV}")
    plot(points, os.path.join(ROOT, PNG), f"{args.corner}, AVDD {vdd} V")
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
