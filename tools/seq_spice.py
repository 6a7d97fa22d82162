# Gate-level Verilog to kit-cell SPICE

import argparse
import os
import re
import sys

POWER = "VDD"
GROUND = "VSS"
SUPPLIES = (POWER, GROUND)
DIRECTIONS = ("input", "output", "inout")
TYPES = ("wire", "logic")
CONSTANTS = {"1'b0": GROUND, "1'b1": POWER}

TOKEN = re.compile(r"""
    \s+
  | //[^\n]*
  | /\*.*?\*/
  | `(?:timescale|celldefine|endcelldefine|default_nettype)[^\n]*
  | (?P<escaped>\\\S+)
  | (?P<constant>1'[bB][01])
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<symbol>[().,;:=#{}\[\]])
""", re.S | re.X)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pins of every .subckt in a SPICE library, in the order of its .subckt line."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


def tokenize(text, source):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}:{line}: can't read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind is None:
            continue
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
        line = text.count("\n", 0, match.start()) + 1
        tokens.append((kind, value, line))
    return tokens


class Reader:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None, None
        kind, value, _ = self.tokens[self.index]
        return kind, value

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"{self.source}: ends early" +
                               (f", {expected!r} expected" if expected else ""))
        kind, value, line = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}:{line}: {expected!r} expected, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind not in ("word", "escaped"):
            raise NetlistError(f"{self.where()}: a name expected, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"{self.where()}: a number expected, found {value!r}")
        return int(value)

    def where(self):
        line = self.tokens[min(self.index, len(self.tokens)) - 1][2]
        return f"{self.source}:{line}"


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.instances = []


def read_range(reader):
    """Bits of an optional [msb:lsb], most significant first; None without a range."""
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    first = reader.number()
    reader.take(":")
    last = reader.number()
    reader.take("]")
    step = -1 if first >= last else 1
    return list(range(first, last + step, step))


def expand(name, bits):
    return [name] if bits is None else [f"{name}[{bit}]" for bit in bits]


def read_declaration(reader, module, direction):
    # skip the net type, read an optional range, then the names
    if reader.peek()[1] in TYPES:
        reader.take()
    bits = read_range(reader)
    names = []
    while True:
        names += expand(reader.name(), bits)
        if reader.peek()[1] != ",":
            break
        reader.take(",")
        if reader.peek()[1] in DIRECTIONS:
            break
    if direction:
        for name in names:
            module.directions[name] = direction
    return names


def read_header(reader, module):
    reader.take("(")
    if reader.peek()[1] == ")":
        reader.take(")")
        reader.take(";")
        return
    while True:
        kind, value = reader.peek()
        if value in DIRECTIONS:
            reader.take()
            module.ports += read_declaration(reader, module, value)
        else:
            module.ports.append(reader.name())
            if reader.peek()[1] == ",":
                reader.take(",")
            elif reader.peek()[1] != ")":
                raise NetlistError(f"{reader.where()}: ',' or ')' expected in the ports of "
                                   f"{module.name}")
        if reader.peek()[1] == ")":
            break
    reader.take(")")
    reader.take(";")


def read_net(reader):
    kind, value = reader.take()
    if kind == "constant":
        return CONSTANTS[value.lower()]
    if kind not in ("word", "escaped"):
        raise NetlistError(f"{reader.where()}: a net expected, found {value!r}")
    if reader.peek()[1] == "[":
        reader.take("[")
        bit = reader.number()
        reader.take("]")
        value = f"{value}[{bit}]"
    return value


def read_instance(reader, module, cell):
    name = reader.name()
    reader.take("(")
    pins = {}
    while reader.peek()[1] != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        net = None if reader.peek()[1] == ")" else read_net(reader)
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"{reader.where()}: {name} connects {pin} twice")
        pins[pin] = net
        if reader.peek()[1] == ",":
            reader.take(",")
        elif reader.peek()[1] != ")":
            raise NetlistError(f"{reader.where()}: ',' or ')' expected in {name}")
    reader.take(")")
    reader.take(";")
    module.instances.append((cell, name, pins))


def read_modules(path):
    with open(path) as handle:
        text = handle.read()
    reader = Reader(tokenize(text, path), path)
    modules = []
    while reader.peek()[0] is not None:
        reader.take("module")
        module = Module(reader.name())
        read_header(reader, module)
        while True:
            kind, value = reader.peek()
            if value is None:
                raise NetlistError(f"{path}: module {module.name} has no endmodule")
            if value == "endmodule":
                reader.take()
                break
            if value in DIRECTIONS:
                reader.take()
                read_declaration(reader, module, value)
                reader.take(";")
            elif value in TYPES:
                reader.take()
                read_declaration(reader, module, None)
                reader.take(";")
            elif kind in ("word", "escaped") and value not in ("assign", "module"):
                reader.take()
                read_instance(reader, module, value)
            else:
                raise NetlistError(f"{reader.where()}: can't convert {value!r}")
        missing = [port for port in module.ports if port not in module.directions]
        if missing:
            raise NetlistError(f"{path}: {module.name} has no direction for {', '.join(missing)}")
        modules.append(module)
    if not modules:
        raise NetlistError(f"{path}: no module")
    return modules


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subcircuit(module, cells):
    """SPICE lines of one module, each instance's pins mapped by name to its cell's .subckt."""
    nodes = {}

    def node(net):
        if net in SUPPLIES:
            return net
        converted = spice_name(net)
        owner = nodes.setdefault(converted.lower(), net)
        if owner != net:
            raise NetlistError(f"{module.name}: {owner} and {net} both become node {converted}")
        return converted

    ports = [node(port) for port in module.ports]
    lines = [f".subckt {module.name} {' '.join(ports + list(SUPPLIES))}"]
    instance_names = set()
    for cell, name, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{module.name}: {name} is a {cell}, which the kit does not have")
        cell_pins = cells[cell]
        if not set(SUPPLIES) <= set(cell_pins):
            raise NetlistError(f"{cell} has no {POWER} and {GROUND} pins")
        for pin in pins:
            if pin not in cell_pins:
                raise NetlistError(f"{module.name}: {name} connects {pin}, which {cell} does not have")
            if pin in SUPPLIES:
                raise NetlistError(f"{module.name}: {name} connects its supply pin {pin}; "
                                   "give an unpowered netlist")
        connections = []
        for pin in cell_pins:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pin not in pins:
                raise NetlistError(f"{module.name}: {name} leaves {cell} pin {pin} out")
            elif pins[pin] is None:
                # an explicitly empty pin gets a node of its own
                connections.append(spice_name(f"{name}_{pin}_open"))
            else:
                connections.append(node(pins[pin]))
        instance = "X" + spice_name(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"{module.name}: two instances become {instance}")
        instance_names.add(instance.lower())
        lines.append(f"{instance} {' '.join(connections)} {cell}")
    lines.append(f".ends {module.name}")
    return lines


def order_ports(module, order):
    """Put a module's ports in a given order, which must name each of them exactly once."""
    if sorted(order) != sorted(module.ports):
        raise NetlistError(f"{module.name} has ports {', '.join(module.ports)}, "
                           f"not {', '.join(order)}")
    module.ports = list(order)


def convert(netlists, library, orders=None):
    orders = dict(orders or {})
    cells = read_cells(library)
    lines = []
    counts = []
    for path in netlists:
        for module in read_modules(path):
            if module.name in orders:
                order_ports(module, orders.pop(module.name))
            lines.append(f"* {module.name}: {len(module.instances)} kit cells from "
                         f"{os.path.basename(path)}")
            lines += subcircuit(module, cells)
            lines.append("")
            counts.append((module.name, len(module.instances)))
    if orders:
        raise NetlistError(f"no module {', '.join(orders)} in {', '.join(netlists)}")
    return lines, counts


def port_order(text):
    name, _, ports = text.partition(":")
    if not name or not ports:
        raise argparse.ArgumentTypeError(f"{text!r} is not MODULE:PORT,PORT,...")
    return name, ports.split(",")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gate-level Verilog netlists of kit cells "
                                                 "as SPICE subcircuits.")
    parser.add_argument("netlists", nargs="+", help="gate-level Verilog, one or more modules each")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="the kit's cell netlists (default: from $PDK_ROOT)")
    parser.add_argument("--ports", type=port_order, action="append", default=[],
                        help="MODULE:PORT,PORT,... the subcircuit's port order, checked against "
                             "the module")
    args = parser.parse_args(argv)

    library = args.library
    if library is None:
        if "PDK_ROOT" not in os.environ:
            print("error: PDK_ROOT is not set and no --library given", file=sys.stderr)
            return 1
        library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                               "spice", "sg13g2_stdcell.spice")

    try:
        lines, counts = convert(args.netlists, library, args.ports)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the subcircuits
    with open(args.output, "w") as handle:
        handle.write("* kit-cell subcircuits written by tools/seq_spice.py\n\n")
        handle.write("\n".join(lines))
    for name, count in counts:
        print(f"{name}: {count} kit cells")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
