import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import vbulk_dnl  # noqa: E402


def log(values):
    return "\n".join(["Circuit: vbulk codes", "No. of Data Rows : 1"]
                     + [f"fbb{code} = {value:.6g}" for code, value in enumerate(values)])


def test_binary_trim_has_no_error():
    fbb = [0.1 + 0.01 * code for code in range(16)]
    lsb, error, _ = vbulk_dnl.step_error(vbulk_dnl.read_codes(log(fbb)))
    assert lsb == pytest.approx(0.01)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_mid_scale_step_known():
    # a 16.9 mv step from code 7 to 8 on a 10 mv grid: lsb 10.46 mv, error 0.616 lsb
    fbb = [0.1 + 0.01 * code + (0.0069 if code >= 8 else 0.0) for code in range(16)]
    lsb, error, code = vbulk_dnl.step_error(fbb)
    assert lsb == pytest.approx(0.01046)
    assert error == pytest.approx(0.0169 / 0.01046 - 1, rel=1e-6)
    assert code == 7


@pytest.mark.parametrize("first, last, worst", [(0.004, 0.002, 0), (0.002, 0.004, 14)])
def test_worst_step_both_orders(first, last, worst):
    steps = [0.01] * 15
    steps[0] += first
    steps[14] += last
    fbb = [0.1]
    for step in steps:
        fbb.append(fbb[-1] + step)
    _, _, code = vbulk_dnl.step_error(fbb)
    assert code == worst


def test_falling_trim_fails():
    with pytest.raises(ValueError):
        vbulk_dnl.step_error([0.3 - 0.01 * code for code in range(16)])


def test_missing_code_fails():
    text = log([0.1 + 0.01 * code for code in range(16)]).replace("fbb9 =", "fbx9 =")
    with pytest.raises(ValueError):
        vbulk_dnl.read_codes(text)


def test_garbled_value_fails():
    text = log([0.1 + 0.01 * code for code in range(16)]).replace("fbb3 = 0.13", "fbb3 = 0.1x3")
    with pytest.raises(ValueError):
        vbulk_dnl.read_codes(text)
