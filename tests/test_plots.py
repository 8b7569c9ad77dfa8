import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots

HEAD = "row,where,value,unit,netlist\n"


def test_points_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "osc_freq_error,tt temp=125.0 vdd=1.8,2.5,%,schematic\n"
                    "osc_freq_error,tt temp=-40.0 vdd=1.8,-1.5,%,schematic\n"
                    "vbulk_window,tt temp=125.0 vdd=1.8,0.2,V,schematic\n")
    points = plots.read_points(path, "osc_freq_error")
    assert points == {("tt", 1.8): [(-40.0, -1.5), (125.0, 2.5)]}


def test_absent_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "vbulk_window,tt temp=125.0 vdd=1.8,0.2,V,schematic\n")
    with pytest.raises(ValueError):
        plots.read_points(path, "osc_freq_error")


def test_garbled_place_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "osc_freq_error,tt hot,2.5,%,schematic\n")
    with pytest.raises(ValueError):
        plots.read_points(path, "osc_freq_error")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "osc_freq_error,tt temp=125.0 vdd=1.8,abc,%,schematic\n")
    with pytest.raises(ValueError):
        plots.read_points(path, "osc_freq_error")


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        plots.read_points(tmp_path / "absent.csv", "osc_freq_error")


def test_ber_known_answer(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("point 1: temp = 125, vdd = 1.98, ber = 4.5, ber_screened = 1.6\n"
                    "point 0: temp = -40, vdd = 1.98, ber = 1.4, ber_screened = 0.2\n"
                    "ber_pct = 4.5\n")
    assert plots.read_ber(path, "tt") == {("tt", 1.98): [(-40.0, 1.4), (125.0, 4.5)]}


def test_ber_garbled_fails(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("point 0: temp = -40, vdd = 1.98, ber = nan?, ber_screened = 0.2\n")
    with pytest.raises(ValueError):
        plots.read_ber(path, "tt")
    path.write_text("ber_pct = 4.5\n")
    with pytest.raises(ValueError):
        plots.read_ber(path, "tt")


def test_ber_missing_file(tmp_path):
    with pytest.raises(OSError):
        plots.read_ber(tmp_path / "absent.log", "tt")
