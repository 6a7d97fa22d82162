import os
import sys

import pytest

from lbmeas import noisecm
from lbmeas.measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import noise_cm  # noqa: E402

LOG = """Circuit: noise
noise against common mode: CM 0.2 V, 45.5 uVrms, OUT - REF 12.5 mV
Note: something
noise against common mode: CM 0.4 V, 3.25 uVrms, OUT - REF -0.01 mV
noise against common mode: CM 0.5 V, 1.5e+00 uVrms, OUT - REF 2e-3 mV
"""


def test_parse_points_known_values():
    points = noisecm.parse_points(LOG)
    assert points == [(0.2, 45.5, 12.5), (0.4, 3.25, -0.01), (0.5, 1.5, 0.002)]


def test_parse_points_garbled_missing_or_failed_fails():
    with pytest.raises(MeasureError):
        noisecm.parse_points("Circuit: noise\n")
    with pytest.raises(MeasureError):
        noisecm.parse_points("noise against common mode: CM 0.2 V, nan uVrms, OUT - REF 1 mV\n")
    with pytest.raises(MeasureError):
        noisecm.parse_points("noise against common mode: CM 0.2 V, uVrms\n")
    with pytest.raises(MeasureError):
        noisecm.parse_points("noise against common mode: CM 0.2 V, 0 uVrms, OUT - REF 1 mV\n")
    with pytest.raises(MeasureError):
        noisecm.parse_points(LOG + "Error: no convergence\n")


def test_supply_from_the_deck():
    assert noisecm.supply("* run at tt\n.param vdd=3.3\n.param dvdd=1.2\n") == 3.3
    with pytest.raises(MeasureError):
        noisecm.supply(".param dvdd=1.2\n")


def test_check_grid_ends_at_the_top_point():
    points = [(cm, 1.0, 0.0) for cm in (0.2, 0.4, 0.6, 0.8, 0.9)]
    noisecm.check_grid(points, 0.2, 0.9, 0.2)
    with pytest.raises(MeasureError):
        noisecm.check_grid(points[:-1], 0.2, 0.9, 0.2)
    with pytest.raises(MeasureError):
        noisecm.check_grid(list(reversed(points)), 0.2, 0.9, 0.2)


def test_csv_round_trip_and_bad_tables():
    points = [(0.2, 45.5, 12.5), (0.4, 3.25, -0.01)]
    text = noisecm.csv_text(points, ["command: test"])
    assert text.startswith("# command: test\ncm_v,vin_rms_uv,out_offset_mv\n")
    assert noisecm.read_csv(text) == points
    with pytest.raises(MeasureError):
        noisecm.read_csv("cm,noise\n0.2,1\n")
    with pytest.raises(MeasureError):
        noisecm.read_csv("cm_v,vin_rms_uv,out_offset_mv\n0.2,x,1\n")
    with pytest.raises(MeasureError):
        noisecm.read_csv("cm_v,vin_rms_uv,out_offset_mv\n")


def _folder(tmp_path, vdd, cms):
    (tmp_path / "run.sp").write_text(f"* run\n.param vdd={vdd}\n")
    lines = [f"noise against common mode: CM {cm} V, {1 + cm} uVrms, OUT - REF 0.1 mV" for cm in cms]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_tool_measures_a_whole_sweep_and_refuses_a_short_one(tmp_path):
    cms = [round(0.2 + 0.3 * k, 1) for k in range(10)] + [3.1]
    points, vdd = noise_cm.measure(_folder(tmp_path, 3.3, cms))
    assert vdd == 3.3
    assert len(points) == 11
    assert points[-1] == (3.1, 4.1, 0.1)
    with pytest.raises(MeasureError):
        noise_cm.measure(_folder(tmp_path, 3.3, cms[:-1]))
    os.remove(tmp_path / "run.log")
    with pytest.raises(OSError):
        noise_cm.measure(str(tmp_path))


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "noise.png"
    noise_cm.plot([(0.2, 45.5, 12.5), (0.4, 3.25, -0.01), (0.6, 1.9, 0.0)], str(path))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
