"""Start-up time of the PTAT generator: enable edge to the last output inside 5 % of final."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, measure

T_ENABLE = 20e-6
TOLERANCE = 0.05


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "startup.dat")
    time, values = benchdata.read_table(path)
    enh = benchdata.column(values, "enh", path)
    t_edge = measure.crossing(time, enh, 0.5 * np.max(enh), "rise", after=T_ENABLE - 1e-6)
    print(f"ENH crosses half supply {1e6 * (t_edge - T_ENABLE):.2f} us after the logic edge")
    times = []
    for output in ("vam1", "vam2", "vam3", "vam4"):
        current = benchdata.column(values, f"i({output})", path)
        final = float(np.mean(current[time >= time[-1] - 20e-6]))
        if abs(final) < 0.1e-6:
            raise measure.MeasureError(f"{output}: no output current at the end ({final:.3g} A)")
        settle = measure.settle_time(time, current, T_ENABLE, TOLERANCE * abs(final), final)
        print(f"{output}: final {1e6 * abs(final):.3f} uA, within 5 % after {1e6 * settle:.2f} us")
        times.append(settle)
    print(f"t_start_us = {1e6 * max(times):.3f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
