import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ring_sweep


def full_output(freq):
    lines = ["noise line"]
    for t in ring_sweep.TEMPS:
        for f in ring_sweep.FBB:
            lines.append(f"row {t} {f} {freq(t, f)} 20.0 1.5")
    return "\n".join(lines)


def test_drift_known_answer():
    # 2% faster at -40 C, 3% slower at 125 C, for every forward bias
    table = {-40: 51.0, 0: 50.5, 25: 50.0, 85: 49.0, 125: 48.5}
    rows = ring_sweep.parse_rows(full_output(lambda t, f: table[t]))
    drift = ring_sweep.drift_pct(rows, 0.2)
    assert drift[-40] == pytest.approx(2.0)
    assert drift[125] == pytest.approx(-3.0)
    assert drift[25] == 0


def test_rows_keep_their_forward_bias():
    rows = ring_sweep.parse_rows(full_output(lambda t, f: 50.0 + 10 * f))
    assert rows[(25, 0.4)][0] == pytest.approx(54.0)
    assert rows[(25, 0.0)][0] == pytest.approx(50.0)


def test_missing_row_fails():
    text = full_output(lambda t, f: 50.0).replace("row 125 0.4", "xxx 125 0.4")
    with pytest.raises(ValueError):
        ring_sweep.parse_rows(text)


def test_garbled_row_fails():
    text = full_output(lambda t, f: 50.0) + "\nrow 25 0.1 50.0"
    with pytest.raises(ValueError):
        ring_sweep.parse_rows(text)


def test_empty_measure_fails():
    text = full_output(lambda t, f: 50.0).replace("row 25 0.1 50.0 20.0 1.5", "row 25 0.1   ")
    with pytest.raises(ValueError):
        ring_sweep.parse_rows(text)


def test_nan_fails():
    text = full_output(lambda t, f: 50.0).replace("row 25 0.1 50.0", "row 25 0.1 nan")
    with pytest.raises(ValueError):
        ring_sweep.parse_rows(text)
