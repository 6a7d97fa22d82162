"""Flatten a SPICE deck far enough to name the terminal nodes of chosen kit devices."""

import os
import re


class NetlistError(ValueError):
    """The netlist can't be flattened."""


class Instance:
    """One leaf instance found by flatten(): its full path, cell and terminal nodes."""

    def __init__(self, path, cell, nodes):
        self.path = path
        self.cell = cell
        self.nodes = nodes

    def __repr__(self):
        return f"Instance({self.path!r}, {self.cell!r}, {self.nodes!r})"


_GROUND = {"0", "gnd"}


def logical_lines(text):
    """Yield lowercase lines with continuations joined and comments removed."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|^;|\s\$\s", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    in_control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if not in_control:
            yield lower


def _read_with_includes(path, seen):
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise NetlistError(f"missing netlist file {path}")
    with open(path, encoding="latin-1") as handle:
        text = handle.read()
    lines = []
    for line in logical_lines(text):
        if line.startswith(".include") or line.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if os.path.isfile(target) and os.path.getsize(target) < 2_000_000:
                lines.extend(_read_with_includes(target, seen))
            continue
        lines.append(line)
    return lines


def parse(lines):
    """Return (top-level instance lines, {cell: (ports, instance lines)})."""
    cells = {}
    top = []
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.startswith("params:"):
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
            continue
        if tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
            continue
        if tokens[0].startswith("x"):
            (current[2] if current is not None else top).append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return top, cells


def _split_instance(line):
    tokens = line.replace("(", " ").replace(")", " ").split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"instance without nets: {line!r}")
    return tokens[0], positional[:-1], positional[-1]


def flatten(paths, leaf_cells):
    """Find every instance of a cell in leaf_cells below the top level of the deck files.

    The first path is the deck; the others hold subcircuits (for example the cells that the
    sign-off command writes beside a run). Cells neither defined nor in leaf_cells are skipped.
    """
    seen = set()
    lines = []
    for path in paths:
        lines.extend(_read_with_includes(path, seen))
    top, cells = parse(lines)
    wanted = {cell.lower() for cell in leaf_cells}
    found = []

    def walk(instance_lines, prefix, netmap, depth):
        if depth > 20:
            raise NetlistError("hierarchy deeper than 20 levels")
        for line in instance_lines:
            name, nets, cell = _split_instance(line)
            mapped = [netmap(net) for net in nets]
            path = f"{prefix}{name}"
            if cell in wanted:
                found.append(Instance(path, cell, mapped))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(mapped):
                    raise NetlistError(
                        f"{path}: {len(mapped)} nets for the {len(ports)} ports of {cell}")
                binding = dict(zip(ports, mapped))

                def inner(net, binding=binding, path=path):
                    if net in _GROUND:
                        return "0"
                    if net in binding:
                        return binding[net]
                    return f"{path}.{net}"

                walk(body, path + ".", inner, depth + 1)

    walk(top, "", lambda net: "0" if net in _GROUND else net, 0)
    return found
