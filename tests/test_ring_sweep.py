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


def linear_ring(drift_125):
    # 50 MHz at zero bias, 5% faster per 0.1 V, drift_125 from 25 C to 125 C
    return ring_sweep.parse_rows(full_output(
        lambda t, f: 50.0 * (1 + 0.5 * f) * (1 + (drift_125 if t == 125 else 0.0))))


def test_needed_change_known_answer():
    slow = linear_ring(-0.03)
    fast = linear_ring(+0.03)
    assert ring_sweep.error_pct(slow, 125, 0.0) == pytest.approx(-3.0)
    assert ring_sweep.needed_change(slow, 125) == pytest.approx(2 * (1.1 / 0.97 - 1) - 0.2)
    assert ring_sweep.needed_change(fast, 125) == pytest.approx(2 * (1.1 / 1.03 - 1) - 0.2)
    assert ring_sweep.needed_change(slow, 25) == pytest.approx(0.0)


def test_needed_change_beyond_the_grid():
    # 30% slow needs more than 0.4 V, read along the last step
    rows = linear_ring(-0.30)
    assert ring_sweep.needed_change(rows, 125) == pytest.approx(2 * (1.1 / 0.7 - 1) - 0.2)


def test_best_law_known_answer():
    results = {("tt", 1.62): linear_ring(0.04), ("tt", 1.8): linear_ring(0.01), ("tt", 1.98): linear_ring(-0.02)}
    law = ring_sweep.best_law(results, 125)
    assert law["change"] == pytest.approx(2 * (2.2 / 2.02 - 1.1), abs=1e-6)
    assert law["error"] == pytest.approx(100 * (1.04 * 2 / 2.02 - 1), abs=1e-4)
    assert law["fast"] == ("tt", 1.62)
    assert law["slow"] == ("tt", 1.98)


def test_best_law_other_order():
    results = {("tt", 1.62): linear_ring(-0.02), ("tt", 1.8): linear_ring(0.01), ("tt", 1.98): linear_ring(0.04)}
    law = ring_sweep.best_law(results, 125)
    assert law["error"] == pytest.approx(100 * (1.04 * 2 / 2.02 - 1), abs=1e-4)
    assert law["fast"] == ("tt", 1.98)
    assert law["slow"] == ("tt", 1.62)


def test_no_bulk_lever_fails():
    rows = ring_sweep.parse_rows(full_output(lambda t, f: 50.0 - (f if t == 125 else 0.0)))
    with pytest.raises(ValueError):
        ring_sweep.needed_change(rows, 125)
    with pytest.raises(ValueError):
        ring_sweep.best_law({("tt", 1.8): rows}, 125)
