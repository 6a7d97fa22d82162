import os
import sys

import numpy as np
import pytest

from lbmeas.benchdata import BenchDataError
from lbmeas.raw import RawError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import plots  # noqa: E402


def _binary_raw(names, rows, plotname="Transient Analysis"):
    head = (f"Title: test\nDate: today\nPlotname: {plotname}\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    for i, name in enumerate(names):
        head += f"\t{i}\t{name}\tvoltage\n"
    head += "Binary:\n"
    return head.encode() + np.asarray(rows, dtype="<f8").tobytes()


def _table(path, names, rows, paired=False):
    columns = " ".join(f"{name} {name}" if paired else name for name in names[1:])
    lines = [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text(f" {names[0]} {columns}\n" + "\n".join(lines) + "\n")


# ---- run folders ----

def test_bench_folder_finds_either_layout(tmp_path):
    print("looking up run folders")
    (tmp_path / "a" / "spec" / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "b" / "wake" / "tt").mkdir(parents=True)
    runs = [str(tmp_path / "a"), str(tmp_path / "b")]
    assert plots.bench_folder(runs, "noise", "tt").endswith(os.path.join("spec", "noise", "tt"))
    assert plots.bench_folder(runs, "wake", "tt").endswith(os.path.join("b", "wake", "tt"))
    with pytest.raises(plots.PlotError):
        plots.bench_folder(runs, "wake", "slow")


# ---- noise density ----

def test_noise_known_density(tmp_path):
    print("reading a flat 100 nV/rtHz spectrum")
    freq = np.linspace(0.5, 150, 300)
    rows = [[f, 5e-7, 1e-7] for f in freq]
    (tmp_path / "noise_density.raw").write_bytes(
        _binary_raw(["frequency", "onoise_spectrum", "inoise_spectrum"], rows,
                    "Noise Spectral Density Curves"))
    (tmp_path / "noise_mid.raw").write_bytes(
        _binary_raw(["onoise_total", "inoise_total"], [[6e-6, 1.2227e-6]], "Integrated Noise"))
    got_freq, density, total = plots.read_noise(str(tmp_path))
    assert got_freq[0] == pytest.approx(0.5)
    assert got_freq[-1] == pytest.approx(150)
    assert np.allclose(density, 1e-7)
    assert total == pytest.approx(1.2227e-6)


def test_noise_missing_or_garbled_fails(tmp_path):
    print("reading a missing, cut and wrong noise file")
    with pytest.raises(OSError):
        plots.read_noise(str(tmp_path))
    blob = _binary_raw(["frequency", "inoise_spectrum"], [[1, 1e-7], [2, 1e-7]])
    (tmp_path / "noise_density.raw").write_bytes(blob[:-3])
    with pytest.raises(RawError):
        plots.read_noise(str(tmp_path))
    (tmp_path / "noise_density.raw").write_bytes(_binary_raw(["frequency", "onoise_spectrum"],
                                                             [[1, 1e-7], [2, 1e-7]]))
    with pytest.raises(plots.PlotError):
        plots.read_noise(str(tmp_path))
    (tmp_path / "noise_density.raw").write_bytes(_binary_raw(["frequency", "inoise_spectrum"],
                                                             [[1, 1e-7], [2, 1e-7]]))
    with pytest.raises(OSError):
        plots.read_noise(str(tmp_path))


# ---- loop gain ----

FREQ = np.logspace(1, 8, 57)


def _write_loops(folder, gains):
    """Tv = Ti = 2 T + 1 gives back T from the double injection.

    The loops of A1 and A2 together are the sum and the difference of their single runs, so
    A1's run also carries the other op-amp's columns that make those come out as asked.
    """
    ratio = {name: 2 * gain + 1 for name, gain in gains.items()}
    own = ratio["a1"] + ratio["a2"]
    cm, dm = ratio["cm"], ratio["dm"]
    if np.allclose(cm, dm):
        node = back = np.zeros_like(FREQ) + 0j
    else:
        node = 2 * (own - cm - dm) / (cm - dm)
        back = node
    cross = {"v": (-cm * (2 + node) + own, node), "i": (cm * (2 + back) - own, back)}
    for name, k in (("a1", 1), ("a2", 2), ("a3", 3)):
        node_name = {1: "v(o1x)", 2: "v(o2x)", 3: "v(outx)"}
        names_v, volts = ["frequency", f"v(a{k}o)", node_name[k]], [FREQ, -ratio[name], np.ones_like(FREQ)]
        names_i, amps = ["frequency", f"i(vinj{k})", f"i(vsns{k})"], [FREQ, ratio[name], np.ones_like(FREQ)]
        if k in (1, 2):
            other = 3 - k
            scale = 1 if k == 1 else 0
            names_v += [f"v(a{other}o)", node_name[other]]
            volts += [scale * cross["v"][0], scale * cross["v"][1]]
            names_i += [f"i(vinj{other})", f"i(vsns{other})"]
            amps += [scale * cross["i"][0], scale * cross["i"][1]]
        for kind, names, columns in (("v", names_v, volts), ("i", names_i, amps)):
            rows = [[f] + sum(([complex(c[j]).real, complex(c[j]).imag] for c in columns[1:]), [])
                    for j, f in enumerate(columns[0])]
            _table(folder / f"stab_{name}_{kind}.dat", names, rows, paired=True)


def test_loops_known_gain(tmp_path):
    print("reading five single-pole loops")
    known = (("a1", 1e4), ("a2", 2e4), ("cm", 4e4), ("dm", 5e4), ("a3", 3e4))
    gains = {name: dc / (1 + 1j * FREQ / 10) for name, dc in known}
    _write_loops(tmp_path, gains)
    loops = plots.read_loops(str(tmp_path))
    assert len(loops) == 5
    labels = {name: label for name, (label, _) in plots.LOOPS.items()}
    for name, dc in known:
        freq, gain = loops[labels[name]]
        assert freq[0] == pytest.approx(10)
        assert gain[0] == pytest.approx(dc / (1 + 1j), rel=1e-6)


def test_loops_missing_or_garbled_fails(tmp_path):
    print("reading a missing and a garbled loop table")
    gains = {name: 1e4 / (1 + 1j * FREQ / 10) for name in ("a1", "a2", "cm", "dm", "a3")}
    _write_loops(tmp_path, gains)
    (tmp_path / "stab_a3_i.dat").unlink()
    with pytest.raises(BenchDataError):
        plots.read_loops(str(tmp_path))
    _write_loops(tmp_path, gains)
    (tmp_path / "stab_a2_v.dat").write_text(" frequency v(a2o) v(a2o)\n 10 x 0\n")
    with pytest.raises(BenchDataError):
        plots.read_loops(str(tmp_path))


# ---- gm against common mode ----

def _write_ramp(folder, gain_low, gain_high):
    """A 10 kHz injection whose loop gain steps from gain_low to gain_high at 7 ms."""
    time = np.arange(0, 14.6e-3, 2e-6)
    cm = time / 14.6e-3 * 3.3
    aout = 1.65 + 1e-3 * np.sin(2 * np.pi * 1e4 * time)
    gain = np.where(time < 7e-3, gain_low, gain_high)
    out = 1.65 - 5 / gain * 1e-3 * np.sin(2 * np.pi * 1e4 * time)
    _table(folder / "gm_flat_tran.dat", ["time", "v(cm)", "v(aout)", "v(out)"],
           np.column_stack([time, cm, aout, out]))


def test_gm_known_step(tmp_path):
    print("reading a ramp whose gain steps from 40 to 50")
    _write_ramp(tmp_path, 40.0, 50.0)
    cm, gain = plots.read_gm(str(tmp_path))
    assert len(cm) == len(gain) == 34
    assert np.all(np.diff(cm) > 0)
    assert gain[0] == pytest.approx(40, rel=1e-3)
    assert gain[-1] == pytest.approx(50, rel=1e-3)


def test_gm_missing_or_garbled_fails(tmp_path):
    print("reading a missing and a garbled ramp")
    with pytest.raises(BenchDataError):
        plots.read_gm(str(tmp_path))
    (tmp_path / "gm_flat_tran.dat").write_text(" time v(cm) v(aout) v(out)\n 0 1 2\n")
    with pytest.raises(BenchDataError):
        plots.read_gm(str(tmp_path))


# ---- wake-up ----

def test_wake_known_signals(tmp_path):
    print("reading a short wake-up record")
    names = ["time", "en", "bias_en", "rel", "valid", "out", "ref"]
    rows = [[0, 0, 0, 0, 0, 1.65, 1.65], [1e-3, 1.2, 1.2, 1.2, 1.2, 1.90, 1.65]]
    (tmp_path / "wake.raw").write_bytes(_binary_raw(names, rows))
    time, logic, out = plots.read_wake(str(tmp_path))
    assert list(time) == [0, 1e-3]
    assert list(logic["valid"]) == [0, 1.2]
    assert out[-1] == pytest.approx(0.25)


def test_wake_missing_or_garbled_fails(tmp_path):
    print("reading a missing, cut and incomplete wake-up record")
    with pytest.raises(OSError):
        plots.read_wake(str(tmp_path))
    names = ["time", "en", "bias_en", "rel", "valid", "out", "ref"]
    blob = _binary_raw(names, [[0, 0, 0, 0, 0, 1.65, 1.65]])
    (tmp_path / "wake.raw").write_bytes(blob[:-8])
    with pytest.raises(RawError):
        plots.read_wake(str(tmp_path))
    (tmp_path / "wake.raw").write_bytes(_binary_raw(names[:-1], [[0, 0, 0, 0, 0, 1.65]]))
    with pytest.raises(KeyError):
        plots.read_wake(str(tmp_path))
