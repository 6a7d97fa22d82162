import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# stand-in for the amplifier: OUT = REF + ad (INP - INN) + acm CM, and each input op-amp's
# error (INP - FB) a fixed fraction of CM; the stubs hold the nodes that the fixture's nodesets name
CORE = """.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4
.subckt stub_bias AVSS
RVBP vbp AVSS 1meg
RVBD vbd AVSS 1meg
RVBNC vbnc AVSS 1meg
RNBP nbp AVSS 1meg
RNBD nbd AVSS 1meg
RY y AVSS 1meg
RX x AVSS 1meg
.ends
.subckt lilbeat_core AVDD AVSS DVDD INP INN REF OUT BIAS_EN REL
XA1 AVSS stub_bias
XA2 AVSS stub_bias
XA3 AVSS stub_bias
XLSB AVSS stub_bias
XLSR AVSS stub_bias
RENH ENH AVSS 1meg
RENHB ENHB AVSS 1meg
RRELH RELH AVSS 1meg
RRELHB RELHB AVSS 1meg
BFB1 FB1 AVSS V = V(INP) - {e1} * ((V(INP) + V(INN)) / 2 - 1.65)
BFB2 FB2 AVSS V = V(INN) - {e2} * ((V(INP) + V(INN)) / 2 - 1.65)
BOUT OUT AVSS V = V(REF) + {offset} + {ad} * (V(INP) - V(INN)) + {acm} * ((V(INP) + V(INN)) / 2 - 1.65)
.ends
"""


def run_bench(tmp_path, core):
    """Run benches/cmrr.sp on a stand-in core; return its figures and its log."""
    assert shutil.which("ngspice"), "ngspice is missing"
    deck = (ROOT / "benches" / "cmrr.sp").read_text()
    include = ".include $ROOT/src/lilbeat_core.sp\n"
    assert include in deck
    deck = deck.replace(include, core).replace("$ROOT", str(ROOT))
    (tmp_path / "cmrr.sp").write_text(deck)
    print(f"running the CMRR bench on a stand-in in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", "cmrr.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, log


def stand_in(ad=5.0, acm=1e-3, e1=2e-5, e2=-2e-5, offset=0.0):
    return CORE.format(ad=ad, acm=acm, e1=e1, e2=e2, offset=offset)


def db(ratio):
    return 20 * math.log10(ratio)


def test_known_gains(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in())
    assert figures["diff_gain"] == pytest.approx(5.0, abs=1e-4)
    assert figures["cm_gain"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["cmrr_50hz_db"] == pytest.approx(db(5 / 1e-3), abs=0.005)
    assert figures["a1_offset_slope_mv_per_v"] == pytest.approx(0.02, rel=1e-3)
    assert figures["cmrr_opamps_db"] == pytest.approx(db(5 / (5 * 4e-5)), abs=0.005)
    assert figures["cmrr_network_db"] == pytest.approx(db(5 / 1.2e-3), abs=0.005)


def test_twice_the_differential_gain(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(ad=10.0))
    assert figures["diff_gain"] == pytest.approx(10.0, abs=2e-4)
    assert figures["cmrr_50hz_db"] == pytest.approx(db(10 / 1e-3), abs=0.005)


def test_inverted_output_keeps_the_ratio(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(ad=-5.0))
    assert figures["diff_gain"] == pytest.approx(-5.0, abs=1e-4)
    assert figures["cmrr_50hz_db"] == pytest.approx(db(5 / 1e-3), abs=0.005)


def test_common_mode_ripple_drops_out_of_the_step(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(acm=0.05))
    assert figures["diff_gain"] == pytest.approx(5.0, abs=1e-5)
    assert figures["cmrr_50hz_db"] == pytest.approx(db(5 / 0.05), abs=0.005)


def test_amplifier_off_its_operating_point_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, stand_in(offset=0.5))
    assert "error: amplifier not at its operating point" in log
    assert "cmrr_50hz_db" not in figures


def test_missing_amplifier_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, ".param vdd=3.3 dvdd=1.2\n")
    assert "cmrr_50hz_db" not in figures
    assert "error" in log.lower()
