import numpy as np
import pytest

from lbmeas import measure
from lbmeas.measure import MeasureError


def test_sine_gain_known_value():
    t = np.linspace(0, 0.3, 6001)
    x = 1e-3 * np.sin(2 * np.pi * 10 * t)
    y = 1.65 + 5e-3 * np.sin(2 * np.pi * 10 * t)
    assert measure.sine_gain(t, x, y, 10.0) == pytest.approx(5.0, rel=1e-6)


def test_sine_gain_sign_and_factor_two():
    t = np.linspace(0, 0.3, 6001)
    x = 1e-3 * np.sin(2 * np.pi * 10 * t)
    inverted = 1.65 - 5e-3 * np.sin(2 * np.pi * 10 * t)
    assert measure.sine_gain(t, x, inverted, 10.0) == pytest.approx(-5.0, rel=1e-6)
    halved = 2.5e-3 * np.sin(2 * np.pi * 10 * t)
    assert measure.sine_gain(t, x, halved, 10.0) == pytest.approx(2.5, rel=1e-6)


def test_sine_gain_uneven_steps_and_start():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 0.3, 4000))
    t = np.unique(t)
    x = 1e-3 * np.sin(2 * np.pi * 10 * t)
    y = np.where(t < 0.05, 3.0, 1.65 + 4.9e-3 * np.sin(2 * np.pi * 10 * t))
    assert measure.sine_gain(t, x, y, 10.0, t_start=0.1) == pytest.approx(4.9, rel=1e-3)


def test_sine_gain_fails_without_input_or_record():
    t = np.linspace(0, 0.3, 3001)
    with pytest.raises(MeasureError):
        measure.sine_gain(t, np.zeros_like(t), np.sin(t), 10.0)
    with pytest.raises(MeasureError):
        measure.sine_gain(t[:10], np.sin(t[:10]), np.sin(t[:10]), 10.0)
    bad = np.sin(t)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.sine_gain(t, bad, bad, 10.0)


def test_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(t, y, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(t, y, 0.5, "fall") == pytest.approx(1.5)
    assert measure.crossing(t, y, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.crossing(t, y, 2.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(t, y, 0.5, "up")


def test_move_time_rising_and_falling_exponentials():
    t = np.linspace(0, 100e-6, 20001)
    tau_mirror, tau_fold = 2e-6, 10e-6
    # a gate rising to 1.1 V and a PMOS reference falling from 3.3 V to 2.4 V, both from 10 us
    rise = np.where(t < 10e-6, 0.0, 1.1 * (1 - np.exp(-(t - 10e-6) / tau_mirror)))
    fall = np.where(t < 10e-6, 3.3, 2.4 + 0.9 * np.exp(-(t - 10e-6) / tau_fold))
    assert measure.move_time(t, rise, 0.9, 10e-6, 100e-6) == pytest.approx(
        10e-6 + tau_mirror * np.log(10), rel=1e-3)
    assert measure.move_time(t, fall, 0.1, 10e-6, 100e-6) == pytest.approx(
        10e-6 + tau_fold * np.log(1 / 0.9), rel=1e-3)
    # the later of the two, in both orders
    assert measure.move_time(t, fall, 0.9, 10e-6, 100e-6) > measure.move_time(
        t, rise, 0.9, 10e-6, 100e-6)


def test_move_time_rejects_no_move_and_bad_window():
    t = np.linspace(0, 1.0, 101)
    flat = np.full_like(t, 1.2)
    with pytest.raises(MeasureError):
        measure.move_time(t, flat, 0.5, 0.1, 0.9)
    ramp = t.copy()
    with pytest.raises(MeasureError):
        measure.move_time(t, ramp, 0.5, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.move_time(t, ramp, 1.5, 0.1, 0.9)
    ramp[50] = np.nan
    with pytest.raises(MeasureError):
        measure.move_time(t, ramp, 0.5, 0.1, 0.9)


def test_settle_time_known_exponential():
    t = np.linspace(0, 1e-3, 100001)
    tau = 50e-6
    y = np.where(t < 1e-4, 0.0, 1e-6 * (1 - np.exp(-(t - 1e-4) / tau)))
    settle = measure.settle_time(t, y, 1e-4, 0.05e-6, final=1e-6)
    assert settle == pytest.approx(tau * np.log(20), rel=1e-3)


def test_settle_time_ringing_uses_last_exit():
    t = np.linspace(0, 1.0, 10001)
    y = 1 + np.exp(-t / 0.1) * np.cos(2 * np.pi * 20 * t)
    settle = measure.settle_time(t, y, 0.0, 0.05, final=1.0)
    assert 0.2 < settle < 0.31
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, 0.0, 0.05, final=2.0)


def test_phase_margin_two_pole_loop():
    f = np.logspace(0, 8, 4001)
    a0, p1, p2 = 1e4, 10.0, 1e5
    loop = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    fu = measure.unity_frequency(f, loop)
    expected = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=0.05)
    assert 45 < expected < 60


def test_phase_margin_rejects_inverted_or_short_loops():
    f = np.logspace(0, 8, 801)
    loop = 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(f[:10], loop[:10])
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop / 1e5)


def test_spread_pct_both_orders():
    assert measure.spread_pct([1.0, 1.25]) == pytest.approx(25.0)
    assert measure.spread_pct([1.25, 1.0]) == pytest.approx(25.0)
    assert measure.spread_pct([2.0, 1.0, 1.5]) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.spread_pct([1.0, 0.0])
    with pytest.raises(MeasureError):
        measure.spread_pct([1.0])


def test_worst_both_orders():
    assert measure.worst([55.0, 62.0], ["a1", "a2"], "min") == (55.0, "a1")
    assert measure.worst([62.0, 55.0], ["a1", "a2"], "min") == (55.0, "a2")
    assert measure.worst([1.1, 1.3], ["q1", "q2"], "max") == (1.3, "q2")
    assert measure.worst([1.3, 1.1], ["q1", "q2"], "max") == (1.3, "q1")
    with pytest.raises(MeasureError):
        measure.worst([], [], "max")


def test_flicker_power_known_split():
    freq = np.logspace(np.log10(0.5), np.log10(150), 50)
    white, corner_coeff = 4e-16, 2e-15
    got = measure.flicker_power(freq, white + corner_coeff / freq, 0.5, 150)
    assert got == pytest.approx(corner_coeff * np.log(300), rel=1e-6)
    doubled = measure.flicker_power(freq, white + 2 * corner_coeff / freq, 0.5, 150)
    assert doubled == pytest.approx(2 * got, rel=1e-6)


def test_flicker_power_white_only_is_zero():
    freq = np.logspace(np.log10(0.5), np.log10(150), 50)
    assert measure.flicker_power(freq, np.full_like(freq, 4e-16), 0.5, 150) == pytest.approx(0, abs=1e-24)


def test_flicker_power_bad_input_fails():
    freq = np.logspace(np.log10(0.5), np.log10(150), 50)
    with pytest.raises(MeasureError):
        measure.flicker_power(freq, -np.ones_like(freq), 0.5, 150)
    with pytest.raises(MeasureError):
        measure.flicker_power(freq, np.ones_like(freq), 200, 300)
    with pytest.raises(MeasureError):
        measure.flicker_power(freq[::-1], np.ones_like(freq), 0.5, 150)


def test_windowed_ratio_follows_a_changing_gain():
    t = np.linspace(0, 4e-3, 40001)
    x = 1e-3 * np.sin(2 * np.pi * 10e3 * t)
    gain = np.where(t < 2e-3, 2.0, 4.0)
    y = 1.65 + gain * 1e-3 * np.sin(2 * np.pi * 10e3 * t + np.pi)
    ratio = measure.windowed_ratio(t, x, y, 10e3, [1e-3, 3e-3], 4e-4)
    assert ratio[0] == pytest.approx(-2.0, rel=1e-3)
    assert ratio[1] == pytest.approx(-4.0, rel=1e-3)


def test_windowed_ratio_window_outside_or_silent_fails():
    t = np.linspace(0, 4e-3, 4001)
    x = np.sin(2 * np.pi * 10e3 * t)
    with pytest.raises(MeasureError):
        measure.windowed_ratio(t, x, x, 10e3, [3.9e-3], 4e-4)
    with pytest.raises(MeasureError):
        measure.windowed_ratio(t, np.zeros_like(t), x, 10e3, [2e-3], 4e-4)


def test_slope_known_value_and_sign():
    x = np.arange(0.0, 3.001, 0.01)
    y = 0.25 * x + 1.0
    assert measure.slope(x, y, 1.2, 2.0) == pytest.approx(0.25, rel=1e-9)
    assert measure.slope(x, -y, 1.2, 2.0) == pytest.approx(-0.25, rel=1e-9)


def test_slope_only_inside_the_window():
    x = np.arange(0.0, 3.001, 0.01)
    y = np.where(x < 1.2, 5.0 * x, 0.1 * x)
    assert measure.slope(x, y, 1.2, 2.0) == pytest.approx(0.1, rel=1e-9)


def test_steepest_slope_finds_the_step_in_either_order():
    x = np.arange(1.2, 2.0001, 0.01)
    gentle, steep = 0.05, -0.8
    for first, second in ((gentle, steep), (steep, gentle)):
        y = np.where(x < 1.6, first * (x - 1.6), second * (x - 1.6))
        value, centre = measure.steepest_slope(x, y, 1.2, 2.0, 0.1)
        assert value == pytest.approx(steep, rel=1e-6)
        assert (centre < 1.6) == (first == steep)


def test_slope_bad_input_fails():
    x = np.arange(0.0, 3.001, 0.01)
    y = 0.2 * x
    with pytest.raises(MeasureError):
        measure.slope(x, y, 3.5, 4.0)
    with pytest.raises(MeasureError):
        measure.slope(x, y[:-1], 1.2, 2.0)
    bad = y.copy()
    bad[150] = np.nan
    with pytest.raises(MeasureError):
        measure.slope(x, bad, 1.2, 2.0)
    with pytest.raises(MeasureError):
        measure.steepest_slope(x, y, 1.2, 2.0, 1.5)


def test_leaf_totals_keeps_devices_and_drops_their_sources():
    entries = {
        "n.xa1.x7.nsg13_hv_pmos": 2.0e-7,
        "n.xa1.x7.nsg13_hv_pmos_flicker": 1.9e-7,
        "n.xa1.x7.nsg13_hv_pmos_thermal": 0.5e-7,
        "xa1.xr1": 3.0e-8,
        "xa1.xr1_thermal": 3.0e-8,
        "q.xa1.xq1_ib": 1.0e-8,
    }
    leaves = measure.leaf_totals(entries)
    assert leaves == {"n.xa1.x7.nsg13_hv_pmos": 2.0e-7, "xa1.xr1": 3.0e-8, "q.xa1.xq1_ib": 1.0e-8}


def test_leaf_totals_does_not_depend_on_order():
    entries = {"m2_id": 1.0, "m2": 2.0, "m10": 3.0, "m10_id": 4.0, "m1": 5.0}
    forward = measure.leaf_totals(entries)
    backward = measure.leaf_totals(dict(reversed(list(entries.items()))))
    assert forward == backward == {"m2": 2.0, "m10": 3.0, "m1": 5.0}


def test_leaf_totals_fails_without_entries():
    with pytest.raises(MeasureError):
        measure.leaf_totals({})
