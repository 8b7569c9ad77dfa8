"""Settling time of a ring's frequency after a step, from a waveform table.

settle = end of the last period that differs from the final period by more than
the tolerance, less the time of the step. The final period is the median of the
last FINAL_PERIODS periods, which must all lie inside the tolerance.
"""
import math
import os
import statistics
import sys
from pathlib import Path

FINAL_PERIODS = 10
MIN_PERIODS = 3 * FINAL_PERIODS


def read_waveform(path):
    """(times, values) from a two-column table; raises on a missing, short or garbled file."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns, got {line!r}")
        try:
            t, v = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ValueError(f"{path}:{number}: not finite in {line!r}")
        if times and t < times[-1]:
            raise ValueError(f"{path}:{number}: time goes backwards")
        times.append(t)
        values.append(v)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return times, values


def rising_crossings(times, values, level):
    """Times where the waveform rises through level, linearly interpolated."""
    crossings = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if v0 < level <= v1:
            t0, t1 = times[i - 1], times[i]
            crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return crossings


def settle_time(crossings, step_time, tolerance):
    """Seconds from step_time until every later period is within tolerance of the final one."""
    periods = [b - a for a, b in zip(crossings, crossings[1:])]
    if len(periods) < MIN_PERIODS:
        raise ValueError(f"only {len(periods)} periods, {MIN_PERIODS} needed")
    final = statistics.median(periods[-FINAL_PERIODS:])
    outside = [i for i, p in enumerate(periods) if abs(p - final) > tolerance * final]
    if not outside:
        return crossings[0] - step_time
    last = outside[-1]
    if last >= len(periods) - FINAL_PERIODS:
        raise ValueError("not settled before the end of the run")
    return crossings[last + 1] - step_time


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: settle.py TABLE STEP_TIME TOLERANCE")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values = read_waveform(run_dir / argv[0])
    crossings = rising_crossings(times, values, vdd / 2)
    settle = settle_time(crossings, float(argv[1]), float(argv[2]))
    print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"settle.py: {error}", file=sys.stderr)
        sys.exit(1)
