"""Overload windows of a bench's inputs, the output's state in each, and its recovery."""

import numpy as np

from . import measure
from .measure import MeasureError


def windows(time, inp, inn, tolerance=1e-3):
    """Spans where either input leaves the level that both hold at the start of the record.

    Returns a list of (start, stop): the last sample at rest before each span and the first
    one back at rest after it. A record that ends away from rest, or has no span, fails.
    """
    time, inp, inn = measure._arrays(time, inp, inn)
    rest = inp[0]
    if abs(inn[0] - rest) > tolerance:
        raise MeasureError(f"the inputs start apart ({inp[0]:.4f} and {inn[0]:.4f} V): no rest level")
    away = (np.abs(inp - rest) > tolerance) | (np.abs(inn - rest) > tolerance)
    if away[-1]:
        raise MeasureError("the record ends with an input away from rest")
    edges = np.diff(away.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] + 1
    if len(starts) == 0:
        raise MeasureError("no input leaves its rest level: nothing was overloaded")
    return [(float(time[a]), float(time[b])) for a, b in zip(starts, stops)]


def held_until(time, inp, inn, start, stop, tolerance=1e-3):
    """Last time inside a span at which the inputs are still at their furthest from rest."""
    time, inp, inn = measure._arrays(time, inp, inn)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop}")
    away = np.maximum(np.abs(inp - inp[0]), np.abs(inn - inp[0]))[inside]
    last = inside[np.nonzero(away >= away.max() - tolerance)[0][-1]]
    return float(time[last])


def open_loops(errors, threshold):
    """Names of the op-amps whose input error exceeds threshold, each with its error in mV.

    errors maps a name to the voltage between an op-amp's inputs. If no error passes the
    threshold, every loop held and nothing was overloaded, and that fails.
    """
    found = [f"{name} {1e3 * value:+.0f} mV" for name, value in errors.items()
             if abs(value) > threshold]
    if not found:
        listed = ", ".join(f"{name} {1e3 * value:+.2f} mV" for name, value in errors.items())
        raise MeasureError(f"every op-amp held its loop ({listed}): nothing was overloaded")
    return found


def recovery(time, out, release, end, fraction=0.01, still=20e-6):
    """Time from release until out stays within fraction of its value at end.

    The value at end counts as final only if out moved less than half the band over the
    still time before it.
    """
    time, out = measure._arrays(time, out)
    if not time[0] <= release < end <= time[-1]:
        raise MeasureError(f"window {release} to {end} outside the record")
    if end - still <= release:
        raise MeasureError("the rest after the overload is shorter than the still time")
    final = measure.value_at(time, out, end)
    band = fraction * abs(final)
    if band <= 0:
        raise MeasureError("final value of zero: no band")
    drift = abs(final - measure.value_at(time, out, end - still))
    if drift > band / 2:
        raise MeasureError(f"OUT still moves by {1e3 * drift:.2f} mV before the next overload")
    keep = (time >= release) & (time <= end)
    t = np.concatenate((time[keep], [end])) if time[keep][-1] < end else time[keep]
    y = np.interp(t, time, out)
    return measure.settle_time(t, y, release, band, final)
