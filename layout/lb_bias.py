# Lilbeat bias cell layouts

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lb_opamp as kit  # noqa: E402

ROOT = kit.ROOT

# ---------------------------------------------------------------------------------------------
# placement tables

# Rows from bottom to top, as in the op-amp's table: a device named twice is drawn in two equal
# pieces, "dummy" is an npn13G2 with every pin on AVSS and a number is extra space in um. Caps
# sit in rows of their own, with both plates brought down to the channel below.
CELLS = {
    "lb_ptat": {
        "ports": ["AVDD", "AVSS", "ENH", "ENHB", "IO1", "IO2", "IO3", "IO4"],
        "rows": [
            ("switch", ["MDO1", "MDO2", "MSP", "MDN", "MDO3", "MDO4"]),
            ("pair", ["MN1A", "MN2", "MN1B"]),
            ("core0", ["dummy"] * 8),
            ("core1", ["dummy", "Q2A", "Q2B", "Q2C", "Q2D", "Q2E", "Q2F", "dummy"]),
            ("core2", ["dummy", "Q2G", "Q2H", "Q1A", "Q1B", "Q2I", "Q2J", "dummy"]),
            ("core3", ["dummy", "Q2K", "Q2L", "Q2M", "Q2N", "Q2O", "Q2P", "dummy"]),
            ("core4", ["dummy"] * 8),
            ("mirror", ["MSC", "MO1", "MO2", "MP1A", "MP2", "MP1B", "MO3", "MO4"]),
            ("cascode", ["MCO1", "MCO2", "MC1A", "MC2", "MC1B", "MCO3", "MCO4", "MSE", "MSU",
                         "MDP", "MDC"]),
            ("passive", ["R1", "RC", "CK"]),
        ],
    },
    "lb_swbias": {
        "ports": ["AVDD", "AVSS", "IB", "ENH", "ENHB", "VSW", "VCQ"],
        "rows": [
            ("switch", ["MDB", "MDG", "MDW", "MDQ", "MNQ1", "MNQ2", "MNG", "MFO", "MFO", "MNG"]),
            ("nmirror0", ["MNR1", "MNA1", "MNF1", "MNR2"]),
            ("nmirror1", ["MNR3", "MNF2", "MNA2", "MNR4"]),
            ("diodes", ["dummy", "QQ1", "QW", "QQ2", "dummy"]),
            ("pmirror0", ["MPQ1", "MPR1", "MPW1", "MPQ2"]),
            ("pmirror1", ["MPQ3", "MPW2", "MPR2", "MPQ4", "MDP"]),
            ("drop", ["RS1", "RS2", "RS3", "RS4", "RS5", "RS6", "RS7", "RS8", "RS9"]),
            ("caps", ["CW", "CQ"]),
        ],
    },
}

GAP = dict(kit.GAP, cap=3.0)
SPINE_EDGE = 3.0        # last spine to the first device


# ---------------------------------------------------------------------------------------------
# caps: one cmim, top plate tab on the left and bottom plate tab on the right, both ending in
# via stacks to Metal1 below the plate

def cap(drawing, name, device):
    side = kit.size(device["params"]["w"])
    if kit.size(device["params"]["l"]) != side:
        raise SystemExit(f"{name}: only square caps are drawn")
    key = f"lb_cap_{kit.um(side)}"
    if key not in drawing.cells:
        cell = drawing.layout.create_cell(key)
        mim = drawing.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
        cell.insert(db.CellInstArray(mim.cell_index(), db.Trans()))
        top_via = drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                              "vn_columns": 2, "vn_rows": 2})
        bottom_via = drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                 "vn_columns": 2, "vn_rows": 2})
        cell.insert(db.CellInstArray(top_via.cell_index(), db.Trans(kit.um(2.5), kit.um(-4.0))))
        cell.insert(db.CellInstArray(bottom_via.cell_index(),
                                     db.Trans(kit.um(side - 1.5), kit.um(-3.5))))
        cell.shapes(drawing.layers["TopMetal1"]).insert(kit.box(1.0, -5.5, 4.0, 1.5))
        cell.shapes(drawing.layers["Metal5"]).insert(kit.box(side - 2.25, -3.9, side - 0.75, 0.0))
        drawing.cells[key] = cell
    piece = kit.Piece(name, "cap", drawing.cells[key])
    top_net, bottom_net = device["nets"][:2]
    piece.pins = [(top_net, 2.5, -4.0, -1, False), (bottom_net, side - 1.5, -3.5, -1, False)]
    return piece


# ---------------------------------------------------------------------------------------------
# cell

def build(name):
    plan = CELLS[name]
    netlist = os.path.join(ROOT, "src", f"{name}.sp")
    devices = kit.read_netlist(netlist, top=name)
    drawing = kit.Drawing(top=name)

    print(f"placing {len(devices)} devices from {os.path.relpath(netlist, ROOT)}")
    rows = kit.build_rows(drawing, devices, plan["rows"], fingers={}, gap=GAP, draw_cap=cap)
    channels = kit.plan_channels(rows)
    kit.stack(rows, channels)

    # Spines at the left edge: nets in more than one channel, and every port.
    spine_order, _ = kit.spine_nets(channels, [], plan["ports"], right_side=[])
    spines = {n: 0.5 + k * kit.SPINE for k, n in enumerate(spine_order)}
    x_rows = len(spines) * kit.SPINE + SPINE_EDGE
    width = max(r["width"] for r in rows)

    # place devices, wells and taps
    kit.place_rows(drawing, rows, x_rows)

    # wire tracks, stubs and ties
    kit.wire(drawing, rows, channels, x_rows, spines)
    kit.ties(drawing, channels, 0.0, x_rows + width)

    # spines, port spines down to the bottom edge with their labels
    kit.draw_spines(drawing, spines, channels, plan["ports"])

    box_all = drawing.top.bbox()
    print(f"cell {name} {box_all.width() / 1000:.1f} x {box_all.height() / 1000:.1f} um, "
          f"{len(rows)} rows, {len(spines)} spines")
    return drawing


if __name__ == "__main__":
    names = [a for a in sys.argv[1:] if not a.startswith("--")] or list(CELLS)
    kit.load_kit()
    for cell_name in names:
        gds = os.path.join(ROOT, "build", "gds", f"{cell_name}.gds")
        kit.save(build(cell_name), gds)
        if "--picture" in sys.argv:
            kit.picture(gds, os.path.join(ROOT, "doc", f"{cell_name}_layout.png"))
