"""Figures from waveforms and sweeps: gain, crossings, settling, phase margin, spreads."""

import numpy as np


class MeasureError(ValueError):
    """A figure can't be measured from the data given."""


def _arrays(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != n:
            raise MeasureError("arrays must be one-dimensional and of one length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("data holds NaN or infinite values")
    if n < 2:
        raise MeasureError("need at least two samples")
    if np.any(np.diff(out[0]) <= 0):
        raise MeasureError("time or frequency must rise strictly")
    return out


def sine_fit(t, y, freq):
    """Least-squares fit y = a sin(wt) + b cos(wt) + c; return complex amplitude a + jb and c."""
    t, y = _arrays(t, y)
    if freq <= 0:
        raise MeasureError("frequency must be positive")
    if (t[-1] - t[0]) * freq < 1.0:
        raise MeasureError("record shorter than one period")
    w = 2 * np.pi * freq
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    weights = np.gradient(t)
    coeffs, *_ = np.linalg.lstsq(basis * weights[:, None], y * weights, rcond=None)
    return complex(coeffs[0], coeffs[1]), float(coeffs[2])


def sine_gain(t, x, y, freq, t_start=None):
    """Signed gain of y against x at freq: |Y|/|X|, negative where y is in antiphase."""
    t, x, y = _arrays(t, x, y)
    if t_start is not None:
        keep = t >= t_start
        t, x, y = t[keep], x[keep], y[keep]
    x_amp, _ = sine_fit(t, x, freq)
    y_amp, _ = sine_fit(t, y, freq)
    if abs(x_amp) < 1e-15:
        raise MeasureError("input has no component at the test frequency")
    ratio = y_amp / x_amp
    return float(np.sign(ratio.real) * abs(ratio)) if ratio.real != 0 else float(abs(ratio))


def crossing(t, y, level, edge="rise", after=None):
    """Time of the first crossing of level on the given edge ('rise' or 'fall') after a time."""
    t, y = _arrays(t, y)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if edge == "rise" and a < 0 <= b or edge == "fall" and a > 0 >= b:
            when = float(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
            if after is None or when >= after:
                return when
    raise MeasureError(f"no {edge} through {level} after {after}")


def move_time(t, y, fraction, start, stop):
    """First time after start at which y has covered a fraction of its move from start to stop.

    The move is y(stop) - y(start), rising or falling; y must move by at least 1 mV.
    """
    t, y = _arrays(t, y)
    if not 0 < fraction < 1:
        raise MeasureError("fraction must lie between 0 and 1")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start} to {stop} outside the record {t[0]} to {t[-1]}")
    first, last = np.interp(start, t, y), np.interp(stop, t, y)
    if abs(last - first) < 1e-3:
        raise MeasureError(f"the signal moves by {last - first:.3g} V only: no move to time")
    level = first + fraction * (last - first)
    return crossing(t, y, level, "rise" if last > first else "fall", after=start)


def value_at(t, y, when):
    """Linear interpolation of y at time when, which must lie inside the record."""
    t, y = _arrays(t, y)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when} outside the record {t[0]} to {t[-1]}")
    return float(np.interp(when, t, y))


def mean_over(t, y, start, stop):
    """Time average of y from start to stop (trapezoids), a window that must lie in the record."""
    t, y = _arrays(t, y)
    if not start < stop:
        raise MeasureError("window must satisfy start < stop")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start} to {stop} outside the record {t[0]} to {t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def settle_time(t, y, t0, tolerance, final=None):
    """Time from t0 until y enters final +/- tolerance and stays there to the end of the record.

    final defaults to the last sample. Returns 0 if y is inside the band from t0 on.
    """
    t, y = _arrays(t, y)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if t0 < t[0] or t0 >= t[-1]:
        raise MeasureError("t0 outside the record")
    if final is None:
        final = y[-1]
    outside = np.abs(y - final) > tolerance
    outside &= t >= t0
    if outside[-1]:
        raise MeasureError("signal ends outside the band: not settled")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    a, b = abs(y[last] - final) - tolerance, abs(y[last + 1] - final) - tolerance
    t_enter = t[last] + (t[last + 1] - t[last]) * a / (a - b) if a != b else t[last + 1]
    return float(t_enter - t0)


def phase_margin(freq, loop):
    """Phase margin in degrees of a loop gain T(f) (complex), at its first unity crossing.

    T is the return ratio, positive at low frequency for a stable negative-feedback loop.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or loop.shape != freq.shape or len(freq) < 2:
        raise MeasureError("frequency and loop gain must be one-dimensional and of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasureError("data holds NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise strictly")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    i = int(below[0])
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain is not positive at low frequency: wrong sign")
    lm = np.log(magnitude[i - 1:i + 1])
    lf = np.log(freq[i - 1:i + 1])
    share = lm[0] / (lm[0] - lm[1])
    phase_unity = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return float(180.0 + np.degrees(phase_unity))


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break (Middlebrook).

    voltage_ratio is Tv = -V(returned) / V(injected side) with a series voltage source,
    current_ratio is Ti = -I(returned) / I(injected side) with a shunt current source; both are
    positive at low frequency in a negative-feedback loop. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.ndim != 1 or tv.shape != ti.shape or len(tv) == 0:
        raise MeasureError("the two injections must give one-dimensional data of one length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("injection data holds NaN or infinite values")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12 * (np.abs(tv) + np.abs(ti) + 2)):
        raise MeasureError("Tv + Ti + 2 vanishes: the injections do not belong to one loop")
    return (tv * ti - 1) / denominator


def value_at_frequency(freq, values, at):
    """Complex value at one frequency, interpolated in log frequency; at must lie in the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape or len(freq) < 2:
        raise MeasureError("frequency and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError("data holds NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    where = np.log(min(max(at, freq[0]), freq[-1]))
    logf = np.log(freq)
    return complex(np.interp(where, logf, values.real) + 1j * np.interp(where, logf, values.imag))


def unity_frequency(freq, loop):
    """Frequency where |T| first falls through 1 (log interpolation)."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no unity crossing inside the sweep")
    i = int(below[0])
    lm = np.log(magnitude[i - 1:i + 1])
    lf = np.log(freq[i - 1:i + 1])
    return float(np.exp(lf[0] + (lf[1] - lf[0]) * lm[0] / (lm[0] - lm[1])))


def spread_pct(values):
    """(max - min) / min in percent, over values that must all be positive."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("need at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite entries")
    low = values.min()
    if low <= 0:
        raise MeasureError("values must be positive")
    return float((values.max() - low) / low * 100.0)


def worst(values, names, pick="max"):
    """The largest (or smallest) value and its name."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or len(values) != len(names):
        raise MeasureError("need values and one name for each")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite entries")
    if pick not in ("max", "min"):
        raise MeasureError(f"pick must be 'max' or 'min', not {pick!r}")
    i = int(np.argmax(values) if pick == "max" else np.argmin(values))
    return float(values[i]), names[i]


def leaf_totals(entries):
    """The entries of ngspice's per-device noise totals that belong to whole devices.

    ngspice names a device's total NAME and each of its sources NAME_SOURCE, so an entry is a
    device unless cutting it at one of its underscores gives another entry's name.
    """
    if not entries:
        raise MeasureError("no per-device noise totals")
    leaves = {}
    for name, value in entries.items():
        cuts = [i for i, letter in enumerate(name) if letter == "_"]
        if not any(name[:i] in entries for i in cuts):
            leaves[name] = value
    return leaves


def flicker_power(freq, density_sq, f_low, f_high):
    """Integrated 1/f part of a noise power density, from f_low to f_high.

    Fits density_sq = a + b / f by least squares over the points inside the band and returns
    b ln(f_high / f_low), in the density's unit times hertz. A fit with b below zero (no 1/f
    part at all) gives 0.
    """
    freq, density_sq = _arrays(freq, density_sq)
    if not 0 < f_low < f_high:
        raise MeasureError("band must satisfy 0 < f_low < f_high")
    keep = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if keep.sum() < 3:
        raise MeasureError("fewer than three points inside the band")
    if np.any(density_sq[keep] < 0):
        raise MeasureError("noise power density below zero")
    basis = np.column_stack([np.ones(keep.sum()), 1.0 / freq[keep]])
    # weight each point by 1/S so that the white floor and the 1/f rise count alike
    inside = density_sq[keep]
    scale = np.divide(1.0, inside, out=np.zeros_like(inside), where=inside > 0)
    (white, flicker), *_ = np.linalg.lstsq(basis * scale[:, None], density_sq[keep] * scale,
                                           rcond=None)
    return float(max(flicker, 0.0) * np.log(f_high / f_low))


def windowed_ratio(t, x, y, freq, centers, width):
    """Complex ratio Y/X of the freq components of y and x in windows of the given width.

    Each window is centred on one of centers and must lie inside the record; a window whose x
    has no component at freq fails.
    """
    t, x, y = _arrays(t, x, y)
    ratios = []
    for centre in centers:
        start, stop = centre - width / 2, centre + width / 2
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"window {start} to {stop} outside the record")
        keep = (t >= start) & (t <= stop)
        x_amp, _ = sine_fit(t[keep], x[keep], freq)
        y_amp, _ = sine_fit(t[keep], y[keep], freq)
        if abs(x_amp) < 1e-15:
            raise MeasureError(f"no component at {freq} Hz in the window at {centre}")
        ratios.append(y_amp / x_amp)
    return np.array(ratios)


def _window(x, y, low, high):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError("x and y must be one-dimensional and of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds NaN or infinite values")
    if not low < high:
        raise MeasureError("window must satisfy low < high")
    keep = (x >= low - 1e-9) & (x <= high + 1e-9)
    if keep.sum() < 3:
        raise MeasureError(f"fewer than three points between {low} and {high}")
    return x[keep], y[keep]


def slope(x, y, low, high):
    """Least-squares slope of y against x over low <= x <= high."""
    x, y = _window(x, y, low, high)
    return float(np.polyfit(x, y, 1)[0])


def steepest_slope(x, y, low, high, width):
    """Largest |slope| of a straight-line fit in any window of the given width inside low..high.

    Returns the signed slope and the centre of its window. The windows step by one point.
    """
    x, y = _window(x, y, low, high)
    if width <= 0 or width > x[-1] - x[0] + 1e-9:
        raise MeasureError("window width must be positive and fit inside the range")
    best = (0.0, None)
    for start in range(len(x)):
        stop = np.searchsorted(x, x[start] + width + 1e-9)
        if x[stop - 1] - x[start] < width - 1e-9:
            break
        if stop - start < 3:
            raise MeasureError("fewer than three points in a window")
        fitted = float(np.polyfit(x[start:stop], y[start:stop], 1)[0])
        if best[1] is None or abs(fitted) > abs(best[0]):
            best = (fitted, float((x[start] + x[stop - 1]) / 2))
    return best
