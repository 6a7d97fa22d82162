"""Gain of the ia_tran run: 10 Hz component of OUT - REF against INP - INN."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, measure


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "ia_tran.dat")
    time, values = benchdata.read_table(path)
    vin = benchdata.column(values, "inps", path) - benchdata.column(values, "inns", path)
    vout = benchdata.column(values, "out", path) - benchdata.column(values, "ref", path)
    print("fitting 10 Hz over 50 to 250 ms")
    gain = measure.sine_gain(time, vin, vout, 10.0, t_start=0.05)
    print(f"gain = {gain:.5f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
