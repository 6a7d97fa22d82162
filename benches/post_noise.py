"""Largest noise contributors of the noise run, and the rppd 1/f share."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, raw

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.read_one(os.path.join(folder, "noise_mid.raw"))
    total = float(np.real(plot["inoise_total"][0]))
    entries = {}
    for name in plot.keys():
        key = name
        if key.startswith("inoise_total_"):
            entries[key[len("inoise_total_"):]] = float(np.real(plot[name][0]))
    # a device entry is one that no other entry extends with a noise-source suffix
    devices = {name: value for name, value in entries.items()
               if not any(name.startswith(other + "_") for other in entries if other != name)}
    flicker_rppd = sum(value ** 2 for name, value in entries.items()
                       if name not in devices and ".nr1" in name
                       and ("1overf" in name or "flicker" in name))
    if not devices:
        raise ValueError("noise_mid.raw holds no per-device totals")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    print(f"total {1e6 * total:.3f} uVrms; largest contributors:")
    for name, value in ranked[:5]:
        print(f"  {name:50s} {1e6 * value:8.3f} uVrms  {100 * (value / total) ** 2:5.1f} %")
    print(f"rppd_flicker_uv = {1e6 * np.sqrt(flicker_rppd):.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
