import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import settle


def square_wave(periods, t_start=0.0, points=40):
    times, values = [], []
    t = t_start
    for period in periods:
        for k in range(points):
            times.append(t + period * k / points)
            values.append(0.0 if k < points // 2 else 1.8)
        t += period
    return times, values


def test_crossings_of_known_square_wave():
    times, values = square_wave([10e-9] * 5)
    crossings = settle.rising_crossings(times, values, 0.9)
    assert len(crossings) == 5
    gaps = [b - a for a, b in zip(crossings, crossings[1:])]
    assert all(abs(g - 10e-9) < 1e-15 for g in gaps)


def test_falling_edges_are_not_counted():
    times = [0, 1, 2, 3, 4]
    values = [1.8, 0.0, 1.8, 0.0, 1.8]
    assert settle.rising_crossings(times, values, 0.9) == pytest.approx([1.5, 3.5])


def settle_case(sign):
    # 20 periods 1% off (slow or fast), then 40 settled periods of 20 ns
    periods = [20e-9 * (1 + sign * 0.01)] * 20 + [20e-9] * 40
    times, values = square_wave(periods, t_start=100e-9)
    crossings = settle.rising_crossings(times, values, 0.9)
    return settle.settle_time(crossings, 100e-9, 1e-3)


def test_settle_known_answer_slow_start():
    # a crossing sits 19.5 of 40 samples into its period; the 20 long periods end at 404 ns
    expected = 20 * 20.2e-9 + 20e-9 * 19.5 / 40
    assert settle_case(+1) == pytest.approx(expected, rel=1e-6)


def test_settle_known_answer_fast_start():
    expected = 20 * 19.8e-9 + 20e-9 * 19.5 / 40
    assert settle_case(-1) == pytest.approx(expected, rel=1e-6)


def test_settled_from_the_start():
    times, values = square_wave([20e-9] * 40, t_start=50e-9)
    crossings = settle.rising_crossings(times, values, 0.9)
    assert settle.settle_time(crossings, 50e-9, 1e-3) == pytest.approx(20e-9 * 19.5 / 40, rel=1e-6)


def test_late_excursion_is_caught():
    periods = [20e-9] * 30 + [21e-9] + [20e-9] * 3
    times, values = square_wave(periods)
    with pytest.raises(ValueError):
        settle.settle_time(settle.rising_crossings(times, values, 0.9), 0.0, 1e-3)


def test_too_few_periods():
    times, values = square_wave([20e-9] * 5)
    with pytest.raises(ValueError):
        settle.settle_time(settle.rising_crossings(times, values, 0.9), 0.0, 1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        settle.read_waveform(tmp_path / "absent.txt")


def test_garbled_line(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("0 0\n1e-9 abc\n")
    with pytest.raises(ValueError):
        settle.read_waveform(path)


def test_not_finite(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        settle.read_waveform(path)


def test_empty_file(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        settle.read_waveform(path)
