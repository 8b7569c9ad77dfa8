import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_bench

PATTERN = 0xB3C5_0F96_6A17_E248


def records(trim_zero=9.4, pattern=PATTERN, drop=None):
    lines = ["# test parameters", "clk_period_s 0 2e-08", "vdd_v 0 1.8", "vref_v 0 0.9",
             "icp_a 0 1e-05", "cint_f 0 3.4e-13", "reset_pulse_s 0 3e-10",
             "start_cycles 0 0.5", "ring_freq_hz 0 6.5e+07",
             "latch_offset_v 0 0.002"]
    lines += [f"pump_mismatch {code} {0.006 * (code - trim_zero):.6g}" for code in range(16)]
    for pair in range(64):
        size = 0.001 * (1 + pair % 8)
        lines.append(f"pair_dfdf {pair} {size if pattern >> pair & 1 else -size:.6g}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def test_known_code_and_response():
    assert logic_bench.predict(logic_bench.read_params(records())) == (9, PATTERN)


def test_code_follows_the_pump():
    code, _ = logic_bench.predict(logic_bench.read_params(records(trim_zero=3.4)))
    assert code == 3


def test_response_bit_order_and_sign():
    pattern = 0x0000_0000_0000_0001
    _, response = logic_bench.predict(logic_bench.read_params(records(pattern=pattern)))
    assert response == pattern
    _, inverse = logic_bench.predict(logic_bench.read_params(records(pattern=~pattern & (2**64 - 1))))
    assert inverse == ~pattern & (2**64 - 1)


def test_missing_pair_fails():
    with pytest.raises(ValueError):
        logic_bench.read_params(records(drop="pair_dfdf 17 "))


def test_missing_scalar_fails():
    with pytest.raises(ValueError):
        logic_bench.read_params(records(drop="icp_a"))


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        logic_bench.read_params(records() + "pump_mismatch 3\n")


def test_repeated_record_fails():
    with pytest.raises(ValueError):
        logic_bench.read_params(records() + "vdd_v 0 1.8\n")


def test_figures_known_answer():
    output = "FAIL x\nfailures = 3\nreset_unknowns = 0\n$finish called\n"
    assert logic_bench.parse_figures(output) == {"failures": 3, "reset_unknowns": 0}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        logic_bench.parse_figures("failures = 0\n")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        logic_bench.parse_figures("failures = zero\nreset_unknowns = 0\n")


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        logic_bench.parse_figures("failures = 0\nfailures = 0\nreset_unknowns = 0\n")
