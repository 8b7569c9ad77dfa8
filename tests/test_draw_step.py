import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import draw_step
from pump_bench import BenchError


def test_known_changes():
    rows = {"25p": [[0.0010, -0.0020], [0.0030, 0.0]],
            "10p": [[0.0011, -0.0001], [0.0030, 0.0]],
            "5p": [[0.0010, -0.0001], [0.0030, 0.0]]}
    changes = dict(draw_step.step_changes(rows))
    assert set(changes) == {"25p", "10p"}
    assert changes["25p"] == pytest.approx(0.0019)
    assert changes["10p"] == pytest.approx(0.0001)


def test_order_of_caps_and_of_pairs():
    first = {"5p": [[0.0, 0.0], [0.0, 0.0]], "25p": [[0.0, 0.0], [0.0, 0.004]]}
    second = {"25p": [[0.004, 0.0], [0.0, 0.0]], "5p": [[0.0, 0.0], [0.0, 0.0]]}
    assert draw_step.step_changes(first) == [("25p", pytest.approx(0.004))]
    assert draw_step.step_changes(second) == [("25p", pytest.approx(0.004))]


@pytest.mark.parametrize("rows", [
    {"25p": [[0.0, 0.0]]},
    {"25p": [[0.0, 0.0]], "10p": [[0.0]]},
    {"25p": [[0.0, 0.0]], "10p": []},
    {"25p": [[0.0, 0.0]], "10n": [[0.0, 0.0]]},
])
def test_garbled_rows_fail(rows):
    with pytest.raises(BenchError):
        draw_step.step_changes(rows)


def test_time_change_known_both_orders():
    rows = [[0.0010, -0.0020], [0.0030, 0.0]]
    longer = [[0.0010, -0.0021], [0.0030, 0.0004]]
    assert draw_step.time_change(rows, longer) == pytest.approx(0.0004)
    assert draw_step.time_change(longer, rows) == pytest.approx(0.0004)


@pytest.mark.parametrize("rows, longer", [([], []), ([[0.0, 0.0]], [[0.0]]), ([[0.0]], [[0.0], [0.0]])])
def test_time_change_garbled(rows, longer):
    with pytest.raises(BenchError):
        draw_step.time_change(rows, longer)


def test_four_caps_coarsest_first():
    rows = {cap: [[0.0, 0.0]] for cap in draw_step.CAPS}
    rows["20p"] = [[0.0, 0.0002]]
    changes = draw_step.step_changes(rows)
    assert [cap for cap, _ in changes] == ["25p", "20p", "10p"]
    assert dict(changes)["25p"] == pytest.approx(0.0002)
    assert dict(changes)["20p"] == pytest.approx(0.0002)
    assert dict(changes)["10p"] == 0
