import os
import shutil
import subprocess

import numpy as np
import pytest

from lbmeas import benchdata, netlist, raw
from lbmeas.benchdata import BenchDataError
from lbmeas.netlist import NetlistError
from lbmeas.raw import RawError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def _write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_table_real_and_complex(tmp_path):
    real = _write(tmp_path / "t.dat",
                  " time v(a) v(b)\n 0 1 2\n 1e-3 3 4\n")
    scale, values = benchdata.read_table(real)
    assert list(scale) == [0, 1e-3]
    assert list(benchdata.column(values, "b")) == [2, 4]
    cplx = _write(tmp_path / "a.dat",
                  " frequency v(a) v(a) v(b) v(b)\n 10 1 0 0.5 -0.5\n")
    _, values = benchdata.read_table(cplx)
    assert values["v(b)"][0] == pytest.approx(0.5 - 0.5j)
    assert values["v(a)"][0] == pytest.approx(1.0)


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(BenchDataError):
        benchdata.read_table(str(tmp_path / "none.dat"))
    with pytest.raises(BenchDataError):
        benchdata.read_table(_write(tmp_path / "e.dat", ""))
    with pytest.raises(BenchDataError):
        benchdata.read_table(_write(tmp_path / "g.dat", " time v(a)\n 0 x\n"))
    with pytest.raises(BenchDataError):
        benchdata.read_table(_write(tmp_path / "w.dat", " time v(a)\n 0 1 2\n"))
    _, values = benchdata.read_table(_write(tmp_path / "ok.dat", " time v(a)\n 0 1\n 1 2\n"))
    with pytest.raises(BenchDataError):
        benchdata.column(values, "nothere")


def _binary_raw(names, rows, flags="real"):
    head = ("Title: test\nDate: today\nPlotname: Transient Analysis\n"
            f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {len(rows)}\n"
            "Variables:\n")
    for i, name in enumerate(names):
        head += f"\t{i}\t{name}\tvoltage\n"
    head += "Binary:\n"
    return head.encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_raw_binary_known_values(tmp_path):
    path = tmp_path / "x.raw"
    path.write_bytes(_binary_raw(["time", "v(a)", "v(x1.mid)"], [[0, 1, 2], [1, 3, 5]]))
    plot = raw.read_one(str(path))
    assert list(plot.scale) == [0, 1]
    assert list(plot["x1.mid"]) == [2, 5]
    assert list(plot["v(a)"]) == [1, 3]
    with pytest.raises(KeyError):
        plot["x1.other"]


def test_raw_cut_short_fails(tmp_path):
    blob = _binary_raw(["time", "v(a)"], [[0, 1], [1, 3]])
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-4])
    with pytest.raises(RawError):
        raw.read(str(path))
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        raw.read(str(empty))


def test_first_point_of_a_transient(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(_binary_raw(["time", "v(a)"], [[0, 2], [1e-6, 7], [2e-6, 9]]))
    point = raw.first_point(raw.read_one(str(path)))
    assert list(point.scale) == [0]
    assert list(point["a"]) == [2]


def test_first_point_needs_a_transient_from_zero(tmp_path):
    late = tmp_path / "late.raw"
    late.write_bytes(_binary_raw(["time", "v(a)"], [[1e-6, 2], [2e-6, 7]]))
    with pytest.raises(RawError):
        raw.first_point(raw.read_one(str(late)))
    sweep = tmp_path / "sweep.raw"
    sweep.write_bytes(_binary_raw(["v-sweep", "v(a)"], [[0, 2], [0.05, 7]]))
    with pytest.raises(RawError):
        raw.first_point(raw.read_one(str(sweep)))
    empty = raw.Plot("tran", "real", ["time", "v(a)"], np.empty((0, 2)))
    with pytest.raises(RawError):
        raw.first_point(empty)


def test_window_of_a_plot_keeps_its_ends():
    plot = raw.Plot("tran", "real", ["time", "v(a)"],
                    np.array([[0, 1], [1e-6, 2], [2e-6, 3], [3e-6, 4]], dtype=float))
    part = raw.between(plot, 1e-6, 2e-6)
    assert list(part.scale) == [1e-6, 2e-6]
    assert list(part["a"]) == [2, 3]
    assert list(raw.between(plot, 0, 3e-6)["a"]) == [1, 2, 3, 4]


def test_window_with_fewer_than_two_points_fails():
    plot = raw.Plot("tran", "real", ["time", "v(a)"],
                    np.array([[0, 1], [1e-6, 2], [2e-6, 3]], dtype=float))
    for start, stop in ((0.5e-6, 1.5e-6), (3e-6, 4e-6), (2e-6, 1e-6)):
        with pytest.raises(RawError):
            raw.between(plot, start, stop)


def test_raw_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    deck = _write(tmp_path / "rc.sp", """rc divider
V1 a 0 dc 2 ac 1
R1 a b 1k
R2 b 0 3k
.control
op
write op.raw
ac lin 1 1k 1k
write ac.raw
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    plot = raw.read_one(str(tmp_path / "op.raw"))
    assert plot["b"][0] == pytest.approx(1.5)
    plot = raw.read_one(str(tmp_path / "ac.raw"))
    assert plot["b"][0] == pytest.approx(0.75 + 0j)


def test_flatten_finds_npn_terminals():
    found = netlist.flatten([os.path.join(CASES, "npn_deck.sp")], ["npn13g2"])
    by_path = {inst.path: inst.nodes for inst in found}
    assert by_path["xdut.xq1"] == ["xdut.c1", "inp", "xdut.tail", "0"]
    assert by_path["xdut.xq2"] == ["out", "inn", "xdut.tail", "0"]
    assert by_path["xdut.xbias.xq3"] == ["xdut.d", "xdut.d", "0", "0"]
    assert len(found) == 3


def test_flatten_port_count_mismatch_fails(tmp_path):
    deck = _write(tmp_path / "bad.sp", """bad
.subckt cell a b
XQ1 a b 0 0 npn13G2 Nx=1
.ends
X1 n1 cell
""")
    with pytest.raises(NetlistError):
        netlist.flatten([deck], ["npn13g2"])
    with pytest.raises(NetlistError):
        netlist.flatten([str(tmp_path / "missing.sp")], ["npn13g2"])
