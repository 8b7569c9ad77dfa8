"""Step error of the VBulk trim from the forward bias printed at each code."""
import math
import os
import re
import sys
from pathlib import Path

CODES = 16
LINE = re.compile(r"^fbb(\d+) = (\S+)\s*$")


def read_codes(text):
    """Forward bias at codes 0 to 15 from lines 'fbbN = VALUE'; raises on a missing or garbled one."""
    values = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found:
            if line.strip().startswith("fbb"):
                raise ValueError(f"garbled line {line.strip()!r}")
            continue
        code = int(found.group(1))
        try:
            value = float(found.group(2))
        except ValueError:
            raise ValueError(f"fbb{code} is not a number: {found.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"fbb{code} is not finite")
        values[code] = value
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise ValueError(f"no forward bias at codes {missing}")
    return [values[code] for code in range(CODES)]


def step_error(fbb):
    """(lsb, worst step error in lsb, the code where that step starts); the lsb is the mean step."""
    if len(fbb) != CODES:
        raise ValueError(f"{len(fbb)} codes, {CODES} needed")
    lsb = (fbb[-1] - fbb[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError(f"forward bias falls from code 0 to code {CODES - 1}")
    errors = [abs(fbb[k + 1] - fbb[k] - lsb) / lsb for k in range(CODES - 1)]
    worst = max(range(CODES - 1), key=lambda k: errors[k])
    return lsb, errors[worst], worst


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    fbb = read_codes((run_dir / "run.log").read_text())
    lsb, error, code = step_error(fbb)
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"dnl_lsb = {error:.4f}")
    print(f"dnl_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as failure:
        print(f"vbulk_dnl: {failure}", file=sys.stderr)
        sys.exit(1)
