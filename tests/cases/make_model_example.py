"""Writes model_example.params, the clocked model's small example parameter file."""
from pathlib import Path

HERE = Path(__file__).resolve().parent


def records():
    yield "clk_period_s", 0, 20e-9
    yield "vdd_v", 0, 1.8
    yield "vref_v", 0, 0.9
    yield "icp_a", 0, 10e-6
    yield "cint_f", 0, 0.34e-12
    yield "reset_pulse_s", 0, 0.3e-9
    yield "start_cycles", 0, 0.5
    yield "ring_freq_hz", 0, 65e6
    yield "latch_offset_v", 0, 0.002
    # the search lands on code 9, the last code below zero
    for code in range(16):
        yield "pump_mismatch", code, 0.006 * (code - 9.4)
    # pair k is 1 where bit k of the pattern is set, 0.1 to 0.8 % either way
    pattern = 0xB3C5_0F96_6A17_E248
    for pair in range(64):
        size = 0.001 * (1 + pair % 8)
        yield "pair_dfdf", pair, size if pattern >> pair & 1 else -size


def main():
    lines = ["# written by make_model_example.py", "# trimmed code 9, response 0xb3c50f966a17e248"]
    lines += [f"{name} {index} {value:.6g}" for name, index, value in records()]
    (HERE / "model_example.params").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
