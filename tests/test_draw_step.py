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
