# Lilbeat op-amp layout

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
NETLIST = os.path.join(ROOT, "src", "lb_opamp.sp")
GDS = os.path.join(ROOT, "build", "gds", "lb_opamp.gds")
PNG = os.path.join(ROOT, "doc", "lb_opamp_layout.png")
TOP = "lb_opamp"
PORTS = ["INP", "INN", "OUT", "AVDD", "AVSS", "IB", "VSW", "VCQ", "ENH", "ENHB"]

# ---------------------------------------------------------------------------------------------
# placement tables

# Rows from bottom to top; sizes and nets come from src/lb_opamp.sp. A device named twice or
# more is drawn in that many equal pieces (parallel MOS, merged again by LVS); "dummy" is an
# npn13G2 with every pin on AVSS, and a number is extra space in um.
ROWS = [
    ("pswitch", ["DP1", "DP2", "DP3", "DP4", "DP13", "DP5", "DP6", "DP7", "DP8", "DP14", "DP15",
                 "DP16", "DP9", "DP11", "DP12", "DP10", "SPW", "SPQ", "TGP2", "TGP1"]),
    ("nswitch", ["DN1", "DN2", "DN3", "DN4", "DN5", "DN6", "DN7", "DN8", "DN9", "DN10", "DN11",
                 "DN12", "DN20", "DN13", "DN16", "DN17", "DN18", "DN19", "DN15", "DN14",
                 "DN21", "DN22", "DN23", "DN24", "DN25", "SNW", "SNQ", "TGN2", "TGN1"]),
    ("nbias", ["MGX4", "MRN1", "MRN2", "MBD1", "MT1", "MBP1", "MSC", "MSL", "MSB", "MB1", "MT2",
               "MB2", "MSPC", "MBQ", "MSA1", "MT3", "MSA2", "MBP2", "MBD2", "MGY4"]),
    ("nmisc", ["MKP", "MGB", "MES", "MQC", "MBPC", "MNCD", "MBDC", "MNA1", "MNA2", "MFN",
               "MMC1", "MMC2", "MGC", "MNO"]),
    ("prelay", ["MPU1", "MPU2"]),
    ("mirror0", ["MM1", "MM2", "MM2", "MM1"]),
    ("mirror1", ["MM2", "MM1", "MM1", "MM2"]),
    ("quad0", ["dummy"] * 4 + [6] + ["dummy"] * 4),
    ("quad1", ["dummy", "QD1A", "QD2A", "dummy", 6, "dummy", "QL1A", "QL2A", "dummy", 6, "QS"]),
    ("quad2", ["dummy", "QD2B", "QD1B", "dummy", 6, "dummy", "QL2B", "QL1B", "dummy"]),
    ("quad3", ["dummy"] * 4 + [6] + ["dummy"] * 4),
    ("pfloat", ["MLS1", "MLC1", "MLS2", "MLC2", "MHC1", "MHC2", "MCL", "MFP", "MPA1", "MCP1",
                "MCP2", "MCB", "MGS"]),
    ("pshift", ["MGX1", "MGX2", "MGX3", "MGY1", "MGY2", "MGY3", "MGD1", "MGD2", "MGL1",
                "MGL2"]),
    ("pbias", ["MPQ", "MRP1", "MRP2", "MGD", "MGL", "MGX", "MGY", "MHP", "MNC", "MNA", "MPA2",
               "MPR1", "MPR2", "MPO"]),
    ("pcasc", ["MCDA", "MCDB", "MCLB", "MCLA", "MAC1", "MAC2"]),
    ("pclass", ["MAB1", "MAB2", "MAR", "MAB2", "MAB1"]),
    ("pfoldd0", ["MFDA", "MFDB", "MFDB", "MFDA"]),
    ("pfoldd1", ["MFDB", "MFDA", "MFDA", "MFDB"]),
    ("pfold", ["MPD", "MPB", "MFLA", "MFLB", "MFLB", "MFLA"]),
    ("pshifter", ["MFS1", "MFS2"]),
    ("res0", ["RFDA", "RFDB", "RFLB", "RFLA", "RPB", "RM1", "RM2", "RNC", "RNH", "RFS1"]),
    ("res1", ["RAB1", "RAR1", "RAR2", "RAB2", "RLS1", "RLS2", "RCL2", "RCL", "RCP", "RCPL",
              "RPC", "RZ1", "RZ2", "RPD", "RFS2"]),
]

# Fingers of each drawn piece, where the netlist's ng would leave a device too tall for its
# well or substrate ties.
FINGERS = {"MCDA": 6, "MCDB": 6, "MCLA": 6, "MCLB": 6, "MGD1": 4, "MGD2": 2, "MGL1": 4,
           "MGL2": 2, "MCP2": 2, "MPA1": 2, "MAB1": 3, "MAB2": 3, "MAR": 3,
           "MAC1": 4, "MAC2": 4, "MPR2": 2, "MMC1": 2, "MMC2": 2, "TGP1": 2, "TGN1": 2,
           "MQC": 2, "MCB": 3, "MFDA": 4, "MFDB": 4, "MPD": 8, "MFS1": 2, "MFS2": 2,
           "MLS1": 2, "MLS2": 2}

# Miller caps from the bottom right, then the lower shift's speed-up caps, each block a 2 x 2
# grid with joined plates
CAPS = [["CC2A", "CC2B", "CC2C", "CC2D"], ["CC1A", "CC1B", "CC1C", "CC1D"],
        ["CSA", "CSB", "CSC", "CSD"]]

# Nets whose vertical spine runs at the right edge, beside the caps; the rest run at the left.
RIGHT = ["OUT", "CZ1", "CZ2", "GP", "GN", "AVDD", "TL", "GTL"]

# ---------------------------------------------------------------------------------------------
# rules and pitches (um)

GRID = 0.005
WIRE = 0.3              # Metal1 tracks, Metal2 stubs and spines
TRACK = 0.7             # track pitch in a channel
TIE = 1.0               # ptap track height
SPINE = 0.8             # spine pitch
EDGE = 1.5              # row outline to first track
GAP = {"nmos": 1.0, "pmos": 1.0, "npn": 0.0, "res": 2.0}
WELL_GAP = 2.5          # NWells of different nets (NW.b1 1.8)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}
KIND = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "npn13G2": "npn", "rppd": "res",
        "rhigh": "res", "cap_cmim": "cap"}
PCELL = {"nmos": "nmosHV", "pmos": "pmosHV", "npn": "npn13G2", "cap": "cmim"}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def size(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# ---------------------------------------------------------------------------------------------
# netlist

def read_netlist(path, top=TOP):
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == top:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1]
            if model not in KIND:
                raise SystemExit(f"{words[0]}: no drawing for model {model}")
            devices[words[0][1:]] = {"kind": KIND[model], "model": model, "nets": plain[:-1],
                                     "params": params}
    return devices


# ---------------------------------------------------------------------------------------------
# kit

def load_kit():
    tech = db.Technology()
    tech.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
    sys.path += [os.path.join(KIT, "python"),
                 os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


class Drawing:
    def __init__(self, top=TOP):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cells = {}
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}

    def pcell(self, name, params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"kit PCell {name} not found")
            static = self.layout.convert_cell_to_static(cell.cell_index())
            self.layout.cell(static).name = key
            self.cells[key] = self.layout.cell(static)
        return self.cells[key]

    def add(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def via(self, x, y):
        self.add("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.add("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.add("Metal2", x - 0.15, y - 0.11, x + 0.15, y + 0.11)


def shapes_of(cell, layer, drawing):
    index = drawing.layout.layer(*LAYER[layer])
    found = []
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        it.next()
    return found


# ---------------------------------------------------------------------------------------------
# devices in their own frame: shapes, pins (net, x, y, +1 up or -1 down, via needed), outline

class Piece:
    def __init__(self, name, kind, cell):
        self.name, self.kind, self.cell = name, kind, cell
        self.shapes, self.pins = [], []
        self.well, self.x = None, 0.0

    def outline(self):
        b = self.cell.bbox()
        x1, y1, x2, y2 = b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000
        for _, a, c, d, e in self.shapes:
            x1, y1, x2, y2 = min(x1, a), min(y1, c), max(x2, d), max(y2, e)
        return x1, y1, x2, y2


def mos(drawing, name, device, pieces, fingers=FINGERS):
    kind, (drain, gate, source, bulk) = device["kind"], device["nets"]
    w = snap(size(device["params"]["w"]) / pieces)
    length = size(device["params"]["l"])
    ng = fingers.get(name, int(device["params"].get("ng", "1")))
    cell = drawing.pcell(PCELL[kind], {"w": f"{w:.3f}u", "l": f"{length:.3f}u", "ng": ng})
    piece = Piece(name, kind, cell)
    finger = w / ng
    strips = sorted(shapes_of(cell, "Metal1", drawing))
    polys = sorted(s for s in shapes_of(cell, "GatPoly", drawing) if s[1] < 0)
    for i, (x1, _, x2, _) in enumerate(strips):
        xc = (x1 + x2) / 2
        yc = finger - 0.13
        piece.pins.append((source if i % 2 == 0 else drain, xc, yc, 1, True))

    # Gates shorter than 1 um leave no room for three stubs between the strips, so they are
    # contacted under the device and reach the channel below the row instead.
    up = length >= 1.0
    for x1, _, x2, _ in polys:
        xc = (x1 + x2) / 2
        yc = finger + 0.55 if up else -0.55
        reach = (finger, yc + 0.15) if up else (yc - 0.15, 0.0)
        piece.shapes.append(("GatPoly", x1, reach[0], x2, reach[1]))
        piece.shapes.append(("GatPoly", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15))
        piece.shapes.append(("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08))
        piece.pins.append((gate, xc, yc, 1 if up else -1, True))
    right = strips[-1][2] + 0.07
    top, bottom = (finger + 0.9, -0.52) if up else (finger + 0.52, -0.9)
    margin = 0.62 if kind == "pmos" else 0.27
    piece.shapes.append(("ThickGateOx", -margin, bottom, right + margin, top))
    if kind == "pmos":
        piece.well = bulk
        piece.shapes.append(("NWell", -0.62, bottom, right + 0.62, top))
    return piece


def npn(drawing, name, nets, emitters=1):
    collector, base, emitter = nets[:3]
    piece = Piece(name, "npn", drawing.pcell("npn13G2", {"Nx": emitters}))
    piece.pins = [(collector, 0.6, 1.13, 1, True), (emitter, 0.0, 0.6, 1, False),
                  (base, 0.0, -1.14, -1, True)]
    return piece


def resistor(drawing, name, device):
    bends = int(device["params"].get("b", "0"))
    if bends % 2 == 0:
        raise SystemExit(f"{name}: give an odd b, so that both heads face the channel below")
    params = {"w": device["params"]["w"], "l": device["params"]["l"], "b": bends}
    piece = Piece(name, "res", drawing.pcell(device["model"], params))
    heads = sorted(shapes_of(piece.cell, "Metal1", drawing))
    for net, (x1, y1, x2, y2) in zip(device["nets"][:2], heads):
        piece.pins.append((net, (x1 + x2) / 2, (y1 + y2) / 2, -1, True))
    return piece


# ---------------------------------------------------------------------------------------------
# rows, wells and ties

def build_rows(drawing, devices, table=ROWS, fingers=FINGERS, gap=GAP, draw_cap=None):
    # Caps are placed in rows only where a draw_cap is given; the op-amp draws its own blocks.
    counts = {}
    for _, entries in table:
        for entry in entries:
            if isinstance(entry, str) and entry != "dummy":
                counts[entry] = counts.get(entry, 0) + 1
    missing = [n for n, d in devices.items()
               if (draw_cap or d["kind"] != "cap") and n not in counts]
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
            if entry == "dummy":
                piece = npn(drawing, "dummy", ["AVSS"] * 3)
            else:
                device = devices[entry]
                if device["kind"] in ("nmos", "pmos"):
                    piece = mos(drawing, entry, device, counts[entry], fingers)
                elif device["kind"] == "npn":
                    piece = npn(drawing, entry, device["nets"],
                                int(device["params"].get("Nx", "1")))
                elif device["kind"] == "cap":
                    piece = draw_cap(drawing, entry, device)
                else:
                    piece = resistor(drawing, entry, device)
            x1, _, x2, _ = piece.outline()
            if previous is not None:
                x += max(gap[piece.kind], gap[previous.kind])
                if piece.kind == "pmos" and previous.well != piece.well:
                    x += WELL_GAP + 4.5
            piece.x = x - x1
            x += x2 - x1
            pieces.append(piece)
            previous = piece
        row = {"name": row_name, "pieces": pieces, "width": x, "shapes": [], "taps": [],
               "pins": []}
        add_wells(drawing, row)
        kinds = {p.kind for p in pieces}
        row["kind"] = "n" if kinds & {"nmos", "npn"} else "p" if "pmos" in kinds else "r"
        rows.append(row)
    return rows


def place_rows(drawing, rows, x0):
    for row in rows:
        for piece in row["pieces"]:
            drawing.place(piece.cell, x0 + piece.x, row["y"])
            for layer, x1, y1, x2, y2 in piece.shapes:
                drawing.add(layer, x0 + piece.x + x1, row["y"] + y1, x0 + piece.x + x2,
                            row["y"] + y2)
        for layer, x1, y1, x2, y2 in row["shapes"]:
            drawing.add(layer, x0 + x1, row["y"] + y1, x0 + x2, row["y"] + y2)
        for tap, x, y in row["taps"]:
            drawing.place(tap, x0 + x, row["y"] + y)


def draw_spines(drawing, spines, channels, ports, reach=None):
    # Each spine runs over every track of its net; a port's spine goes on down to its label at
    # the bottom edge.
    for net, x in spines.items():
        ys = list((reach or {}).get(net, []))
        for channel in channels:
            found = channel["ys"].get(net)
            if isinstance(found, dict):
                ys += list(found.values())
            elif found is not None:
                ys.append(found)
        if net in ports:
            ys.append(0.0)
        drawing.add("Metal2", x - WIRE / 2, min(ys) - 0.11, x + WIRE / 2, max(ys) + 0.11)
        if net in ports:
            drawing.add("Metal2.pin", x - WIRE / 2, -0.11, x + WIRE / 2, 1.0)
            text = db.Text(net, db.Trans(um(x), um(0.4)))
            drawing.top.shapes(drawing.layers["Metal2.text"]).insert(text)


def add_wells(drawing, row):
    # Each run of PMOS on one bulk net shares an NWell with an ntap strip along its foot; the
    # well reaches 1.24 um past the tap on every side (NBL.a).
    groups = []
    for piece in row["pieces"]:
        if piece.kind != "pmos":
            continue
        if groups and groups[-1][0] == piece.well:
            groups[-1][1].append(piece)
        else:
            groups.append((piece.well, [piece]))
    for net, group in groups:
        left = group[0].x - 1.5
        right = max(p.x + p.cell.bbox().right / 1000 for p in group) - 0.62
        width = snap(right - left)
        tap = drawing.pcell("ntap1", {"w": f"{width:.3f}u", "l": "1u"})
        bottom = -2.6
        top = max(s[4] for p in group for s in p.shapes if s[0] == "NWell")
        row["taps"].append((tap, left, bottom))
        row["shapes"].append(("NWell", left - 1.24, bottom - 1.24, left + width + 1.24, top))
        row["pins"].append((net, left + 0.5, bottom + 0.5, 1, True))


def row_extent(row):
    y1, y2 = 0.0, 0.0
    for piece in row["pieces"]:
        _, a, _, b = piece.outline()
        y1, y2 = min(y1, a), max(y2, b)
    for _, _, a, _, b in row["shapes"]:
        y1, y2 = min(y1, a), max(y2, b)
    return y1, y2


def row_pins(row):
    pins = [(net, piece.x + x, y, d, v) for piece in row["pieces"]
            for net, x, y, d, v in piece.pins]
    return pins + row["pins"]


# ---------------------------------------------------------------------------------------------
# channels: one Metal1 track a net, ptap tracks beside NMOS and npn rows

def plan_channels(rows):
    channels = []
    for i in range(len(rows) + 1):
        below = rows[i - 1] if i > 0 else None
        above = rows[i] if i < len(rows) else None
        up = [p[0] for p in row_pins(below) if p[3] > 0] if below else []
        down = [p[0] for p in row_pins(above) if p[3] < 0] if above else []
        ties = [side for side, row in (("below", below), ("above", above))
                if row and row["kind"] == "n"]
        order = []
        for net in up + down:
            if net not in order and not (ties and net == "AVSS"):
                order.append(net)
        low = [n for n in order if n in up and n not in down]
        both = [n for n in order if n in up and n in down]
        high = [n for n in order if n not in up]
        channels.append({"ties": ties, "tracks": low + both + high})
    return channels


def stack(rows, channels):
    # Rows and channels from the bottom; the row frame's y = 0 goes to row["y"].
    y = 0.0
    for i, channel in enumerate(channels):
        channel["bottom"] = y
        y += EDGE
        ys, channel["tie_ys"] = {}, {}
        if "below" in channel["ties"]:
            channel["tie_ys"]["below"] = y + TIE / 2
            y += TIE + TRACK
        for net in channel["tracks"]:
            ys[net] = y + WIRE / 2
            y += TRACK
        if "above" in channel["ties"]:
            y += TRACK - WIRE if channel["tracks"] else 0.0
            channel["tie_ys"]["above"] = y + TIE / 2
            y += TIE
        elif channel["tracks"]:
            y -= TRACK - WIRE
        if channel["ties"]:
            ys["AVSS"] = channel["tie_ys"]
        channel["ys"] = ys
        y += EDGE
        channel["top"] = y
        if i < len(rows):
            y1, y2 = row_extent(rows[i])
            rows[i]["y"] = y - y1
            rows[i]["band"] = (y, y + y2 - y1)
            y += y2 - y1
    return y


# ---------------------------------------------------------------------------------------------
# wiring: Metal2 stubs from pins to tracks, Metal1 tracks, Metal2 spines at the edges

def spine_nets(channels, caps, ports=PORTS, right_side=RIGHT):
    seen, order = {}, []
    for channel in channels:
        for net in channel["ys"]:
            seen[net] = seen.get(net, 0) + 1
            if net not in order:
                order.append(net)
    wanted = [n for n in order if seen[n] > 1 or n in ports]
    for block in caps:
        wanted += [n for n in block["nets"] if n not in wanted]
    wanted += [n for n in ports if n not in wanted]
    left = [n for n in wanted if n not in right_side]
    right = [n for n in right_side if n in wanted]
    return left, right


def wire(drawing, rows, channels, x_rows, spines):
    stubs = {}
    for i, row in enumerate(rows):
        x0 = x_rows
        for net, x, y, direction, via in row_pins(row):
            channel = channels[i + 1] if direction > 0 else channels[i]
            if net not in channel["ys"]:
                raise SystemExit(f"{row['name']}: no track for {net}")
            gx, gy, ty = x0 + x, row["y"] + y, channel["ys"][net]
            if isinstance(ty, dict):
                near = "below" if direction > 0 else "above"
                ty = ty.get(near, next(iter(ty.values())))
            if via:
                drawing.via(gx, gy)
            drawing.via(gx, ty)
            y1, y2 = sorted((gy - 0.11 * direction, ty + 0.11 * direction))
            drawing.add("Metal2", gx - WIRE / 2, y1, gx + WIRE / 2, y2)
            stubs.setdefault(id(channel), []).append((gx, y1, y2, net))
            channel.setdefault("xs", {}).setdefault(net, []).append(gx)

    # Stubs from the rows above and below a channel may meet at one x; stop with both names.
    clashes = []
    for k, channel in enumerate(channels):
        found = sorted(stubs.get(id(channel), []))
        for n, a in enumerate(found):
            for c in found[n + 1:]:
                if c[0] - a[0] >= WIRE + 0.21:
                    break
                if c[3] != a[3] and c[1] < a[2] + 0.21 and a[1] < c[2] + 0.21:
                    clashes.append(f"channel {k}: {a[3]} and {c[3]} at x = {a[0]:.2f}")
    if clashes:
        raise SystemExit("stubs meet:\n  " + "\n  ".join(clashes))

    for channel in channels:
        for net, ty in channel["ys"].items():
            if isinstance(ty, dict):
                for tie_y in ty.values():
                    drawing.via(spines[net], tie_y)
                continue
            xs = list(channel.get("xs", {}).get(net, []))
            if net in spines:
                xs.append(spines[net])
                drawing.via(spines[net], ty)
            if len(xs) < 2 and net not in spines:
                continue
            drawing.add("Metal1", min(xs) - 0.15, ty - WIRE / 2, max(xs) + 0.15, ty + WIRE / 2)


def ties(drawing, channels, x_start, x_end):
    length = snap(x_end - x_start)
    tap = drawing.pcell("ptap1", {"w": f"{length:.3f}u", "l": "1u"})
    for channel in channels:
        for y in channel["tie_ys"].values():
            drawing.place(tap, x_start, y - TIE / 2)


# ---------------------------------------------------------------------------------------------
# Caps: 2 x 2 cmim a block, plates joined, tabs at the right edge

def plan_caps(devices):
    blocks = []
    for names in CAPS:
        caps = [devices[n] for n in names]
        nets = caps[0]["nets"][:2]
        side = size(caps[0]["params"]["w"])
        if any(c["nets"][:2] != nets or size(c["params"]["w"]) != side for c in caps):
            raise SystemExit(f"cap block {names}: pieces differ in nets or size")
        blocks.append({"names": names, "nets": nets, "side": side})
    drawn = {n for names in CAPS for n in names}
    loose = [n for n, d in devices.items() if d["kind"] == "cap" and n not in drawn]
    if loose:
        raise SystemExit(f"cap table: not placed {loose}")
    return blocks


def cap_span(blocks):
    return [2 * (b["side"] + 1.2) for b in blocks]


def draw_caps(drawing, blocks, x_caps, rows):
    y = 0.0
    lines = []
    for block, span in zip(blocks, cap_span(blocks)):
        side = block["side"]
        pitch = side + 1.2
        cell = drawing.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
        for k in range(len(block["names"])):
            drawing.place(cell, x_caps + 0.6 + (k % 2) * pitch, y + 0.6 + (k // 2) * pitch)
        drawing.add("Metal5", x_caps, y, x_caps + span, y + span)
        drawing.add("TopMetal1", x_caps + 0.56, y + 0.56, x_caps + span - 0.56, y + span - 0.56)

        # Tabs sit at the height of the tallest row beside the block, where no track runs.
        bands = [r["band"] for r in rows if r["band"][0] < y + span and r["band"][1] > y]
        low, high = max(bands, key=lambda b: b[1] - b[0])
        middle = snap((low + high) / 2)
        top_y, bottom_y = middle + 1.2, middle - 1.2
        edge = x_caps + span
        drawing.add("TopMetal1", edge - 1.0, top_y - 1.5, edge + 6.0, top_y + 1.5)
        drawing.place(drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                                  "vn_columns": 2, "vn_rows": 2}),
                      edge + 4.5, top_y)
        drawing.add("Metal5", edge - 0.1, bottom_y - 0.75, edge + 3.5, bottom_y + 0.75)
        drawing.place(drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                  "vn_columns": 2, "vn_rows": 2}),
                      edge + 2.8, bottom_y)
        lines += [(block["nets"][0], edge + 4.5, top_y), (block["nets"][1], edge + 2.8, bottom_y)]
        y += span + 4.0
    return lines


# ---------------------------------------------------------------------------------------------
# top cell

def build():
    devices = read_netlist(NETLIST)
    load_kit()
    drawing = Drawing()

    print(f"placing {len(devices)} devices from {os.path.relpath(NETLIST, ROOT)}")
    rows = build_rows(drawing, devices)
    channels = plan_channels(rows)
    height = stack(rows, channels)
    blocks = plan_caps(devices)
    left, right = spine_nets(channels, blocks)

    # Caps fill the corner beside the narrow rows at the bottom; tracks pass under them.
    width = max(r["width"] for r in rows)
    x_rows = len(left) * SPINE + 3.0
    caps_top = sum(cap_span(blocks)) + 4.0 * (len(blocks) - 1)
    beside = max(r["width"] for r in rows if r["band"][0] < caps_top)
    x_caps = x_rows + beside + 6.0
    x_right = max(x_rows + width, x_caps + max(cap_span(blocks)) + 6.0) + 3.0
    spines = {n: 0.5 + k * SPINE for k, n in enumerate(left)}
    spines.update({n: x_right + k * SPINE for k, n in enumerate(right)})

    # place devices, wells and taps
    place_rows(drawing, rows, x_rows)

    # wire tracks, stubs and ties
    wire(drawing, rows, channels, x_rows, spines)
    ties(drawing, channels, 0.0, x_rows + width)

    # draw caps and join them to their spines
    reach = {}
    for net, x, y in draw_caps(drawing, blocks, x_caps, rows):
        drawing.add("Metal1", spines[net] - 0.15, y - WIRE / 2, x, y + WIRE / 2)
        drawing.via(spines[net], y)
        reach.setdefault(net, []).append(y)

    # spines, port spines down to the bottom edge with their labels
    draw_spines(drawing, spines, channels, PORTS, reach)

    box_all = drawing.top.bbox()
    print(f"cell {box_all.width() / 1000:.1f} x {box_all.height() / 1000:.1f} um, "
          f"{len(rows)} rows, {len(left)} + {len(right)} spines")
    return drawing


def save(drawing, path=GDS):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(path, options)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def picture(gds=GDS, png=PNG):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, 800, 640)
    print(f"made {os.path.relpath(png, ROOT)}")


if __name__ == "__main__":
    save(build())
    if "--no-picture" not in sys.argv:
        picture()
