#!/usr/bin/env python3

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import puf_model  # noqa: E402
from puf_model import BenchError, need  # noqa: E402

SEED = 101
CAPS = ("25p", "20p", "10p", "5p")
# the draw deck at its cap again with twice the simulated time a point
LONGER = 2
DECKS_AT_ONCE = 6


def cap_seconds(cap):
    if not cap.endswith("p"):
        raise BenchError(f"step cap {cap!r} is not in ps")
    return float(cap[:-1]) * 1e-12


def step_changes(rows_by_cap):
    """Largest |df/f| change (as a fraction) of each cap against the next finer one.

    rows_by_cap maps a cap to its draws' df/f rows, every cap with the same shape. Returns
    (cap, change) for every cap but the finest, coarsest first.
    """
    if len(rows_by_cap) < 2:
        raise BenchError("need at least two caps")
    caps = sorted(rows_by_cap, key=cap_seconds, reverse=True)
    shape = [len(row) for row in rows_by_cap[caps[0]]]
    for cap in caps:
        rows = rows_by_cap[cap]
        if not rows or [len(row) for row in rows] != shape:
            raise BenchError(f"cap {cap}: rows do not match the other caps")
    changes = []
    for coarse, fine in zip(caps, caps[1:]):
        worst = max(abs(a - b) for row_a, row_b in zip(rows_by_cap[coarse], rows_by_cap[fine])
                    for a, b in zip(row_a, row_b))
        changes.append((coarse, worst))
    return changes


def time_change(rows, longer):
    """Largest |df/f| change (as a fraction) of the draw deck's rows against the same deck run longer."""
    if not rows or [len(row) for row in rows] != [len(row) for row in longer]:
        raise BenchError("the longer run's rows do not match")
    return max(abs(a - b) for row_a, row_b in zip(rows, longer) for a, b in zip(row_a, row_b))


def run(env):
    work = Path(env["SIGNOFF_DIR"])
    header_path = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    puf_model.check_netlist(netlist)
    header_text = Path(header_path).read_text()

    # trim code and periods at the draw grid
    points = [puf_model.ENROL] + [p for p in puf_model.DRAW_GRID if p != puf_model.ENROL]
    ring = puf_model.run_deck(work, "ring", puf_model.ring_deck(header_path, netlist, points), "ring")
    code = int(need(ring, ["trim_code"])[0])
    periods = need(ring, [f"period{k}" for k in range(len(points))])
    period_at = dict(zip(points, periods))

    header = work / f"header_{SEED}.sp"
    header.write_text(puf_model.mismatch_header(header_text, SEED))

    def values(job):
        cap, longer, part = job
        deck = puf_model.draw_deck(header, netlist, code, step_cap=cap, points=part, longer=longer)
        name = f"draw_{cap}" + ("_long" if longer > 1 else "") + ("" if part is None else f"_{part[0]}")
        return puf_model.run_deck(work, name, deck, "draw")

    # every cap, and the longer run, side by side; the finest cap and the longer run in halves
    halves = [tuple(range(5)), tuple(range(5, len(puf_model.DRAW_GRID)))]
    jobs = {("long", k): (puf_model.DRAW_STEP_CAP, LONGER, half) for k, half in enumerate(halves)}
    jobs.update({(CAPS[-1], k): (CAPS[-1], 1, half) for k, half in enumerate(halves)})
    jobs.update({(cap, 0): (cap, 1, None) for cap in reversed(CAPS[:-1])})
    with ThreadPoolExecutor(DECKS_AT_ONCE) as pool:
        found = dict(zip(jobs, pool.map(values, jobs.values())))

    def rows(run):
        merged = puf_model.with_periods(puf_model.merge_draws([found[key] for key in found if key[0] == run]),
                                        period_at)
        return [dfdf for dfdf, _, _ in puf_model.draw_rows(merged, puf_model.PAIRS_PER_DECK)]

    rows_by_cap = {cap: rows(cap) for cap in CAPS}
    longer = rows("long")
    for cap in CAPS:
        for pair, row in enumerate(rows_by_cap[cap]):
            puf_model.log(f"cap {cap} pair {pair}: df/f % " + " ".join(f"{100 * x:+.4f}" for x in row))
    for pair, row in enumerate(longer):
        puf_model.log(f"cap {puf_model.DRAW_STEP_CAP}, {LONGER} times the time, pair {pair}: df/f % "
                      + " ".join(f"{100 * x:+.4f}" for x in row))

    for cap, change in step_changes(rows_by_cap):
        print(f"change_{cap}_pct = {100 * change:.5f}")
    print(f"change_time_pct = {100 * time_change(rows_by_cap[puf_model.DRAW_STEP_CAP], longer):.5f}")
    print(f"draw_cap_ps = {cap_seconds(puf_model.DRAW_STEP_CAP) * 1e12:g}")


def main():
    try:
        run(puf_model.environment())
    except (BenchError, ValueError, OSError) as failure:
        print(f"draw_step bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
