"""Datasheet plots from a signoff run: drift and forward bias against temperature, and the
model's bit error rate."""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")
POINT = re.compile(r"^point \d+: temp = (\S+), vdd = (\S+), ber = (\S+), ber_screened = (\S+)$")
CORNERS = ("tt", "ss_cold", "ff_hot")


def read_points(path, row):
    """{(corner, vdd): [(temp, value), ...]} of one row; raises on a garbled or absent row."""
    points = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            match = WHERE.match(record["where"])
            if not match:
                raise ValueError(f"unparsed place {record['where']!r}")
            corner, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
            value = float(record["value"])
            points.setdefault((corner, vdd), []).append((temp, value))
    if not points:
        raise ValueError(f"no values of {row} in {path}")
    for series in points.values():
        series.sort()
    return points


def read_ber(path, corner):
    """{(corner, vdd): [(temp, ber), ...]} from the puf_model bench's model log; raises on a
    garbled point line or a log without points."""
    points = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"unparsed point line {line!r} in {path}")
        temp, vdd, ber = (float(match.group(k)) for k in (1, 2, 3))
        points.setdefault((corner, vdd), []).append((temp, ber))
    if not points:
        raise ValueError(f"no point lines in {path}")
    for series in points.values():
        series.sort()
    return points


def plot(points, ylabel, title, limit_lines, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for (corner, vdd), series in sorted(points.items()):
        axes.plot([t for t, _ in series], [v for _, v in series], marker="o", label=f"{corner} {vdd} V")
    for value in limit_lines:
        axes.axhline(value, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    values = Path(argv[0]) if argv else ROOT / "build/signoff/cunora/spec/values.csv"
    model_runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/cunora/spec/puf_model"
    out_dir = ROOT / "doc" / "img"
    out_dir.mkdir(parents=True, exist_ok=True)
    plot(read_points(values, "osc_freq_error"), "|f - f(25 C)| / f(25 C) (%)",
         "ring drift after the production trim (schematic, osc_tc)", [6], out_dir / "osc_freq_error.png")
    plot(read_points(values, "vbulk_window"), "fbb = VDD - VBulk (V)",
         "well forward bias at the trimmed code (schematic, osc_tc)", [0, 0.4], out_dir / "vbulk_window.png")
    ber = {}
    for corner in CORNERS:
        ber.update(read_ber(model_runs / corner / "model.log", corner))
    plot(ber, "bit error rate against enrolment (%)",
         "expected bit error rate, 1,024 instances (model, puf_model)", [5], out_dir / "ber.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
