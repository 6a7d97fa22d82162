import contextlib
import io
import os
import sys

import numpy as np
import pytest

from lbmeas import overload
from lbmeas.measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import post_overload  # noqa: E402

MID = 1.65
TIME = np.arange(0, 1001) * 1e-6


def settling(start, level, final, tau):
    """A record at final except from start on, where it relaxes from level with tau."""
    out = np.full_like(TIME, final)
    after = TIME >= start
    out[after] = final + (level - final) * np.exp(-(TIME[after] - start) / tau)
    return out


# ---- windows, rails and recovery ----

def test_windows_known_spans():
    inp = np.full_like(TIME, MID)
    inn = np.full_like(TIME, MID)
    inp[(TIME > 100e-6) & (TIME < 300e-6)] = 2.0
    inn[(TIME > 500e-6) & (TIME < 700e-6)] = 0.0
    spans = overload.windows(TIME, inp, inn)
    assert spans == [(pytest.approx(100e-6), pytest.approx(300e-6)),
                     (pytest.approx(500e-6), pytest.approx(700e-6))]


def test_windows_bad_records_fail():
    rest = np.full_like(TIME, MID)
    with pytest.raises(MeasureError):
        overload.windows(TIME, rest, rest)
    with pytest.raises(MeasureError):
        overload.windows(TIME, rest, rest + 0.1)
    away = rest.copy()
    away[900:] = 3.0
    with pytest.raises(MeasureError):
        overload.windows(TIME, away, rest)
    with pytest.raises(MeasureError):
        overload.windows(TIME, np.where(TIME > 5e-4, np.nan, rest), rest)


def test_held_until_ignores_the_edges():
    inp = np.full_like(TIME, MID)
    inn = np.full_like(TIME, MID)
    ramp = (TIME > 100e-6) & (TIME < 300e-6)
    inp[ramp] = np.interp(TIME[ramp], [100e-6, 110e-6, 290e-6, 300e-6], [MID, 2.0, 2.0, MID])
    assert overload.held_until(TIME, inp, inn, 100e-6, 300e-6) == pytest.approx(290e-6)
    inn[ramp] = np.interp(TIME[ramp], [100e-6, 120e-6, 250e-6, 300e-6], [MID, 0.0, 0.0, MID])
    assert overload.held_until(TIME, inp, inn, 100e-6, 300e-6) == pytest.approx(250e-6)
    with pytest.raises(MeasureError):
        overload.held_until(TIME, inp, inn, 100.2e-6, 100.4e-6)


def test_open_loops_names_each_sign_and_fails_when_all_hold():
    found = overload.open_loops({"A1": 0.2, "A2": 0.001, "A3": -0.6}, 0.05)
    assert found == ["A1 +200 mV", "A3 -600 mV"]
    with pytest.raises(MeasureError):
        overload.open_loops({"A1": 0.01, "A2": -0.04}, 0.05)


def test_recovery_known_exponential():
    out = settling(300e-6, 3.2, MID, 10e-6)
    expected = 10e-6 * np.log(1.55 / (0.01 * MID))
    assert overload.recovery(TIME, out, 300e-6, 1000e-6) == pytest.approx(expected, rel=0.02)
    slower = settling(300e-6, 3.2, MID, 20e-6)
    assert overload.recovery(TIME, slower, 300e-6, 1000e-6) == pytest.approx(2 * expected, rel=0.02)


def test_recovery_from_below_and_still_moving():
    out = settling(300e-6, 0.05, MID, 10e-6)
    assert overload.recovery(TIME, out, 300e-6, 1000e-6) == pytest.approx(
        10e-6 * np.log(1.6 / (0.01 * MID)), rel=0.02)
    drifting = settling(300e-6, 0.05, MID, 400e-6)
    with pytest.raises(MeasureError):
        overload.recovery(TIME, drifting, 300e-6, 1000e-6)
    with pytest.raises(MeasureError):
        overload.recovery(TIME, out, 990e-6, 1000e-6)


# ---- the post script on a raw file written the way ngspice writes a binary one ----

def _write_raw(path, vectors):
    names = ["time"] + list(vectors)
    data = np.column_stack([TIME] + list(vectors.values()))
    lines = ["Title: overload test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def _run(folder, monkeypatch, slow_first=False, swap_devices=False):
    inp = np.full_like(TIME, MID)
    inn = np.full_like(TIME, MID)
    first, second = (500e-6, 700e-6), (100e-6, 300e-6)
    if not slow_first:
        first, second = second, first
    inp[(TIME > first[0]) & (TIME < first[1])] = 2.0
    inn[(TIME > second[0]) & (TIME < second[1])] = 2.0
    # OUT high in the first overload (tau 10 us), low in the second (tau 20 us)
    out = np.full_like(TIME, MID)
    out[(TIME > first[0]) & (TIME <= first[1])] = 3.2
    out[(TIME > second[0]) & (TIME <= second[1])] = 0.05
    for (start, stop), level, tau in ((first, 3.2, 10e-6), (second, 0.05, 20e-6)):
        after = (TIME >= stop) & (TIME < stop + 200e-6)
        out[after] = MID + (level - MID) * np.exp(-(TIME[after] - stop) / tau)
    # q2's collector peaks 1.9 V above its emitter in the second overload
    c2 = np.full_like(TIME, 1.2)
    c2[np.argmin(np.abs(TIME - second[0] - 50e-6))] = 2.1
    # A1's loop opens in the first overload, A3's in the second
    fb1 = inp.copy()
    fb1[(TIME > first[0]) & (TIME < first[1])] = MID
    n3 = np.full_like(TIME, MID)
    n3[(TIME > second[0]) & (TIME < second[1])] = MID + 0.2
    vectors = {"v(inps)": inp, "v(inns)": inn, "v(inp)": inp, "v(inn)": inn,
               "v(xcore.fb1)": fb1, "v(xcore.fb2)": inn, "v(xcore.p3)": np.full_like(TIME, MID),
               "v(xcore.n3)": n3, "v(out)": out,
               "v(xcore.o1)": np.full_like(TIME, MID), "v(xcore.o2)": np.full_like(TIME, MID),
               "v(c1)": np.full_like(TIME, 1.7), "v(b1)": np.full_like(TIME, 0.9),
               "v(e1)": np.full_like(TIME, 0.2), "v(c2)": c2, "v(b2)": np.full_like(TIME, 0.9),
               "v(e2)": np.full_like(TIME, 0.2)}
    _write_raw(folder / "overload.raw", vectors)
    devices = ["XQ1 c1 b1 e1 0 npn13g2 nx=1", "XQ2 c2 b2 e2 0 npn13g2 nx=1"]
    if swap_devices:
        devices.reverse()
    (folder / "run.sp").write_text("* overload test\n" + "\n".join(devices) + "\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        status = post_overload.main()
    figures = {}
    for line in text.getvalue().splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return status, figures


@pytest.mark.parametrize("slow_first", [False, True])
@pytest.mark.parametrize("swap_devices", [False, True])
def test_post_overload_known_figures_in_either_order(tmp_path, monkeypatch, slow_first, swap_devices):
    status, figures = _run(tmp_path, monkeypatch, slow_first, swap_devices)
    assert status is None
    assert figures["vce_max_v"] == pytest.approx(1.9, abs=1e-4)
    assert figures["recovery_us"] == pytest.approx(20 * np.log(1.6 / (0.01 * MID)), rel=0.03)


def test_post_overload_fails_if_no_loop_opens(tmp_path, monkeypatch):
    _run(tmp_path, monkeypatch)
    plot = post_overload.raw.read_one(tmp_path / "overload.raw")
    names = [name for name in plot.names]
    data = plot.data.copy()
    data[:, names.index("v(xcore.fb1)")] = data[:, names.index("v(inp)")]
    data[:, names.index("v(xcore.n3)")] = data[:, names.index("v(xcore.p3)")]
    _write_raw(tmp_path / "overload.raw", dict(zip(names[1:], data[:, 1:].T)))
    with pytest.raises(MeasureError):
        post_overload.main()


def test_post_overload_missing_or_garbled_raw_fails(tmp_path, monkeypatch):
    _run(tmp_path, monkeypatch)
    (tmp_path / "overload.raw").write_bytes(b"Title: cut\nNo. Variables: 3\n")
    with pytest.raises(ValueError):
        post_overload.main()
    (tmp_path / "overload.raw").unlink()
    with pytest.raises(OSError):
        post_overload.main()
    assert post_overload.benchdata.run(post_overload.main) == 1
