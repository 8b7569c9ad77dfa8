import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import freq_bound
import ring_sweep


def ring(drift):
    # 50 MHz at zero bias, 5% faster per 0.1 V, drift[T] from 25 C at every bias
    return {(t, round(f, 2)): (50.0 * (1 + 0.5 * f) * (1 + drift.get(t, 0.0)), 20.0, 1.5)
            for t in ring_sweep.TEMPS for f in ring_sweep.FBB}


def flat_grid(hot=None):
    hot = hot or {}
    return {point: ring({125: hot.get(point, 0.0)}) for point in ring_sweep.POINTS}


def record(results):
    return ring_sweep.document(ring_sweep.table(results))


def test_record_round_trip():
    results = flat_grid({("ss", 1.98): -0.05, ("ff", 1.62): 0.04})
    read = freq_bound.read_record(record(results))
    assert set(read) == set(ring_sweep.POINTS)
    assert read[("ss", 1.98)][(125, 0.2)][0] == pytest.approx(55.0 * 0.95, abs=0.005)
    assert read[("ff", 1.62)][(125, 0.4)][0] == pytest.approx(60.0 * 1.04, abs=0.005)
    assert read[("tt", 1.8)][(-40, 0.0)][0] == pytest.approx(50.0, abs=0.005)


def test_record_with_text_after_it():
    text = record(flat_grid()) + "\nFrequency-error bound\n---------------------\n\nSome words.\n"
    assert len(freq_bound.read_record(text)) == 9


def test_missing_point_fails():
    text = record(flat_grid()).replace("   ff, 1.8 V\n", "   ff, 1.8 X\n")
    with pytest.raises(ValueError):
        freq_bound.read_record(text)


def test_missing_row_fails():
    lines = record(flat_grid()).splitlines()
    start = lines.index("   tt, 1.8 V")
    del lines[start + 5]
    with pytest.raises(ValueError):
        freq_bound.read_record("\n".join(lines))


def test_garbled_value_fails():
    text = record(flat_grid()).replace("| 55.00 |", "| 55.0x |", 1)
    with pytest.raises(ValueError):
        freq_bound.read_record(text)


def test_changed_header_fails():
    text = record(flat_grid()).replace("| 85 C |", "| 80 C |", 1)
    with pytest.raises(ValueError):
        freq_bound.read_record(text)


def test_missing_file_fails(tmp_path):
    assert freq_bound.main([str(tmp_path / "none.rst")]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.rst"
    path.write_text("")
    assert freq_bound.main([str(path)]) == 1


def test_one_law_known_answer():
    # hot drifts of +6% and -2%: the law balances them at 4/102
    results = {("tt", 1.62): ring({125: 0.06}), ("tt", 1.98): ring({125: -0.02})}
    laws = freq_bound.curved_law(results)
    change, error = laws[125]
    assert error == pytest.approx(100 * 0.08 / 2.04, abs=1e-6)
    # faster when hot, so the law takes forward bias away
    assert change == pytest.approx(2.2 * (2 / 2.04 - 1), abs=1e-6)
    assert laws[-40][1] == pytest.approx(0.0, abs=1e-6)


def test_one_law_agrees_with_the_ring_sweep():
    results = flat_grid({("tt", 1.62): 0.05, ("ss", 1.98): -0.07, ("ff", 1.8): 0.02})
    laws = freq_bound.curved_law(results)
    assert laws[125][1] == pytest.approx(ring_sweep.best_law(results, 125)["error"], abs=1e-6)
    assert laws[125][0] == pytest.approx(ring_sweep.best_law(results, 125)["change"], abs=1e-6)


def test_straight_law_known_answer():
    # a drift that a slope of +1 mV/K cancels exactly at every temperature
    slope = 1e-3
    drift = {t: 1 / (1 + 0.5 * slope * (t - 25) / 1.1) - 1 for t in ring_sweep.TEMPS}
    found, error = freq_bound.straight_law({("tt", 1.8): ring(drift)})
    assert found == pytest.approx(1.0, abs=1e-4)
    assert error == pytest.approx(0.0, abs=1e-4)


def test_free_law_known_answer():
    # 15% fast at -40 C and 15% slow at 125 C, at every bias
    rows = ring({-40: 0.15, 125: -0.15})
    assert freq_bound.free_law(rows) == pytest.approx(100 * (1 - 51 / 55), abs=1e-6)
    fbb, error = freq_bound.free_law_any_start(rows)
    assert error == pytest.approx(100 * 3.25 / 54.25, abs=1e-4)
    assert fbb == pytest.approx((54.25 / 50 - 1) / 0.5, abs=1e-4)


def test_free_law_inside_the_window_is_exact():
    assert freq_bound.free_law(ring({-40: 0.03, 125: -0.03})) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worse, better", [("tt", "ff"), ("ff", "tt")])
def test_worst_process_in_both_orders(worse, better):
    hot = {(worse, 1.62): 0.10, (worse, 1.98): -0.06, (better, 1.62): 0.03, (better, 1.98): -0.01}
    found = freq_bound.bounds(flat_grid(hot))
    error, where = found["one curved law of temperature per process"]
    assert error == pytest.approx(100 * 0.16 / 2.04, abs=1e-4)
    assert where.startswith(worse)
    error, where = found["a free law of temperature and supply per process"]
    assert error == pytest.approx(0.0, abs=1e-6)
