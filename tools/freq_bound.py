"""Best reachable frequency error against 25 C, from the committed ring sweep record, for four kinds of bias law."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ring_sweep  # noqa: E402
from ring_sweep import FBB, POINTS, PROCESSES, REF_FBB, TEMPS, point_name  # noqa: E402

# VBulk is held between VDD - 0.4 V and VDD
FBB_MIN = 0.0
FBB_MAX = 0.4

HOT_AND_COLD = [t for t in TEMPS if t != 25]
HEADER = ["fbb (V)"] + [f"{t} C" for t in TEMPS] + ["drift -40 C", "drift 125 C"]
STEPS = 40


def read_record(text):
    """{point: {(temp, fbb): (f_mhz,)}} from the ring sweep record; raises on a garbled or missing table."""
    lines = [line.strip() for line in text.splitlines()]
    results = {}
    for point in POINTS:
        starts = [i for i, line in enumerate(lines) if line == point_name(point)]
        if len(starts) != 1:
            raise ValueError(f"{point_name(point)}: {len(starts)} tables in the record, expected one")
        i = starts[0] + 1
        while i < len(lines) and not lines[i]:
            i += 1
        if i >= len(lines) or [cell.strip() for cell in lines[i].split("|")] != HEADER:
            raise ValueError(f"{point_name(point)}: table header missing or changed")
        rows = {}
        for k, fbb in enumerate(FBB):
            line = lines[i + 1 + k] if i + 1 + k < len(lines) else ""
            cells = [cell.strip() for cell in line.split("|")]
            if len(cells) != len(HEADER):
                raise ValueError(f"{point_name(point)}: garbled row {line!r}")
            try:
                values = [float(cell) for cell in cells[:len(TEMPS) + 1]]
            except ValueError:
                raise ValueError(f"{point_name(point)}: not a number in row {line!r}") from None
            if not math.isclose(values[0], fbb, abs_tol=1e-9):
                raise ValueError(f"{point_name(point)}: row for {values[0]} V where {fbb} V was expected")
            for temp, freq in zip(TEMPS, values[1:]):
                if not (math.isfinite(freq) and freq > 0):
                    raise ValueError(f"{point_name(point)}: frequency {freq} at {temp} C, {fbb} V")
                rows[(temp, round(fbb, 2))] = (freq,)
        results[point] = rows
    return results


def clamp(fbb):
    return min(max(fbb, FBB_MIN), FBB_MAX)


def error_pct(rows, temp, fbb, ref_fbb=REF_FBB):
    """Error against 25 C at ref_fbb, with the wells held inside their window."""
    ref = ring_sweep.frequency_at(rows, 25, ref_fbb)
    return 100.0 * (ring_sweep.frequency_at(rows, temp, clamp(fbb)) - ref) / ref


def minimax(errors, low, high, steps=STEPS):
    """(x, worst |error|) over [low, high] for errors that each move one way with x.

    The worst error is bisected on its level. At each level every error allows one interval
    of x, whose ends are found by bisection too, and the level is reachable where they meet.
    """
    def rising(error):
        return error if error(high) >= error(low) else (lambda x: -error(x))

    def first_above(error, target):
        if error(low) >= target:
            return low
        lo, hi = low, high
        for _ in range(steps):
            mid = 0.5 * (lo + hi)
            if error(mid) >= target:
                hi = mid
            else:
                lo = mid
        return hi

    def last_below(error, target):
        if error(high) <= target:
            return high
        lo, hi = low, high
        for _ in range(steps):
            mid = 0.5 * (lo + hi)
            if error(mid) <= target:
                lo = mid
            else:
                hi = mid
        return lo

    increasing = [rising(error) for error in errors]

    def meet(level):
        start, stop = low, high
        for error in increasing:
            if error(high) < -level or error(low) > level:
                return None
            start = max(start, first_above(error, -level))
            stop = min(stop, last_below(error, level))
        return 0.5 * (start + stop) if start <= stop else None

    floor, ceiling = 0.0, max(max(abs(error(low)), abs(error(high))) for error in errors)
    if meet(ceiling) is None:
        raise ValueError("no law within the search range")
    for _ in range(steps):
        level = 0.5 * (floor + ceiling)
        if meet(level) is None:
            floor = level
        else:
            ceiling = level
    x = meet(ceiling)
    return x, max(abs(error(x)) for error in errors)


def curved_law(results, span=0.6):
    """One change of forward bias at each temperature for all the given points."""
    laws = {}
    for temp in HOT_AND_COLD:
        errors = [lambda change, rows=rows, temp=temp: error_pct(rows, temp, REF_FBB + change)
                  for rows in results.values()]
        laws[temp] = minimax(errors, -span, span)
    return laws


def straight_law(results, span_mv_per_k=10.0):
    """One slope of forward bias against temperature for all the given points, in mV/K."""
    errors = [lambda slope, rows=rows, temp=temp: error_pct(rows, temp, REF_FBB + slope * 1e-3 * (temp - 25))
              for rows in results.values() for temp in HOT_AND_COLD]
    return minimax(errors, -span_mv_per_k, span_mv_per_k)


def free_law(rows, ref_fbb=REF_FBB):
    """Worst error of one point when its forward bias may take any value in the window at every temperature."""
    ref = ring_sweep.frequency_at(rows, 25, ref_fbb)
    worst = 0.0
    for temp in HOT_AND_COLD:
        slowest = ring_sweep.frequency_at(rows, temp, FBB_MIN)
        fastest = ring_sweep.frequency_at(rows, temp, FBB_MAX)
        worst = max(worst, 100.0 * (slowest / ref - 1), 100.0 * (1 - fastest / ref))
    return worst


def free_law_any_start(rows):
    """The same with the 25 C forward bias chosen too, anywhere in the window; returns (bias, error)."""
    errors = []
    for temp in HOT_AND_COLD:
        slowest = ring_sweep.frequency_at(rows, temp, FBB_MIN)
        fastest = ring_sweep.frequency_at(rows, temp, FBB_MAX)
        errors.append(lambda fbb, f=slowest: max(0.0, 100.0 * (f / ring_sweep.frequency_at(rows, 25, fbb) - 1)))
        errors.append(lambda fbb, f=fastest: max(0.0, 100.0 * (1 - f / ring_sweep.frequency_at(rows, 25, fbb))))
    return minimax(errors, FBB_MIN, FBB_MAX)


def bounds(results):
    """The four bounds, each as (worst error in %, where it falls)."""
    found = {}

    laws = curved_law(results)
    temp = max(laws, key=lambda t: laws[t][1])
    found["one law of temperature for every process and supply"] = (laws[temp][1], f"{temp} C")

    worst = None
    for process in PROCESSES:
        subset = {point: rows for point, rows in results.items() if point[0] == process}
        laws = curved_law(subset)
        temp = max(laws, key=lambda t: laws[t][1])
        if worst is None or laws[temp][1] > worst[0]:
            worst = (laws[temp][1], f"{process}, {temp} C")
    found["one curved law of temperature per process"] = worst

    worst = None
    for process in PROCESSES:
        subset = {point: rows for point, rows in results.items() if point[0] == process}
        slope, error = straight_law(subset)
        if worst is None or error > worst[0]:
            worst = (error, f"{process}, {slope:+.3f} mV/K")
    found["one straight law of temperature per process"] = worst

    worst = None
    for point, rows in results.items():
        error = free_law(rows)
        if worst is None or error > worst[0]:
            worst = (error, point_name(point))
    found["a free law of temperature and supply per process"] = worst

    worst = None
    for point, rows in results.items():
        ref_fbb, error = free_law_any_start(rows)
        if worst is None or error > worst[0]:
            worst = (error, f"{point_name(point)}, {ref_fbb:.3f} V at 25 C")
    found["a free law, 25 C forward bias free per point"] = worst
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", type=Path, default=ring_sweep.DOC, help="ring sweep record")
    args = parser.parse_args(argv)
    try:
        results = read_record(args.record.read_text())
        found = bounds(results)
    except (OSError, ValueError) as error:
        print(f"freq_bound.py: {error}", file=sys.stderr)
        return 1
    for name, (error, where) in found.items():
        print(f"{name}: {error:.2f}% ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
