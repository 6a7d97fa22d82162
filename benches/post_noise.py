"""Largest noise contributors of the noise run, and the rppd 1/f share."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, measure, netlist, raw

F_LOW, F_HIGH = 0.5, 150.0


def device_totals(plot):
    """Integrated input noise of each device (its sub-sources folded in), in V rms."""
    entries = {}
    for index, key in enumerate(plot.keys()):
        if key.startswith("inoise_total_"):
            entries[key[len("inoise_total_"):]] = float(np.real(plot.data[0, index]))
    return measure.leaf_totals(entries)


def rppd_flicker(folder, density):
    """Input-referred 1/f noise of every rppd resistor, fitted from its output spectrum."""
    cells = [os.path.join(folder, "cells.spice")]
    resistors = netlist.flatten([os.path.join(folder, "run.sp")] + cells, ["rppd"])
    if not resistors:
        raise measure.MeasureError("no rppd found in the netlist")
    freq = np.real(density.scale)
    gain_sq = (np.real(density["onoise_spectrum"]) / np.real(density["inoise_spectrum"])) ** 2
    power = 0.0
    for resistor in resistors:
        name = f"onoise_n.{resistor.path}.nr1"
        if name not in density:
            raise measure.MeasureError(f"no noise spectrum for rppd {resistor.path}")
        power += measure.flicker_power(freq, np.real(density[name]) ** 2 / gain_sq, F_LOW, F_HIGH)
    return len(resistors), power


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    totals = raw.read_one(os.path.join(folder, "noise_mid.raw"))
    total = float(np.real(totals["inoise_total"][0]))
    devices = device_totals(totals)
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    print(f"total {1e6 * total:.3f} uVrms; largest contributors:")
    for name, value in ranked[:5]:
        print(f"  {name:50s} {1e6 * value:8.3f} uVrms  {100 * (value / total) ** 2:5.1f} %")

    count, power = rppd_flicker(folder, raw.read_one(os.path.join(folder, "noise_density.raw")))
    print(f"1/f noise of {count} rppd resistors, fitted from their spectra:")
    print(f"rppd_flicker_uv = {1e6 * np.sqrt(power):.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
