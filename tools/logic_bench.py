"""Runs the controller's testbench around the clocked model in Icarus, and prints its figures.

    python3 tools/logic_bench.py [--params FILE] [--rtl FILE] [--model-dir DIR]

The expected trim code and response come from the parameter file by the
model's own equations, and the testbench compares what ctrl sends with them.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N_TRIM = 16
N_EVAL = 64
CODES = 16
PAIRS = 64
SCALARS = ("clk_period_s", "vdd_v", "vref_v", "icp_a", "cint_f", "reset_pulse_s",
           "start_cycles", "ring_freq_hz", "latch_offset_v")
FIGURE = re.compile(r"^(failures|reset_unknowns) = (\d+)\s*$")


def read_params(text):
    """Records 'name index value' into scalars and the two tables the prediction needs."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"line {number}: expected 'name index value': {line!r}")
        name, index, value = fields[0], int(fields[1]), float(fields[2])
        if not math.isfinite(value):
            raise ValueError(f"line {number}: value not finite")
        if (name, index) in values:
            raise ValueError(f"line {number}: {name} {index} given twice")
        values[name, index] = value
    params = {}
    for name in SCALARS:
        if (name, 0) not in values:
            raise ValueError(f"{name} missing")
        params[name] = values[name, 0]
    for name, count in (("pump_mismatch", CODES), ("pair_dfdf", PAIRS)):
        missing = [i for i in range(count) if (name, i) not in values]
        if missing:
            raise ValueError(f"{name} {missing[0]} missing")
        params[name] = [values[name, i] for i in range(count)]
    return params


def clamp(vcp, params):
    return min(max(vcp, 0.0), params["vdd_v"])


def trim_decision(params, code):
    """The latch's answer after one trim window at code, both sources on throughout."""
    step = params["pump_mismatch"][code] * params["icp_a"] * params["clk_period_s"]
    vcp = params["vref_v"]
    for _ in range(N_TRIM):
        vcp = clamp(vcp + step / params["cint_f"], params)
    return vcp - params["vref_v"] > params["latch_offset_v"]


def trim_code(params):
    """The code of the binary search, MSB first: a bit is cleared when vcp rose."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if not trim_decision(params, trial):
            code = trial
    return code


def cycle_charge(params, dfdf, k, mismatch):
    frequency = params["ring_freq_hz"]
    period_a = 1.0 / (frequency * (1.0 + dfdf / 2.0))
    period_b = 1.0 / (frequency * (1.0 - dfdf / 2.0))
    lead = (params["start_cycles"] + k) * (period_b - period_a)
    lead = min(max(lead, -period_a), period_a)
    return params["icp_a"] * lead + mismatch * params["icp_a"] * params["reset_pulse_s"]


def pair_decision(params, pair, code):
    """The latch's answer after one evaluation window of pair."""
    vcp = params["vref_v"]
    cycles = 0.0
    mismatch = params["pump_mismatch"][code]
    for _ in range(N_EVAL):
        first = cycles
        cycles = cycles + params["ring_freq_hz"] * params["clk_period_s"]
        charge = 0.0
        k = math.ceil(first)
        while k < cycles:
            charge = charge + cycle_charge(params, params["pair_dfdf"][pair], k, mismatch)
            k += 1
        vcp = clamp(vcp + charge / params["cint_f"], params)
    return vcp - params["vref_v"] > params["latch_offset_v"]


def predict(params):
    """The trim code and the 64-bit response, pair k in bit k."""
    code = trim_code(params)
    response = 0
    for pair in range(PAIRS):
        if pair_decision(params, pair, code):
            response |= 1 << pair
    return code, response


def parse_figures(output):
    """failures and reset_unknowns from the testbench's log; both must be there once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("failures", "reset_unknowns"):
        if name not in found:
            raise ValueError(f"{name} not printed by the testbench")
    return found


def run(params_path, rtl, model_dir, work):
    code, response = predict(read_params(Path(params_path).read_text()))
    image = Path(work) / "logic_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", str(model_dir), "-o", str(image),
                       str(rtl), str(Path(model_dir) / "cunora_model.sv"),
                       str(ROOT / "tests/rtl/logic_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}",
                             f"+expect_code={code}", f"+expect_resp={response:016x}"],
                            cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(work) / "logic_tb.log").write_text(output)
    if result.returncode != 0:
        raise ValueError(f"vvp exit {result.returncode}:\n{output[-2000:]}")
    figures = parse_figures(output)
    return code, response, figures, output


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_example.params"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl/ctrl.sv"))
    parser.add_argument("--model-dir", default=str(ROOT / "model"))
    args = parser.parse_args(argv)

    # ngspice's libvvp is Icarus 13, and an older iverilog sits in /usr/bin here
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    if "version 13." not in (version.splitlines() or [""])[0]:
        raise ValueError("iverilog on PATH is not Icarus 13")

    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    code, response, figures, output = run(args.params, args.rtl, args.model_dir, work)
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "SEQUENCE")):
            print(line)
    print(f"expected trim code {code}, response {response:016x}")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
