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
# rows

def build_rows(drawing, devices, table):
    counts = {}
    for _, entries in table:
        for entry in entries:
            if isinstance(entry, str) and entry != "dummy":
                counts[entry] = counts.get(entry, 0) + 1
    missing = [n for n in devices if n not in counts]
    unknown = [n for n in counts if n not in devices]
    if missing or unknown:
        raise SystemExit(f"placement table: not placed {missing}, not in the netlist {unknown}")

    rows = []
    for row_name, entries in table:
        pieces, x, previous = [], 0.0, None
        for entry in entries:
            if not isinstance(entry, str):
                x += entry
                continue
            device = devices.get(entry)
            if entry == "dummy":
                piece = kit.npn(drawing, "dummy", ["AVSS"] * 3)
            elif device["kind"] in ("nmos", "pmos"):
                piece = kit.mos(drawing, entry, device, counts[entry], fingers={})
            elif device["kind"] == "npn":
                piece = kit.npn(drawing, entry, device["nets"],
                                int(device["params"].get("Nx", "1")))
            elif device["kind"] == "cap":
                piece = cap(drawing, entry, device)
            else:
                piece = kit.resistor(drawing, entry, device)
            x1, _, x2, _ = piece.outline()
            if previous is not None:
                x += max(GAP[piece.kind], GAP[previous.kind])
            piece.x = x - x1
            x += x2 - x1
            pieces.append(piece)
            previous = piece
        row = {"name": row_name, "pieces": pieces, "width": x, "shapes": [], "taps": [],
               "pins": []}
        kit.add_wells(drawing, row)
        kinds = {p.kind for p in pieces}
        row["kind"] = "n" if kinds & {"nmos", "npn"} else "p" if "pmos" in kinds else "r"
        rows.append(row)
    return rows


# ---------------------------------------------------------------------------------------------
# cell

def build(name):
    plan = CELLS[name]
    netlist = os.path.join(ROOT, "src", f"{name}.sp")
    devices = kit.read_netlist(netlist, top=name)
    drawing = kit.Drawing(top=name)

    print(f"placing {len(devices)} devices from {os.path.relpath(netlist, ROOT)}")
    rows = build_rows(drawing, devices, plan["rows"])
    channels = kit.plan_channels(rows)
    kit.stack(rows, channels)

    # Spines at the left edge: nets in more than one channel, and every port.
    seen, spine_order = {}, []
    for channel in channels:
        for net in channel["ys"]:
            seen[net] = seen.get(net, 0) + 1
            if net not in spine_order:
                spine_order.append(net)
    spine_order = [n for n in spine_order if seen[n] > 1 or n in plan["ports"]]
    spine_order += [n for n in plan["ports"] if n not in spine_order]
    spines = {n: 0.5 + k * kit.SPINE for k, n in enumerate(spine_order)}
    x_rows = len(spines) * kit.SPINE + SPINE_EDGE
    width = max(r["width"] for r in rows)

    # place devices, wells and taps
    for row in rows:
        for piece in row["pieces"]:
            drawing.place(piece.cell, x_rows + piece.x, row["y"])
            for layer, x1, y1, x2, y2 in piece.shapes:
                drawing.add(layer, x_rows + piece.x + x1, row["y"] + y1,
                            x_rows + piece.x + x2, row["y"] + y2)
        for layer, x1, y1, x2, y2 in row["shapes"]:
            drawing.add(layer, x_rows + x1, row["y"] + y1, x_rows + x2, row["y"] + y2)
        for tap, x, y in row["taps"]:
            drawing.place(tap, x_rows + x, row["y"] + y)

    # wire tracks, stubs and ties
    kit.wire(drawing, rows, channels, x_rows, spines)
    kit.ties(drawing, channels, 0.0, x_rows + width)

    # spines, port spines down to the bottom edge with their labels
    for net, x in spines.items():
        ys = []
        for channel in channels:
            found = channel["ys"].get(net)
            if isinstance(found, dict):
                ys += list(found.values())
            elif found is not None:
                ys.append(found)
        if net in plan["ports"]:
            ys.append(0.0)
        drawing.add("Metal2", x - kit.WIRE / 2, min(ys) - 0.11, x + kit.WIRE / 2, max(ys) + 0.11)
        if net in plan["ports"]:
            drawing.add("Metal2.pin", x - kit.WIRE / 2, -0.11, x + kit.WIRE / 2, 1.0)
            text = db.Text(net, db.Trans(kit.um(x), kit.um(0.4)))
            drawing.top.shapes(drawing.layers["Metal2.text"]).insert(text)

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
