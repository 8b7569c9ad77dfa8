import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pump_match  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_answer():
    rows = [(0.9, 10e-6, 10.2e-6)]
    assert pump_match.match_pct(rows) == pytest.approx(1.980198, abs=1e-5)


def test_sign_does_not_matter():
    assert pump_match.match_pct([(0.9, 10.2e-6, 10e-6)]) == pytest.approx(1.980198, abs=1e-5)


def test_worst_first_and_last():
    good = (0.9, 10e-6, 10e-6)
    bad = (1.2, 10e-6, 11e-6)
    expected = 1e-6 / 10.5e-6 * 100
    assert pump_match.match_pct([bad, good, good]) == pytest.approx(expected, rel=1e-9)
    assert pump_match.match_pct([good, good, bad]) == pytest.approx(expected, rel=1e-9)


def test_best_code_either_order():
    near = [(0.6, 10e-6, 10.05e-6), (1.2, 10e-6, 10.1e-6)]
    far = [(0.6, 10e-6, 10.5e-6), (1.2, 10e-6, 10.3e-6)]
    assert pump_match.best_code({7: near, 8: far})[0] == 7
    assert pump_match.best_code({7: far, 8: near})[0] == 8
    code, match = pump_match.best_code({8: far, 9: near})
    assert code == 9
    assert match == pytest.approx(0.1e-6 / 10.05e-6 * 100, rel=1e-9)


def test_best_code_at_vref_either_order():
    # near is worse over the range but matched at 0.9 V, where far is 2% off
    near = [(0.6, 10e-6, 10.5e-6), (0.9, 10e-6, 10.01e-6), (1.2, 10e-6, 10.6e-6)]
    far = [(0.6, 10e-6, 10.1e-6), (0.9, 10.2e-6, 10e-6), (1.2, 10e-6, 10.1e-6)]
    assert pump_match.best_code_at({4: near, 5: far}, 0.9) == 4
    assert pump_match.best_code_at({4: far, 5: near}, 0.9) == 5
    assert pump_match.best_code({4: near, 5: far})[0] == 5
    assert pump_match.best_code_at({4: near, 5: far}, 0.6) == 5


def test_best_code_at_tie_and_missing():
    same = [(0.9, 10e-6, 10.1e-6)]
    assert pump_match.best_code_at({3: same, 2: same}, 0.9) == 2
    coarse = [(0.6, 10e-6, 10e-6), (0.7, 10e-6, 10e-6)]
    with pytest.raises(ValueError):
        pump_match.best_code_at({3: coarse}, 0.9)
    with pytest.raises(ValueError):
        pump_match.best_code_at({3: []}, 0.9)
    with pytest.raises(ValueError):
        pump_match.best_code_at({}, 0.9)


def test_read_table(tmp_path):
    path = write(tmp_path, "t.txt", " 6.0e-01  1.0e-05  1.02e-05\n 1.2e+00  1.0e-05  1.0e-05\n")
    rows = pump_match.read_table(path)
    assert rows == [(0.6, 1e-5, 1.02e-5), (1.2, 1e-5, 1e-5)]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        pump_match.read_table(tmp_path / "absent.txt")


def test_empty_table(tmp_path):
    with pytest.raises(ValueError):
        pump_match.read_table(write(tmp_path, "e.txt", "\n\n"))
    with pytest.raises(ValueError):
        pump_match.match_pct([])
    with pytest.raises(ValueError):
        pump_match.best_code({})


def test_nan(tmp_path):
    with pytest.raises(ValueError):
        pump_match.read_table(write(tmp_path, "n.txt", "0.6 1e-5 nan\n"))


def test_garbled_line(tmp_path):
    with pytest.raises(ValueError):
        pump_match.read_table(write(tmp_path, "g.txt", "0.6 1e-5 1e-5\n0.7 1e-5\n"))
    with pytest.raises(ValueError):
        pump_match.read_table(write(tmp_path, "h.txt", "0.6 1e-5 1x-5\n"))


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pump_match.py"),
                             str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "match_pct" not in result.stdout


def test_command_prints_best_code(tmp_path):
    near = write(tmp_path, "a.txt", "0.6 1e-5 1.01e-5\n")
    far = write(tmp_path, "b.txt", "0.6 1e-5 1.05e-5\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pump_match.py"),
                             f"3:{far}", f"4:{near}"], capture_output=True, text=True, check=True)
    assert "best_code = 4" in result.stdout
    value = float(result.stdout.split("best_match_pct = ")[1].split()[0])
    assert math.isclose(value, 0.01 / 1.005 * 100, rel_tol=1e-3)
