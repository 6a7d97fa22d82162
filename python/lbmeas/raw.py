"""Reader for ngspice raw files (binary and ascii, real and complex)."""

import numpy as np


class RawError(ValueError):
    """The file is not a complete ngspice raw file."""


class Plot:
    """One analysis of a raw file: named vectors over one scale."""

    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data
        self._keys = None

    @property
    def scale(self):
        return self.data[:, 0]

    def keys(self):
        """Vector names in lower case, with any v( ) wrapper taken off."""
        return [_key(name) for name in self.names]

    def __contains__(self, vector):
        return _key(vector) in self._index()

    def __getitem__(self, vector):
        index = self._index()
        key = _key(vector)
        if key not in index:
            raise KeyError(f"no vector {vector!r} in plot {self.name!r}")
        return self.data[:, index[key]]

    def _index(self):
        # build the index once: a noise plot holds tens of thousands of vectors
        if self._keys is None:
            self._keys = {_key(name): i for i, name in enumerate(self.names)}
        return self._keys


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path):
    """Return the list of plots in the raw file at path."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty file")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_one(path, plot_name=None):
    """Return the last plot of the file, or the last one whose name contains plot_name."""
    plots = read(path)
    if plot_name is not None:
        plots = [p for p in plots if plot_name.lower() in p.name.lower()]
        if not plots:
            raise RawError(f"{path}: no plot named like {plot_name!r}")
    return plots[-1]


def first_point(plot):
    """The plot cut to its first point: for a transient, the operating point at time 0."""
    if len(plot.data) == 0:
        raise RawError(f"plot {plot.name!r} has no points")
    if plot.names[0].strip().lower() != "time" or plot.scale[0] != 0:
        raise RawError(f"plot {plot.name!r} is not a transient from time 0")
    return Plot(plot.name, plot.flags, plot.names, plot.data[:1])


def between(plot, start, stop):
    """The plot cut to the points with start <= scale <= stop; fewer than two points fail."""
    if not start < stop:
        raise RawError(f"window {start} to {stop} is empty")
    scale = np.real(plot.scale)
    inside = (scale >= start) & (scale <= stop)
    if np.count_nonzero(inside) < 2:
        raise RawError(f"plot {plot.name!r} has fewer than two points from {start} to {stop}")
    return Plot(plot.name, plot.flags, plot.names, plot.data[inside])


def _read_plot(blob, position, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _int(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                line = blob[position:end].decode("latin-1").rstrip("\r")
                position = end + 1
                # Split on tabs: the names of OSDI noise sources hold spaces (nr1_body 1/f noise).
                fields = [field for field in line.split("\t") if field.strip()]
                if len(fields) < 3:
                    fields = line.split()
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {line!r}")
                names.append(fields[1].strip())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    count = _int(header, "no. variables", path)
    points = _int(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    width = 2 if is_complex else 1
    if binary:
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) != size:
            raise RawError(f"{path}: data cut short ({len(chunk)} of {size} bytes)")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
        position += size
    else:
        values, position = _read_ascii(blob, position, points, count, is_complex, path)
    if is_complex:
        data = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        data = np.array(values, dtype=float)
    return Plot(header.get("plotname", ""), flags, names, data), position


def _read_ascii(blob, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    values = np.empty((points, count * width))
    for point in range(points):
        for variable in range(count):
            fields = []
            while not fields:
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: ascii data cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
            if variable == 0:
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"{path}: bad ascii value line")
            parts = fields[0].split(",")
            if len(parts) != width:
                raise RawError(f"{path}: bad ascii value {fields[0]!r}")
            for k, part in enumerate(parts):
                values[point, variable * width + k] = float(part)
    return values, position


def _int(header, key, path):
    if key not in header:
        raise RawError(f"{path}: header has no {key!r}")
    try:
        return int(header[key])
    except ValueError as error:
        raise RawError(f"{path}: bad {key!r}: {header[key]!r}") from error
