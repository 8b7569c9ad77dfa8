"""Statistics of the ring-pair Monte Carlo and the pair-by-pair check of the model's sensitivities."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from puf_model import DRAW_GRID, loop_devices, threshold_name  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ENROL_VDD = 1.8
# the pair's three points and the figures that pair_mc prints for them
POINTS = (("enrol", 25, 1.8, "pair_pct"), ("hot", 125, 1.98, "hot_pct"), ("cold", -40, 1.62, "cold_pct"))
EXTREMES = ("hot", "cold")
RINGS = ("a", "b")

# normal quantile of a two-sided 95% interval
Z95 = 1.959964

# threshold mismatch of the continuous models that the corner headers include
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous, models_global.spice and models_fet.spice):
# the nfet's offset is scaled by its delvto's size factors, the pfet's mismatch term is not
KIT_SLOPE_V = {"n": 3.356e-3, "p": 5.856e-3}

FIGURE = re.compile(r"^(?:draw: )?(\w+) = (\S+)\s*$")
# conditions that signoff sim adds to a run folder's name after the corner's
CHANGES = r"(?:_[a-z]+_[-\d.]+)*"


class StatsError(Exception):
    pass


def kit_sigma_v(kind, width, length, mismatch_factor=1.0):
    """One device's threshold sigma (volts) of sky130_fd_pr__nfet_01v8 ('n') or __pfet_01v8 ('p')."""
    if width <= 0 or length <= 0:
        raise StatsError(f"device size {width}/{length} not positive")
    area = width * length
    sigma = KIT_SLOPE_V[kind] * mismatch_factor / math.sqrt(area)
    if kind == "n":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
    return sigma


def ring_sizes(netlist_text):
    """(width, length) of the loop pmos and nmos of ro and ro_inv; raises unless each type has one size."""
    loop = {("ro", "xnp2"): "p", ("ro", "xnn1"): "n", ("ro_inv", "xp"): "p", ("ro_inv", "xn"): "n"}
    sizes = {"p": set(), "n": set()}
    cell = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif (cell, words[0]) in loop:
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if not width or not length:
                raise StatsError(f"no w or l on {cell}.{words[0]}")
            sizes[loop[(cell, words[0])]].add((float(width[1]), float(length[1])))
    for kind, found in sizes.items():
        if len(found) != 1:
            raise StatsError(f"loop {kind}mos sizes in the ring: {sorted(found) or 'none'}")
    return {kind: found.pop() for kind, found in sizes.items()}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StatsError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StatsError(f"{what}: '{text}' is not finite")
    return value


def read_log(text):
    """Every 'name = value' and 'draw: name = value' line of a run log, as the printed words."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values.setdefault(match[1], []).append(match[2])
    return values


def need(values, names, where):
    """The numbers printed under names; a name printed twice must read the same."""
    missing = [name for name in names if name not in values]
    if missing:
        raise StatsError(f"{where}: no {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    found = []
    for name in names:
        printed = {number(word, f"{where}, {name}") for word in values[name]}
        if len(printed) != 1:
            raise StatsError(f"{where}: {name} printed as {sorted(printed)}")
        found.append(printed.pop())
    return found


def pair_sample(values, where):
    """(df/f at each point as a fraction, pmos sum, nmos sum, vbulk code) of one pair_mc sample."""
    enrol_vdd, code = need(values, ["enrol_vdd", "trim_code"], where)
    if abs(enrol_vdd - ENROL_VDD) > 1e-6:
        raise StatsError(f"{where}: enrolment at {enrol_vdd} V, not {ENROL_VDD} V (run with --at vdd=1.8)")
    dfdf = [value / 100 for value in need(values, [figure for _, _, _, figure in POINTS], where)]
    sums = {"p": 0.0, "n": 0.0}
    offsets = {"p": [], "n": []}
    for ring, sign in (("a", -1.0), ("b", 1.0)):
        for kind, device in loop_devices():
            value = need(values, [threshold_name(ring, kind, device)], where)[0]
            sums[kind] += sign * value
            offsets[kind].append(value)
    return {"dfdf": dfdf, "sum_p": sums["p"], "sum_n": sums["n"], "code": int(code), "offsets": offsets}


def read_pairs(run_folder, corner):
    """Every sample of pair_mc at the corner from a signoff sim run folder."""
    bench = Path(run_folder) / "spec" / "pair_mc"
    if not bench.is_dir():
        raise StatsError(f"no pair_mc runs in {run_folder}")
    samples = []
    for folder in sorted(bench.iterdir()):
        if not folder.is_dir() or not re.fullmatch(rf"{re.escape(corner)}{CHANGES}_sample_\d+", folder.name):
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise StatsError(f"{folder}: no run.log")
        samples.append(pair_sample(read_log(log.read_text(errors="replace")), str(log)))
    if len(samples) < 4:
        raise StatsError(f"{len(samples)} pair_mc samples at {corner} in {run_folder}, need 4 or more")
    return samples


def parse_sensitivity(text, where="sensitivity.txt"):
    """vbulk code, device sigmas and the nine points' (sens_p, sens_n) of a puf_model run."""
    code, sigma, points = None, {}, {}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        here = f"{where}:{count}"
        if words[0] == "vbulk_code" and len(words) == 2 and code is None:
            try:
                code = int(words[1])
            except ValueError:
                raise StatsError(f"{here}: vbulk code '{words[1]}' is not an integer") from None
        elif words[0] == "device_sigma_v" and len(words) == 3 and words[1] in ("p", "n") and words[1] not in sigma:
            sigma[words[1]] = number(words[2], here)
            if sigma[words[1]] <= 0:
                raise StatsError(f"{here}: device sigma not positive")
        elif words[0] == "point" and len(words) == 5:
            temp, vdd, sens_p, sens_n = (number(word, here) for word in words[1:])
            if (temp, vdd) in points:
                raise StatsError(f"{here}: point {temp:g} C, {vdd:g} V given twice")
            points[(temp, vdd)] = (sens_p, sens_n)
        else:
            raise StatsError(f"{here}: cannot read '{line.strip()}'")
    if code is None or len(sigma) != 2:
        raise StatsError(f"{where}: needs vbulk_code and device_sigma_v of p and n")
    missing = [point for point in DRAW_GRID if not any(_same_point(point, key) for key in points)]
    if missing or len(points) != len(DRAW_GRID):
        raise StatsError(f"{where}: points missing {missing}, {len(points)} given for {len(DRAW_GRID)}")
    return {"code": code, "sigma": sigma, "points": points}


def _same_point(point, key):
    return abs(point[0] - key[0]) < 1e-6 and abs(point[1] - key[1]) < 1e-6


def sensitivities_at(model, temp, vdd):
    for key, value in model["points"].items():
        if _same_point((temp, vdd), key):
            return value
    raise StatsError(f"the model has no point at {temp} C, {vdd} V")


def read_model(run_folder, corner):
    bench = Path(run_folder) / "spec" / "puf_model"
    found = [folder / "sensitivity.txt" for folder in sorted(bench.glob(f"{corner}*"))
             if folder.is_dir() and re.fullmatch(rf"{re.escape(corner)}{CHANGES}", folder.name)]
    if len(found) != 1:
        raise StatsError(f"{len(found)} puf_model runs at {corner} in {run_folder}, need one")
    if not found[0].is_file():
        raise StatsError(f"no {found[0]}")
    return parse_sensitivity(found[0].read_text(), str(found[0]))


def spread(values):
    data = numpy.asarray(values, dtype=float)
    if data.size < 2:
        raise StatsError("a spread needs two values or more")
    return float(numpy.std(data, ddof=1))


def chi2_quantile(dof, z):
    """Wilson-Hilferty approximation of the chi-square quantile at normal score z."""
    scale = 2 / (9 * dof)
    return dof * (1 - scale + z * math.sqrt(scale)) ** 3


def spread_interval(sigma, count):
    """95% interval of a normal spread from count values."""
    dof = count - 1
    return sigma * math.sqrt(dof / chi2_quantile(dof, Z95)), sigma * math.sqrt(dof / chi2_quantile(dof, -Z95))


def zero_mean_correlation(first, second):
    """Correlation of two sets of pair differences about zero, the mean that symmetry gives them."""
    x = numpy.asarray(first, dtype=float)
    y = numpy.asarray(second, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 4:
        raise StatsError(f"correlation of {x.shape} and {y.shape} values, need two equal sets of 4 or more")
    norm = math.sqrt(float(x @ x) * float(y @ y))
    if norm == 0:
        raise StatsError("correlation of a set of zeros")
    return float(x @ y) / norm


def correlation(first, second):
    x = numpy.asarray(first, dtype=float)
    y = numpy.asarray(second, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 3:
        raise StatsError(f"correlation of {x.shape} and {y.shape} values, need two equal sets of 3 or more")
    x = x - x.mean()
    y = y - y.mean()
    norm = math.sqrt(float(x @ x) * float(y @ y))
    if norm == 0:
        raise StatsError("correlation of a constant set")
    return float(x @ y) / norm


def flip_rate(rho):
    """Share of pairs whose sign differs between two points, before noise."""
    if not -1 <= rho <= 1:
        raise StatsError(f"correlation {rho} out of range")
    return math.acos(rho) / math.pi


def fisher_interval(rho, count):
    """95% interval of a correlation from count pairs (Fisher z)."""
    if count < 4 or not -1 < rho < 1:
        raise StatsError(f"no interval for a correlation of {rho} from {count} pairs")
    z = math.atanh(rho)
    half = Z95 / math.sqrt(count - 3)
    return math.tanh(z - half), math.tanh(z + half)


def flip_interval(rho, count):
    low, high = fisher_interval(rho, count)
    return flip_rate(high), flip_rate(low)


def sign_flips(first, second):
    return sum(1 for x, y in zip(first, second) if x * y < 0)


def predict(sum_p, sum_n, sens_p, sens_n):
    """A pair's df/f from its threshold sums (ring b less ring a) and the point's sensitivities."""
    return sens_p * sum_p + sens_n * sum_n


def residual_check(predicted, measured):
    """(rms of measured less predicted, correlation of the two)."""
    p = numpy.asarray(predicted, dtype=float)
    m = numpy.asarray(measured, dtype=float)
    if p.shape != m.shape or p.size < 3:
        raise StatsError(f"{p.size} predictions for {m.size} measurements")
    return float(numpy.sqrt(numpy.mean((m - p) ** 2))), correlation(p, m)


def worst(named):
    """(name, value) of the largest value."""
    if not named:
        raise StatsError("nothing to pick a worst from")
    return max(named, key=lambda item: item[1])


def point_label(temp, vdd):
    return f"{temp} C, {vdd} V"


def corner_report(corner, samples, model, sizes):
    lines = [f"{corner}: {len(samples)} pairs, vbulk code "
             + "/".join(str(code) for code in sorted({s['code'] for s in samples}))
             + f" (model's {model['code']})"]
    count = len(samples)
    dfdf = {name: [s["dfdf"][k] for s in samples] for k, (name, _, _, _) in enumerate(POINTS)}
    labels = {name: point_label(temp, vdd) for name, temp, vdd, _ in POINTS}

    # spread at each point
    lines.append("  pair spread (sigma of df/f, 95% interval)")
    for name, _, _, _ in POINTS:
        sigma = spread(dfdf[name])
        low, high = spread_interval(sigma, count)
        lines.append(f"    {labels[name]:<14} {100 * sigma:.4f}%   {100 * low:.4f} to {100 * high:.4f}%")

    # enrolment against each extreme
    lines.append("  enrolment against each extreme (correlation, flip rate before noise, 95% interval, sign flips)")
    flips = []
    for name in EXTREMES:
        rho = zero_mean_correlation(dfdf["enrol"], dfdf[name])
        rate = flip_rate(rho)
        low, high = flip_interval(rho, count)
        flipped = sign_flips(dfdf["enrol"], dfdf[name])
        flips.append((labels[name], rate))
        lines.append(f"    {labels[name]:<14} rho {rho:.5f}   {100 * rate:.2f}%   {100 * low:.2f} to {100 * high:.2f}%"
                     f"   {flipped} of {count}")
    where, rate = worst(flips)
    lines.append(f"    worst          {100 * rate:.2f}% at {where}")

    # each pair predicted from its own thresholds
    lines.append("  pair by pair against the model's sensitivities (rms residual of df/f, correlation)")
    predicted_all, measured_all = [], []
    for k, (name, temp, vdd, _) in enumerate(POINTS):
        sens_p, sens_n = sensitivities_at(model, temp, vdd)
        predicted = [predict(s["sum_p"], s["sum_n"], sens_p, sens_n) for s in samples]
        rms, rho = residual_check(predicted, dfdf[name])
        predicted_all += predicted
        measured_all += dfdf[name]
        lines.append(f"    {labels[name]:<14} {100 * rms:.4f}%   {rho:.4f}   "
                     f"(sensitivity p {sens_p:.4g}/V, n {sens_n:.4g}/V)")
    rms, rho = residual_check(predicted_all, measured_all)
    lines.append(f"    {'all points':<14} {100 * rms:.4f}%   {rho:.4f}")

    # threshold spread of one device
    lines.append("  threshold sigma of one loop device (drawn here, the model's draws, the kit's formula)")
    for kind, label in (("p", "pmos"), ("n", "nmos")):
        drawn = spread([x for s in samples for x in s["offsets"][kind]])
        width, length = sizes[kind]
        lines.append(f"    {label} {width:g}/{length:g}   {1e3 * drawn:.3f} mV   {1e3 * model['sigma'][kind]:.3f} mV"
                     f"   {1e3 * kit_sigma_v(kind, width, length):.3f} mV")
    return lines, (corner, rate)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", help="run folder of signoff sim ... pair_mc")
    parser.add_argument("model", help="run folder of signoff sim ... puf_model")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    try:
        sizes = ring_sizes((ROOT / "spice" / "ro.sp").read_text())
        worst_rates = []
        for corner in args.corners.split(","):
            lines, rate = corner_report(corner, read_pairs(args.pairs, corner), read_model(args.model, corner), sizes)
            print("\n".join(lines))
            worst_rates.append(rate)
        where, rate = worst(worst_rates)
        print(f"worst flip rate before noise: {100 * rate:.2f}% at {where}")
    except (StatsError, OSError) as failure:
        print(f"pair_stats failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
