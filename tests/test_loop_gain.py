import contextlib
import io
import os
import sys

import numpy as np
import pytest

from lbmeas import benchdata, measure
from lbmeas.benchdata import BenchDataError
from lbmeas.measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import post_stability  # noqa: E402

FREQ = np.logspace(1, 8, 281)


def two_pole(dc, pole, second):
    return dc / ((1 + 1j * FREQ / pole) * (1 + 1j * FREQ / second))


def split(gain, ratio):
    """Tv and Ti of a loop T = a / (1 + r): an ideal gain a behind Zo = r ZL."""
    a = gain * (1 + ratio)
    return a + ratio, (a + 1) / ratio


def test_double_injection_known_loop():
    gain = two_pole(1e4, 10.0, 1e5)
    tv, ti = split(gain, 1.0)
    loop = measure.double_injection(tv, ti)
    assert np.allclose(loop, gain, rtol=1e-9)
    # the voltage injection alone reads twice the loop gain when Zo equals ZL
    assert abs(tv[0]) == pytest.approx(2 * abs(gain[0]), rel=1e-3)


def test_double_injection_rejects_a_flipped_current_ratio():
    gain = two_pole(1e4, 10.0, 1e5)
    tv, ti = split(gain, 0.5)
    wrong = measure.double_injection(tv, -ti)
    assert abs(20 * np.log10(abs(wrong[0] / gain[0]))) > 6


def test_double_injection_bad_input():
    with pytest.raises(MeasureError):
        measure.double_injection([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.double_injection([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.double_injection([-1.0], [-1.0])


def test_value_at_frequency_interpolates_and_stays_inside():
    freq = np.array([10.0, 100.0, 1000.0])
    values = np.array([1.0, 3.0, 5.0 + 2j])
    assert measure.value_at_frequency(freq, values, 10.0) == pytest.approx(1.0)
    assert measure.value_at_frequency(freq, values, np.sqrt(10.0 * 100.0)) == pytest.approx(2.0)
    assert measure.value_at_frequency(freq, values, 1000.0) == pytest.approx(5.0 + 2j)
    with pytest.raises(MeasureError):
        measure.value_at_frequency(freq, values, 5.0)
    with pytest.raises(MeasureError):
        measure.value_at_frequency(freq[::-1], values, 100.0)


def test_mean_over_known_ramp_and_bad_windows():
    t = np.linspace(0, 1e-3, 101)
    y = 2e-5 + 1e-2 * t
    assert measure.mean_over(t, y, 0.2e-3, 0.6e-3) == pytest.approx(2e-5 + 1e-2 * 0.4e-3)
    assert measure.mean_over(t, y, 0.205e-3, 0.215e-3) == pytest.approx(2e-5 + 1e-2 * 0.21e-3)
    with pytest.raises(MeasureError):
        measure.mean_over(t, y, 0.5e-3, 1.5e-3)
    with pytest.raises(MeasureError):
        measure.mean_over(t, y, 0.6e-3, 0.2e-3)
    with pytest.raises(MeasureError):
        measure.mean_over(t, np.where(t > 0.5e-3, np.nan, y), 0.1e-3, 0.2e-3)


# ---- the stability post script on tables written the way ngspice writes them ----

def _table(path, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    rows = [f"{f:.10e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values)
            for f, *values in zip(FREQ, *columns.values())]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


def _cross_terms(own, together):
    """Sums of the cross columns that make the runs of A1 and A2 add up to the loops together.

    own is the pair of (Tv, Ti) of A1's and A2's own runs; together maps +1 (common mode) and
    -1 (differential) to their (Tv, Ti). Returns the voltages on the other op-amp's output and
    break node, and the currents of the other op-amp's injection and sense source.
    """
    (tv1, ti1), (tv2, ti2) = own
    (tvc, tic), (tvd, tid) = together[1], together[-1]
    returned = -tv1 / (1 + tv1) - tv2 / (1 + tv2)
    injected = 1 / (1 + tv1) + 1 / (1 + tv2)
    back = ti1 / (1 + ti1) + ti2 / (1 + ti2)
    forward = 1 / (1 + ti1) + 1 / (1 + ti2)
    if np.allclose(tvc, tvd) and np.allclose(tic, tid):
        return [np.zeros_like(FREQ) + 0j] * 4
    node = (2 * returned + (tvc + tvd) * injected) / (tvd - tvc)
    output = -tvc * (injected + node) - returned
    sense = (2 * back - (tic + tid) * forward) / (tic - tid)
    injection = tic * (forward + sense) - back
    return output, node, injection, sense


def _write_all(folder, gains, ratio=0.5):
    """The runs of A1, A2 and A3; A1's run carries the cross terms that the cm and dm gains need."""
    output = {1: "v(a1o)", 2: "v(a2o)", 3: "v(a3o)"}
    node = {1: "v(o1x)", 2: "v(o2x)", 3: "v(outx)"}
    split_of = {name: split(gain, ratio) for name, gain in gains.items()}
    silent = np.zeros_like(FREQ) + 0j
    cross = {1: _cross_terms((split_of["a1"], split_of["a2"]), {1: split_of["cm"], -1: split_of["dm"]}),
             2: [silent] * 4}
    for k, name in ((1, "a1"), (2, "a2"), (3, "a3")):
        tv, ti = split_of[name]
        volts = {output[k]: -tv / (1 + tv), node[k]: 1 / (1 + tv)}
        amps = {f"i(vinj{k})": ti / (1 + ti), f"i(vsns{k})": 1 / (1 + ti)}
        if k in cross:
            other = 3 - k
            other_output, other_node, other_injection, other_sense = cross[k]
            volts[output[other]] = other_output
            volts[node[other]] = other_node
            amps[f"i(vinj{other})"] = other_injection
            amps[f"i(vsns{other})"] = other_sense
        if k == 1:
            # A1's inputs: INP quiet, FB1 a third of the network side
            volts["v(inp)"] = silent
            volts["v(fb1)"] = volts["v(o1x)"] / 3
        _table(folder / f"stab_{name}_v.dat", volts)
        _table(folder / f"stab_{name}_i.dat", amps)


def _figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post_stability.main()
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return figures


def test_post_stability_known_loops(tmp_path, monkeypatch):
    gains = {"a1": two_pole(3e4, 3.0, 3e5), "a2": two_pole(3e4, 3.0, 3e5),
             "cm": two_pole(1e5, 3.0, 3e5), "dm": two_pole(2e4, 3.0, 3e5),
             "a3": two_pole(1e4, 3.0, 2e5)}
    _write_all(tmp_path, gains)
    figures = _figures(tmp_path, monkeypatch)
    for name, dc in (("cm", 1e5), ("dm", 2e4), ("a1", 3e4)):
        expected = 20 * np.log10(abs(dc / ((1 + 1j * 10 / 3.0) * (1 + 1j * 10 / 3e5))))
        assert figures[f"loop_{name}_10hz_db"] == pytest.approx(expected, abs=0.01)
    assert figures["pm_a3_deg"] == pytest.approx(
        measure.phase_margin(FREQ, gains["a3"]), abs=0.01)
    open_loop = 3 * gains["a1"][0]
    assert figures["a1_open_loop_10hz_db"] == pytest.approx(20 * np.log10(abs(open_loop)), abs=0.01)


def test_post_stability_adds_for_common_mode_and_subtracts_for_differential(tmp_path, monkeypatch):
    low, high = two_pole(1e5, 3.0, 2e5), two_pole(1e5, 3.0, 2e6)
    own = two_pole(1e5, 3.0, 6e5)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _write_all(first, {"a1": own, "a2": own, "cm": low, "dm": high, "a3": high})
    _write_all(second, {"a1": own, "a2": own, "cm": high, "dm": low, "a3": high})
    one, other = _figures(first, monkeypatch), _figures(second, monkeypatch)
    assert one["loop_cm_10hz_db"] == pytest.approx(other["loop_dm_10hz_db"], abs=0.01)
    assert one["pm_a1_deg"] == pytest.approx(measure.phase_margin(FREQ, low), abs=0.01)
    assert other["pm_a1_deg"] == pytest.approx(measure.phase_margin(FREQ, low), abs=0.01)
    # the A1 run alone reads its own loop, not the common-mode or differential one
    assert one["loop_a1_10hz_db"] == pytest.approx(other["loop_a1_10hz_db"], abs=0.01)


def test_post_stability_takes_the_lower_margin_either_way(tmp_path, monkeypatch):
    low, high = two_pole(1e5, 3.0, 2e5), two_pole(1e5, 3.0, 2e6)
    mid, upper = two_pole(1e5, 3.0, 6e5), two_pole(1e5, 3.0, 1e6)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _write_all(first, {"a1": high, "a2": high, "cm": low, "dm": mid, "a3": high})
    _write_all(second, {"a1": low, "a2": high, "cm": upper, "dm": mid, "a3": high})
    pm_low = measure.phase_margin(FREQ, low)
    assert pm_low < measure.phase_margin(FREQ, mid) - 10
    assert _figures(first, monkeypatch)["pm_a1_deg"] == pytest.approx(pm_low, abs=0.01)
    assert _figures(second, monkeypatch)["pm_a1_deg"] == pytest.approx(pm_low, abs=0.01)
    assert _figures(second, monkeypatch)["pm_a2_deg"] > pm_low + 10


def test_post_stability_missing_or_short_run_fails(tmp_path, monkeypatch):
    gain = two_pole(1e5, 3.0, 3e5)
    _write_all(tmp_path, dict.fromkeys(["a1", "a2", "cm", "dm", "a3"], gain))
    (tmp_path / "stab_a2_i.dat").unlink()
    with pytest.raises(BenchDataError):
        _figures(tmp_path, monkeypatch)
    _write_all(tmp_path, dict.fromkeys(["a1", "a2", "cm", "dm", "a3"], gain))
    path = tmp_path / "stab_a3_v.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(BenchDataError):
        _figures(tmp_path, monkeypatch)
    _write_all(tmp_path, dict.fromkeys(["a1", "a2", "cm", "dm", "a3"], gain))
    path = tmp_path / "stab_a1_i.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(BenchDataError):
        _figures(tmp_path, monkeypatch)


def test_post_stability_fails_without_the_other_op_amps_nodes(tmp_path, monkeypatch):
    gain = two_pole(1e5, 3.0, 3e5)
    _write_all(tmp_path, dict.fromkeys(["a1", "a2", "cm", "dm", "a3"], gain))
    path = tmp_path / "stab_a2_v.dat"
    lines = path.read_text().splitlines()
    # keep frequency and A2's own output and break node only
    kept = [" ".join(line.split()[:5]) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(BenchDataError):
        _figures(tmp_path, monkeypatch)


def test_superpose_sums_and_differences():
    first = {"v(a1o)": np.array([1.0 + 1j, 2.0]), "v(inp)": np.array([5.0, 5.0])}
    second = {"v(a1o)": np.array([0.5, -1.0j]), "v(inn)": np.array([7.0, 7.0])}
    together = benchdata.superpose(first, second, 1)
    apart = benchdata.superpose(first, second, -1)
    assert set(together) == {"v(a1o)"}
    assert np.allclose(together["v(a1o)"], [1.5 + 1j, 2.0 - 1j])
    assert np.allclose(apart["v(a1o)"], [0.5 + 1j, 2.0 + 1j])
    with pytest.raises(BenchDataError):
        benchdata.superpose(first, {"v(other)": np.ones(2)}, 1)
    with pytest.raises(BenchDataError):
        benchdata.superpose(first, second, 2)
    with pytest.raises(BenchDataError):
        benchdata.superpose(first, {"v(a1o)": np.ones(3)}, 1)
