"""Noise against common mode: the points that the noise_cm bench prints, and its CSV table."""

import math
import re

from .measure import MeasureError

POINT = re.compile(r"^noise against common mode: CM (\S+) V, (\S+) uVrms, OUT - REF (\S+) mV\s*$")
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
COLUMNS = ["cm_v", "vin_rms_uv", "out_offset_mv"]


def parse_points(text):
    """(cm, noise in uVrms, OUT - REF in mV) of every point printed in a run log."""
    points = []
    for line in text.splitlines():
        if line.startswith("noise against common mode"):
            match = POINT.match(line)
            if not match:
                raise MeasureError(f"unparsed point line: {line!r}")
            try:
                values = tuple(float(v) for v in match.groups())
            except ValueError as error:
                raise MeasureError(f"unparsed number in {line!r}") from error
            if not all(math.isfinite(v) for v in values):
                raise MeasureError(f"NaN or infinite value in {line!r}")
            if values[1] <= 0:
                raise MeasureError(f"noise of {values[1]} uVrms in {line!r}")
            points.append(values)
        elif line.lower().startswith("error"):
            raise MeasureError(f"the run reports an error: {line.strip()!r}")
    if not points:
        raise MeasureError("no noise point in the run log")
    return points


def supply(deck_text):
    """AVDD of a run, from its deck's .param vdd line."""
    for line in deck_text.splitlines():
        match = SUPPLY.match(line)
        if match:
            return float(match.group(1))
    raise MeasureError("the deck sets no .param vdd")


def check_grid(points, low, high, step):
    """The points must run from low to high in steps of step, the last one at high."""
    expected = []
    cm = low
    while cm < high - 1e-6:
        expected.append(cm)
        cm += step
    expected.append(high)
    found = [p[0] for p in points]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise MeasureError(f"common-mode points {found} differ from the grid {expected}")


def csv_text(points, notes):
    """The table as CSV, each note a comment line above the header."""
    lines = [f"# {note}" for note in notes]
    lines.append(",".join(COLUMNS))
    lines += [f"{cm:.3f},{noise:.4f},{offset:.4f}" for cm, noise, offset in points]
    return "\n".join(lines) + "\n"


def read_csv(text):
    """Points of a table written by csv_text."""
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != COLUMNS:
        raise MeasureError("the table has no header of cm_v, vin_rms_uv, out_offset_mv")
    points = []
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"bad table row {row!r}")
        try:
            points.append(tuple(float(v) for v in fields))
        except ValueError as error:
            raise MeasureError(f"unparsed number in {row!r}") from error
    if not points:
        raise MeasureError("the table has no rows")
    return points
