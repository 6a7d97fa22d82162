"""Junction extremes in power-down: VCE at mid-supply, reverse VBE over the input range."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from lbmeas import benchdata, junctions, netlist, raw


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    devices = netlist.flatten([os.path.join(folder, "run.sp")], ["npn13g2"])
    print(f"{len(devices)} npn13G2 devices")
    mid = raw.first_point(raw.read_one(os.path.join(folder, "powerdown_mid.raw")))
    vce, vce_device, _, _ = junctions.junction_extremes(mid, devices)
    print(f"power-down, mid-supply: largest VCE {vce:.4f} V at {vce_device}")
    print(f"vce_mid_v = {vce:.4f}")
    sweep = raw.read_one(os.path.join(folder, "powerdown_cm.raw"))
    vce_all, vce_all_device, reverse, reverse_device = junctions.junction_extremes(sweep, devices)
    print(f"power-down, inputs 0 V to AVDD: largest VCE {vce_all:.4f} V at {vce_all_device}")
    print(f"power-down, inputs 0 V to AVDD: largest reverse VBE {reverse:.4f} V at {reverse_device}")
    print(f"vce_cm_max_v = {vce_all:.4f}")
    print(f"vbe_reverse_max_v = {reverse:.4f}")


if __name__ == "__main__":
    sys.exit(benchdata.run(main))
