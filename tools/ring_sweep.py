"""Ring sweep: frequency of one ring against temperature and forward bias, at every process and supply."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "ring_sweep.rst"
RING = ROOT / "spice" / "ro.sp"
PROCESSES = ["tt", "ss", "ff"]
SUPPLIES = [1.62, 1.8, 1.98]
POINTS = [(process, vdd) for process in PROCESSES for vdd in SUPPLIES]
TEMPS = [-40, 0, 25, 85, 125]
FBB = [0.0, 0.1, 0.2, 0.3, 0.4]
REF_FBB = 0.2


def parse_rows(text):
    """Rows of 'row T FBB F_MHZ IDD_UA IWELL_NA'; raises on a garbled or missing row."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"garbled row: {line!r}")
        temp, fbb, f_mhz, idd_ua, iwell_na = (float(x) for x in fields[1:])
        if any(x != x for x in (f_mhz, idd_ua, iwell_na)):
            raise ValueError(f"not a number in row: {line!r}")
        rows[(round(temp), round(fbb, 2))] = (f_mhz, idd_ua, iwell_na)
    expected = {(t, f) for t in TEMPS for f in FBB}
    missing = expected - set(rows)
    if missing:
        raise ValueError(f"rows missing: {sorted(missing)}")
    return rows


def drift_pct(rows, fbb):
    """Frequency change from 25 C to each end at one forward bias, in percent."""
    ref = rows[(25, fbb)][0]
    return {t: 100.0 * (rows[(t, fbb)][0] - ref) / ref for t in TEMPS}


def lever(rows, temp):
    """Frequencies along the forward-bias grid at one temperature; each step must speed the ring."""
    freqs = [rows[(temp, fbb)][0] for fbb in FBB]
    for low, high in zip(freqs, freqs[1:]):
        if not high > low:
            raise ValueError(f"no bulk lever at {temp} C: {freqs}")
    return freqs


def frequency_at(rows, temp, fbb):
    """Frequency at any forward bias, linear between grid points and along the end steps outside them."""
    freqs = lever(rows, temp)
    i = min(max(int((fbb - FBB[0]) // (FBB[1] - FBB[0])), 0), len(FBB) - 2)
    slope = (freqs[i + 1] - freqs[i]) / (FBB[i + 1] - FBB[i])
    return freqs[i] + slope * (fbb - FBB[i])


def error_pct(rows, temp, change):
    """Frequency error against 25 C when the forward bias moves by change from REF_FBB."""
    ref = rows[(25, REF_FBB)][0]
    return 100.0 * (frequency_at(rows, temp, REF_FBB + change) - ref) / ref


def needed_change(rows, temp):
    """Forward-bias change from 25 C that brings the ring back to its 25 C frequency."""
    ref = rows[(25, REF_FBB)][0]
    freqs = lever(rows, temp)
    i = 0
    while i < len(FBB) - 2 and freqs[i + 1] < ref:
        i += 1
    slope = (freqs[i + 1] - freqs[i]) / (FBB[i + 1] - FBB[i])
    return FBB[i] + (ref - freqs[i]) / slope - REF_FBB


def best_law(results, temp, span=0.6, steps=60):
    """Forward-bias change at one temperature, the same at every point, that minimises the worst error.

    Every error rises with the change, so the sum of the highest and the lowest error rises too,
    and its zero (found by bisection) is where the fastest and the slowest point are equally far out.
    """
    def spread(change):
        errors = {point: error_pct(rows, temp, change) for point, rows in results.items()}
        fast = max(errors, key=errors.get)
        slow = min(errors, key=errors.get)
        return errors[fast] + errors[slow], errors, fast, slow

    low, high = -span, span
    if spread(low)[0] > 0 or spread(high)[0] < 0:
        raise ValueError(f"no forward-bias change within {span} V balances the points at {temp} C")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if spread(middle)[0] > 0:
            high = middle
        else:
            low = middle
    change = 0.5 * (low + high)
    _, errors, fast, slow = spread(change)
    return {"change": change, "error": max(errors[fast], -errors[slow]), "fast": fast, "slow": slow}


def point_name(point):
    process, vdd = point
    return f"{process}, {vdd} V"


def run_point(point, ring, out_dir):
    process, vdd = point
    kitlib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    template = (ROOT / "benches/sweep/ring_sweep.sp").read_text()
    deck = (template.replace("{kitlib}", kitlib).replace("{process}", process)
            .replace("{ring}", str(ring)).replace("{temps}", " ".join(str(t) for t in TEMPS))
            .replace("{tstop}", "800n").replace("{half}", str(vdd / 2)).replace("{vdd}", str(vdd)))
    work = out_dir / f"{process}_{vdd}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(deck)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True, timeout=3600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {point_name(point)}, see {work / 'run.log'}")
    return parse_rows(result.stdout)


def point_tables(results):
    lines = []
    for point, rows in results.items():
        lines.append(point_name(point))
        lines.append("")
        header = ["fbb (V)"] + [f"{t} C" for t in TEMPS] + ["drift -40 C", "drift 125 C"]
        lines.append(" | ".join(header))
        for fbb in FBB:
            freqs = [f"{rows[(t, fbb)][0]:.2f}" for t in TEMPS]
            drift = drift_pct(rows, fbb)
            lines.append(" | ".join([f"{fbb:.1f}"] + freqs + [f"{drift[-40]:+.2f}%", f"{drift[125]:+.2f}%"]))
        lines.append("")
        lines.append("well current of one ring at 125 C, out of the wells (nA): " +
                     ", ".join(f"{fbb:.1f} V {rows[(125, fbb)][2]:.1f}" for fbb in FBB))
        lines.append("")
    return lines


def summary_tables(results):
    lines = [f"forward-bias change from 25 C for zero error, from {REF_FBB:.1f} V at 25 C", ""]
    lines.append(" | ".join(["point", "drift -40 C", "drift 125 C", "lever 125 C, 0.2 to 0.4 V",
                             "change -40 C (V)", "change 125 C (V)"]))
    for point, rows in results.items():
        drift = drift_pct(rows, REF_FBB)
        gain = 100.0 * (rows[(125, 0.4)][0] - rows[(125, 0.2)][0]) / rows[(125, 0.2)][0]
        lines.append(" | ".join([point_name(point), f"{drift[-40]:+.2f}%", f"{drift[125]:+.2f}%", f"{gain:+.2f}%",
                                 f"{needed_change(rows, -40):+.3f}", f"{needed_change(rows, 125):+.3f}"]))
    lines += ["", "best forward-bias law of temperature alone, the same change at every process and supply", ""]
    lines.append(" | ".join(["temperature", "change (V)", "worst error", "fastest point", "slowest point"]))
    worst = None
    for temp in TEMPS:
        if temp == 25:
            continue
        law = best_law(results, temp)
        lines.append(" | ".join([f"{temp} C", f"{law['change']:+.3f}", f"{law['error']:.2f}%",
                                 point_name(law["fast"]), point_name(law["slow"])]))
        if worst is None or law["error"] > worst[1]:
            worst = (temp, law["error"])
    lines += ["", f"best error of a law of temperature alone: {worst[1]:.2f}% (at {worst[0]} C)", ""]
    return lines


def table(results):
    return "\n".join(point_tables(results) + summary_tables(results))


def document(text):
    """The committed record: the tables of one sweep, in a literal block."""
    body = "\n".join("   " + line if line else "" for line in text.splitlines())
    return (".. generated by tools/ring_sweep.py (make ring_sweep); edit the script, not this file\n\n"
            "Ring sweep\n==========\n\n"
            "One ring in its pair context (both rings running, each output loaded by a\n"
            "transmission-gate mux input and 20 fF) with the wells forced to VDD - fbb, from\n"
            "``make ring_sweep`` on the schematic, at every process and supply. Frequencies\n"
            "are in MHz, each from eight periods after the second rising edge, at a 20 ps\n"
            "step. Drift is against 25 C at the same forward bias, process and supply.\n\n"
            f"The last two tables start from {REF_FBB:.1f} V of forward bias at 25 C. The change\n"
            "for zero error is read from the sweep, linear between its forward-bias steps\n"
            "and along the end step beyond 0 or 0.4 V. The best law of temperature alone\n"
            "gives one change at each temperature to all nine points, chosen so that the\n"
            "fastest and the slowest point are equally far from their 25 C frequency.\n\n"
            "::\n\n" + body + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", type=Path, default=RING, help="ring netlist with subcircuit ro")
    parser.add_argument("--out", type=Path, default=ROOT / "build/ring_sweep", help="run folder")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    ring = args.ring.resolve()
    out_dir = args.out.resolve()

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {point: pool.submit(run_point, point, ring, out_dir) for point in POINTS}
        results = {point: fut.result() for point, fut in futures.items()}

    text = table(results)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "table.txt").write_text(text + "\n")
    if ring == RING.resolve():
        DOC.write_text(document(text))
    print(text)


if __name__ == "__main__":
    sys.exit(main())
