import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pair_stats  # noqa: E402
from pair_stats import StatsError  # noqa: E402
from puf_model import loop_devices, threshold_name  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pair_sensitivity.txt"


def sample_log(enrol, hot, cold, shift=None, enrol_vdd="1.8", code="9", drop=None):
    """A pair_mc log whose loop thresholds are zero but for shift {(ring, kind): volts} on every device."""
    shift = shift or {}
    lines = [f"enrol_vdd = {enrol_vdd}", f"trim_code = {code}", "ta2                 =  1.774490e-07",
             f"pair_pct = {enrol}", f"hot_pct = {hot}", f"cold_pct = {cold}"]
    for ring in "ab":
        for kind, device in loop_devices():
            name = threshold_name(ring, kind, device)
            if name != drop:
                lines.append(f"draw: {name} = {0.012 + shift.get((ring, kind), 0.0)}")
    return "\n".join(lines) + "\n"


def test_kit_sigma_known():
    assert 1e3 * pair_stats.kit_sigma_v("n", 0.84, 0.3) == pytest.approx(12.4, abs=0.1)
    assert 1e3 * pair_stats.kit_sigma_v("n", 1.68, 0.6) == pytest.approx(4.3, abs=0.1)
    assert 1e3 * pair_stats.kit_sigma_v("n", 2.52, 0.9) == pytest.approx(2.6, abs=0.1)
    assert 1e3 * pair_stats.kit_sigma_v("p", 0.42, 0.8) == pytest.approx(5.856 / math.sqrt(0.336), abs=0.01)
    with pytest.raises(StatsError):
        pair_stats.kit_sigma_v("n", 0, 0.6)


def test_kit_sigma_matches_the_kit():
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    constants = (models / "models_global.spice").read_text()
    for kind, model in (("n", "nfet"), ("p", "pfet")):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}_01v8 = (\S+)", constants)
        assert found and float(found[1]) == pair_stats.KIT_SLOPE_V[kind]
    fets = (models / "models_fet.spice").read_text()
    nfet = fets[fets.index(".subckt  sky130_fd_pr__nfet_01v8  "):]
    nfet = nfet[:nfet.index(".ends")]
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in nfet
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in nfet
    pfet = fets[fets.index(".subckt  sky130_fd_pr__pfet_01v8  "):]
    pfet = pfet[:pfet.index(".ends")]
    assert ("+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
            in pfet)


def test_ring_sizes():
    sizes = pair_stats.ring_sizes((ROOT / "spice" / "ro.sp").read_text())
    assert sizes == {"p": (0.42, 0.8), "n": (1.68, 0.6)}
    text = (ROOT / "spice" / "ro.sp").read_text()
    with pytest.raises(StatsError):
        pair_stats.ring_sizes(text.replace("xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6",
                                           "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3"))
    with pytest.raises(StatsError):
        pair_stats.ring_sizes("")


def test_correlations_known():
    x, y = [1, 2, 3, 4], [1, 3, 2, 5]
    assert pair_stats.zero_mean_correlation(x, y) == pytest.approx(33 / math.sqrt(30 * 39), abs=1e-9)
    assert pair_stats.zero_mean_correlation(y, x) == pytest.approx(0.964764, abs=1e-6)
    assert pair_stats.correlation(x, y) == pytest.approx(5.5 / math.sqrt(5 * 8.75), abs=1e-9)
    assert pair_stats.zero_mean_correlation(x, [-v for v in y]) == pytest.approx(-0.964764, abs=1e-6)
    with pytest.raises(StatsError):
        pair_stats.zero_mean_correlation(x, y[:3])
    with pytest.raises(StatsError):
        pair_stats.zero_mean_correlation([0, 0, 0, 0], y)


def test_flip_rate_known():
    assert pair_stats.flip_rate(0.5) == pytest.approx(1 / 3)
    assert pair_stats.flip_rate(0.0) == pytest.approx(0.5)
    assert pair_stats.flip_rate(0.98) == pytest.approx(0.063769, abs=1e-6)
    with pytest.raises(StatsError):
        pair_stats.flip_rate(1.2)


def test_fisher_interval_known():
    # z = atanh(0.98) = 2.297560, half width 1.959964 / sqrt(27) = 0.377195
    low, high = pair_stats.fisher_interval(0.98, 30)
    assert low == pytest.approx(math.tanh(2.297560 - 0.377195), abs=1e-5)
    assert high == pytest.approx(math.tanh(2.297560 + 0.377195), abs=1e-5)
    assert low == pytest.approx(0.95794, abs=1e-4) and high == pytest.approx(0.99054, abs=1e-4)
    fewer, more = pair_stats.flip_interval(0.98, 30)
    assert fewer == pytest.approx(math.acos(high) / math.pi) and more == pytest.approx(math.acos(low) / math.pi)
    assert fewer < pair_stats.flip_rate(0.98) < more
    with pytest.raises(StatsError):
        pair_stats.fisher_interval(1.0, 30)
    with pytest.raises(StatsError):
        pair_stats.fisher_interval(0.9, 3)


def test_spread_interval_known():
    # chi-square with 29 degrees of freedom: 16.047 and 45.722 at 2.5% and 97.5%
    low, high = pair_stats.spread_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 45.722), abs=0.002)
    assert high == pytest.approx(math.sqrt(29 / 16.047), abs=0.002)
    assert pair_stats.spread([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))


def test_sign_flips():
    assert pair_stats.sign_flips([1, -1, 2, -2], [1, 1, -2, -2]) == 2
    assert pair_stats.sign_flips([1, -1], [2, -3]) == 0


def test_predict_swapped_sensitivities_differ():
    right = pair_stats.predict(0.1, -0.02, -0.055, 0.03)
    swapped = pair_stats.predict(0.1, -0.02, 0.03, -0.055)
    assert right == pytest.approx(-0.0061)
    assert swapped == pytest.approx(0.0041)


def test_residual_check_known():
    rms, rho = pair_stats.residual_check([1, 2, 3, 4], [1, 2, 3, 5])
    assert rms == pytest.approx(0.5)
    assert rho == pytest.approx(pair_stats.correlation([1, 2, 3, 4], [1, 2, 3, 5]))
    with pytest.raises(StatsError):
        pair_stats.residual_check([1, 2, 3], [1, 2, 3, 4])


def test_worst_in_both_orders():
    assert pair_stats.worst([("125 C", 0.02), ("-40 C", 0.03)]) == ("-40 C", 0.03)
    assert pair_stats.worst([("-40 C", 0.03), ("125 C", 0.02)]) == ("-40 C", 0.03)
    assert pair_stats.worst([("tt", 0.05), ("ss_cold", 0.01)]) == ("tt", 0.05)
    with pytest.raises(StatsError):
        pair_stats.worst([])


def test_pair_sample_sums_b_less_a():
    text = sample_log(0.4, 0.3, 0.5, shift={("b", "p"): 0.001, ("a", "n"): 0.002})
    sample = pair_stats.pair_sample(pair_stats.read_log(text), "log")
    assert sample["sum_p"] == pytest.approx(0.031)
    assert sample["sum_n"] == pytest.approx(-0.062)
    assert sample["dfdf"] == pytest.approx([0.004, 0.003, 0.005])
    assert sample["code"] == 9
    assert len(sample["offsets"]["p"]) == 62 and len(sample["offsets"]["n"]) == 62


@pytest.mark.parametrize("text", [
    sample_log(0.4, 0.3, 0.5, drop="vt_b_n_xi17_xn"),
    sample_log("abc", 0.3, 0.5),
    sample_log(0.4, "nan", 0.5),
    sample_log(0.4, 0.3, 0.5, enrol_vdd="1.62"),
    sample_log(0.4, 0.3, 0.5).replace("cold_pct", "cold"),
    sample_log(0.4, 0.3, 0.5) + "pair_pct = 0.41\n",
])
def test_pair_sample_garbled(text):
    with pytest.raises(StatsError):
        pair_stats.pair_sample(pair_stats.read_log(text), "log")


def test_sensitivity_case():
    model = pair_stats.parse_sensitivity(CASE.read_text())
    assert model["code"] == 9
    assert model["sigma"] == {"p": 0.0101, "n": 0.0043}
    assert pair_stats.sensitivities_at(model, 25, 1.8) == (-0.055, 0.03)
    assert pair_stats.sensitivities_at(model, -40, 1.62) == (-0.0581, 0.03035)
    assert pair_stats.sensitivities_at(model, 125, 1.98) == (-0.0512, 0.0314)


@pytest.mark.parametrize("old, new", [
    ("point 125 1.98 -0.0512 0.0314\n", ""),
    ("point 25 1.8 -0.055 0.03", "point 25 1.8 -0.055 x0.03"),
    ("point 25 1.8 -0.055 0.03", "point 25 1.8 -0.055"),
    ("point 25 1.8 -0.055 0.03", "point 25 1.62 -0.055 0.03"),
    ("vbulk_code 9", "vbulk_code 9.5"),
    ("vbulk_code 9\n", ""),
    ("device_sigma_v n 0.0043", "device_sigma_v n -0.0043"),
    ("device_sigma_v n 0.0043", "device_sigma_v p 0.0043"),
    ("# written by tools/puf_model.py", "written by tools/puf_model.py"),
])
def test_sensitivity_garbled(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(StatsError):
        pair_stats.parse_sensitivity(text.replace(old, new))


def write_runs(tmp_path, corner="tt", count=6, folder="tt_vdd_1.8_sample_{}"):
    """pair_mc samples whose df/f is exactly the case file's prediction, and the model run beside them."""
    model = pair_stats.parse_sensitivity(CASE.read_text())
    pairs = tmp_path / "pairs" / "spec" / "pair_mc"
    for sample in range(1, count + 1):
        shift = {("b", "p"): 0.001 * (sample - 3.5), ("a", "n"): 0.0007 * (-1) ** sample}
        values = pair_stats.pair_sample(pair_stats.read_log(sample_log(0, 0, 0, shift=shift)), "log")
        dfdf = [100 * pair_stats.predict(values["sum_p"], values["sum_n"],
                                         *pair_stats.sensitivities_at(model, temp, vdd))
                for _, temp, vdd, _ in pair_stats.POINTS]
        run = pairs / folder.format(sample)
        run.mkdir(parents=True)
        (run / "run.log").write_text(sample_log(*dfdf, shift=shift))
    run = tmp_path / "model" / "spec" / "puf_model" / corner
    run.mkdir(parents=True)
    shutil.copy(CASE, run / "sensitivity.txt")
    return tmp_path / "pairs", tmp_path / "model"


def test_main_exact_prediction(tmp_path, capsys):
    pairs, model = write_runs(tmp_path)
    assert pair_stats.main([str(pairs), str(model), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert "tt: 6 pairs, vbulk code 9 (model's 9)" in out
    assert re.search(r"all points\s+0\.0000%\s+1\.0000", out)
    assert "pmos 0.42/0.8" in out and "10.103 mV" in out
    assert "nmos 1.68/0.6" in out and "4.302 mV" in out


def test_read_pairs_other_corner_is_missing(tmp_path):
    pairs, _ = write_runs(tmp_path)
    with pytest.raises(StatsError):
        pair_stats.read_pairs(pairs, "ss_cold")
    assert len(pair_stats.read_pairs(pairs, "tt")) == 6


def test_read_pairs_too_few(tmp_path):
    pairs, _ = write_runs(tmp_path, count=3)
    with pytest.raises(StatsError):
        pair_stats.read_pairs(pairs, "tt")


def test_sample_without_log_fails(tmp_path, capsys):
    pairs, model = write_runs(tmp_path)
    (pairs / "spec" / "pair_mc" / "tt_vdd_1.8_sample_4" / "run.log").unlink()
    assert pair_stats.main([str(pairs), str(model), "--corners", "tt"]) == 1
    assert "no run.log" in capsys.readouterr().err


def test_model_without_sensitivity_fails(tmp_path):
    pairs, model = write_runs(tmp_path)
    (model / "spec" / "puf_model" / "tt" / "sensitivity.txt").unlink()
    assert pair_stats.main([str(pairs), str(model), "--corners", "tt"]) == 1
    with pytest.raises(StatsError):
        pair_stats.read_model(model, "ss_cold")


def test_main_swapped_sensitivities_leave_a_residual(tmp_path, capsys):
    pairs, model = write_runs(tmp_path)
    case = model / "spec" / "puf_model" / "tt" / "sensitivity.txt"
    swapped = [" ".join(line.split()[:3] + line.split()[3:][::-1]) if line.startswith("point") else line
               for line in case.read_text().splitlines()]
    case.write_text("\n".join(swapped) + "\n")
    assert pair_stats.main([str(pairs), str(model), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert not re.search(r"all points\s+0\.0000%", out)
