"""Ring sweep: frequency of one ring against temperature and forward bias, per corner."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("tt", 1.8), "ss": ("ss", 1.62), "ff": ("ff", 1.98)}
TEMPS = [-40, 0, 25, 85, 125]
FBB = [0.0, 0.1, 0.2, 0.3, 0.4]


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


def run_corner(name, out_dir):
    process, vdd = CORNERS[name]
    kitlib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    template = (ROOT / "benches/sweep/ring_sweep.sp").read_text()
    deck = (template.replace("{kitlib}", kitlib).replace("{process}", process)
            .replace("{root}", str(ROOT)).replace("{temps}", " ".join(str(t) for t in TEMPS))
            .replace("{tstop}", "700n").replace("{half}", str(vdd / 2)).replace("{vdd}", str(vdd)))
    work = out_dir / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(deck)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True, timeout=3600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {name}, see {work / 'run.log'}")
    return parse_rows(result.stdout)


def table(results):
    lines = []
    for name, rows in results.items():
        process, vdd = CORNERS[name]
        lines.append(f"{process}, {vdd} V")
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
    return "\n".join(lines)


def main():
    out_dir = ROOT / "build/ring_sweep"
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run_corner, name, out_dir) for name in CORNERS}
        results = {name: fut.result() for name, fut in futures.items()}
    text = table(results)
    (out_dir / "table.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
