"""Trim null and dc null of the pump from the rows of benches/pump/null_codes.sp.

Each row is 'null_row MODE CODE CHARGE_FC UP_NA DOWN_NA': MODE 1 is the trim
configuration, 0 evaluation; CHARGE_FC is the net charge a cycle into vcp
(positive = net up), UP_NA and DOWN_NA the dc currents at that code.
"""
import math
import os
import sys
from pathlib import Path


def read_rows(path):
    """{mode: [(code, charge, up, down)]} sorted by code; raises on a garbled or short file."""
    rows = {0: [], 1: []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if fields[0] != "null_row" or len(fields) != 6:
            raise ValueError(f"{path}:{number}: not a null row: {line!r}")
        try:
            mode, code = int(fields[1]), int(fields[2])
            charge, up, down = (float(field) for field in fields[3:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if mode not in rows or not all(math.isfinite(x) for x in (charge, up, down)):
            raise ValueError(f"{path}:{number}: bad mode or value in {line!r}")
        rows[mode].append((code, charge, up, down))
    for mode, found in rows.items():
        if len(found) < 2:
            raise ValueError(f"{path}: fewer than two codes in mode {mode}")
        found.sort()
    return rows


def crossing(codes, values):
    """The code where values cross zero, by linear interpolation; raises if they never do."""
    for (x0, y0), (x1, y1) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if y0 == 0:
            return float(x0)
        if (y0 < 0) != (y1 < 0) or y1 == 0:
            return x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    raise ValueError("no zero crossing over the codes run")


def interpolate(codes, values, at):
    for (x0, y0), (x1, y1) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if x0 <= at <= x1:
            return y0 + (at - x0) * (y1 - y0) / (x1 - x0)
    raise ValueError(f"code {at} outside the codes run")


def figures(rows):
    trim = rows[1]
    codes = [row[0] for row in trim]
    dc_null = crossing(codes, [row[2] - row[3] for row in trim])
    trim_null = crossing(codes, [row[1] for row in trim])
    evaluation = rows[0]
    eval_codes = [row[0] for row in evaluation]
    eval_charge = interpolate(eval_codes, [row[1] for row in evaluation], dc_null)
    current_na = interpolate(eval_codes, [row[3] for row in evaluation], dc_null)
    return {
        "dc_null_code": dc_null,
        "trim_null_code": trim_null,
        "null_error_lsb": trim_null - dc_null,
        "eval_charge_fc": eval_charge,
        "eval_skew_ps": eval_charge / current_na * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "rows.txt"
    for name, value in figures(read_rows(path)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
