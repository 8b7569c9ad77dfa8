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
