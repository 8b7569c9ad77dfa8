import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import puf_model  # noqa: E402
from pump_bench import BenchError  # noqa: E402

POINTS = [(t, v) for v in (1.62, 1.8, 1.98) for t in (-40, 0, 25, 85, 125)]
EXAMPLE = ROOT / "tests" / "cases" / "model_example.params"


def records(mismatch=0.0, weight_a=(0.004,), weight_b=(0.0,), jitter=0.0, threshold=0.0, latch_offset=0.0,
            edge=0.0, pump_sigma=0.0, flicker=0.0, ber_instances=32):
    """A flat 65 mhz ring, weights as basis coefficients, the pump's residual the same at every code."""
    base = [("clk_period_s", 0, 20e-9), ("vdd_v", 0, 1.8), ("vref_v", 0, 0.9), ("icp_a", 0, 10e-6),
            ("cint_f", 0, 0.34e-12), ("reset_pulse_s", 0, 1e-9),
            ("start_cycles", 0, 0.5), ("edge_charge_c", 0, edge), ("pump_sigma", 0, pump_sigma),
            ("pump_slope_sigma", 0, 0.0), ("latch_offset_v", 0, latch_offset), ("latch_sigma_v", 0, 0.0),
            ("screen_threshold_v", 0, threshold), ("eval_clk", 0, 64), ("trim_clk", 0, 16),
            ("screen_clk", 0, 8), ("instances", 0, 32), ("ber_instances", 0, ber_instances), ("seed", 0, 7),
            ("enrol_point", 0, 7)]
    base += [("pump_mismatch", c, mismatch) for c in range(16)]
    base += [("freq_coef", n, 65e6 if n == 0 else 0.0) for n in range(12)]
    base += [("weight_a_coef", n, weight_a[n] if n < len(weight_a) else 0.0) for n in range(12)]
    base += [("weight_b_coef", n, weight_b[n] if n < len(weight_b) else 0.0) for n in range(12)]
    for k, (t, v) in enumerate(POINTS):
        base += [("point_temp", k, t), ("point_vdd", k, v), ("jitter_period_s", k, jitter),
                 ("flicker_dfdf", k, flicker)]
    base += [("check_temp", 0, 50), ("check_vdd", 0, 1.7)]
    return base


def stats(tmp_path, **settings):
    return puf_model.run_model(tmp_path, puf_model.format_params(records(**settings)))


def test_spread_alone(tmp_path):
    figures = stats(tmp_path)
    assert 45 <= figures["ones_pct"] <= 55
    assert 45 <= figures["hd_inter_pct"] <= 55
    assert figures["ber_pct"] == 0
    assert figures["masked_pct"] == 0
    assert figures["f_model_0"] == pytest.approx(65e6)


@pytest.mark.parametrize("mismatch, ones", [(0.5, 100.0), (-0.5, 0.0)])
def test_common_offset_sets_every_bit(tmp_path, mismatch, ones):
    # a residual far beyond any trim makes every bit the offset's sign, the same on every instance
    figures = stats(tmp_path, mismatch=mismatch, weight_a=(1e-7,))
    assert figures["ones_pct"] == ones
    assert figures["hd_inter_pct"] == 0


def test_weight_turning_flips_hot(tmp_path):
    # weight 0.004 - 0.005 t: the same sign to 85 c, every bit turned at 125 c (t = 1)
    figures = stats(tmp_path, weight_a=(0.004, -0.005))
    assert figures["ber_pct"] == 100
    assert figures["ber_worst_point"] in (4, 9, 14)


def test_weight_turning_flips_cold(tmp_path):
    # weight 0.004 + 0.008 t: every bit turned at -40 c (t = -0.65) only
    figures = stats(tmp_path, weight_a=(0.004, 0.008))
    assert figures["ber_pct"] == 100
    assert figures["ber_worst_point"] in (0, 5, 10)


def test_screening_caps_at_an_eighth(tmp_path):
    figures = stats(tmp_path, threshold=10.0)
    assert figures["masked_pct"] == 12.5


def test_noise_alone_flips_half(tmp_path):
    # jitter far above the spread: each reading is a coin
    figures = stats(tmp_path, weight_a=(1e-7,), jitter=1e-9)
    assert 40 <= figures["ber_pct"] <= 60


@pytest.mark.parametrize("sign", [1, -1])
def test_latch_offset_moves_the_ones(tmp_path, sign):
    # a systematic offset of one level sigma leaves the pairs above it: 15.9% ones, or 84.1% below
    weight = 1e-5
    n = 83
    level = 10e-6 * weight / 65e6 * (n * 0.5 + n * (n - 1) / 2) / 0.34e-12
    figures = stats(tmp_path, weight_a=(weight,), latch_offset=sign * level)
    expected = 100 * 0.5 * math.erfc(sign / math.sqrt(2))
    assert figures["ones_pct"] == pytest.approx(expected, abs=4)


def test_missing_latch_offset_fails(tmp_path):
    text = puf_model.format_params([r for r in records() if r[0] != "latch_offset_v"])
    with pytest.raises(BenchError):
        puf_model.run_model(tmp_path, text)


def test_missing_record_fails(tmp_path):
    text = puf_model.format_params([r for r in records() if r[:2] != ("weight_b_coef", 3)])
    with pytest.raises(BenchError):
        puf_model.run_model(tmp_path, text)


def test_garbled_record_fails(tmp_path):
    text = puf_model.format_params(records()).replace("icp_a 0 1e-05", "icp_a 0 ten")
    with pytest.raises(BenchError):
        puf_model.run_model(tmp_path, text)


def test_unknown_record_fails(tmp_path):
    text = puf_model.format_params(records()) + "icq_a 0 1e-05\n"
    with pytest.raises(BenchError):
        puf_model.run_model(tmp_path, text)


def clocked(tmp_path, params, expect):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image),
                    str(ROOT / "rtl" / "ctrl.sv"), str(ROOT / "model" / "cunora_model.sv"),
                    str(ROOT / "tests" / "model" / "cunora_model_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+expect={expect}"],
                          capture_output=True, text=True)


def test_clocked_model_answers_its_pattern(tmp_path):
    done = clocked(tmp_path, EXAMPLE, "b3c50f966a17e248")
    assert done.returncode == 0
    assert "code = 9" in done.stdout
    assert "errors = 0" in done.stdout


def test_clocked_model_swapped_pair(tmp_path):
    text = EXAMPLE.read_text().replace("pair_dfdf 0 -0.001", "pair_dfdf 0 0.001")
    params = tmp_path / "swapped.params"
    params.write_text(text)
    done = clocked(tmp_path, params, "b3c50f966a17e248")
    assert "response = b3c50f966a17e249" in done.stdout
    assert "errors = 1" in done.stdout


@pytest.mark.parametrize("edit", [lambda t: t.replace("pair_dfdf 5 ", "# "),
                                  lambda t: t.replace("icp_a 0 1e-05", "icp_a 0"),
                                  lambda t: t + "pump_mismatch 16 0.1\n"])
def test_clocked_model_bad_file_fails(tmp_path, edit):
    params = tmp_path / "bad.params"
    params.write_text(edit(EXAMPLE.read_text()))
    done = clocked(tmp_path, params, "0")
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr


def test_clocked_model_no_file(tmp_path):
    done = clocked(tmp_path, tmp_path / "absent.params", "0")
    assert done.returncode != 0


def run_offset(tmp_path, extra):
    """cunora_offset on the example file with a 64 clk window, code 9 and the extra records."""
    text = EXAMPLE.read_text() + "eval_clk 0 64\ntrim_code 0 9\n" + extra
    (tmp_path / "offset.params").write_text(text)
    image = tmp_path / "offset.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image),
                    str(ROOT / "model" / "cunora_offset.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), "+params=offset.params"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_offset_known(tmp_path):
    # 83 cycles at 65 mhz; (2 mv * 0.34 pf + 83 * 0.0024 * 10 ua * 0.3 ns) / (10 ua * (41.5 + 3403)) * 65 mhz
    done = run_offset(tmp_path, "")
    expected = (2e-3 * 0.34e-12 + 83 * 0.0024 * 10e-6 * 0.3e-9) / (10e-6 * (41.5 + 3403)) * 65e6 * 100
    line = [x for x in done.stdout.splitlines() if x.startswith("offset_pct = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(expected, rel=1e-4)


def test_clocked_trim_charge_known(tmp_path):
    # 16 clk of 20 ns at 10 ua into 0.34 pf is 9.41 v per unit mismatch: code 9 (1.5e-4) rises
    # 1.41 mv and keeps its bit under the 2 mv latch offset, code 10 (3.5e-4) rises 3.29 mv and
    # clears it. Half the charge would keep code 10, twice the charge would clear code 9.
    lines = [x for x in EXAMPLE.read_text().splitlines() if not x.startswith("pump_mismatch")]
    lines += [f"pump_mismatch {code} {2e-4 * (code - 8.25):.6g}" for code in range(16)]
    params = tmp_path / "trim.params"
    params.write_text("\n".join(lines) + "\n")
    done = clocked(tmp_path, params, "0")
    assert "code = 9" in done.stdout


@pytest.mark.parametrize("sign, code", [(1.0, 9), (-1.0, 0)])
def test_trim_search_lands_below_zero(tmp_path, sign, code):
    # with no latch offset the search keeps the last code whose window drifts down, code 9 for
    # mismatch 0.006 (c - 9.4); a trim of the wrong sense clears every bit
    mismatch = [sign * 0.006 * (c - 9.4) for c in range(16)]
    text = puf_model.format_params([r for r in records(weight_a=(1e-7,)) if r[0] != "pump_mismatch"]
                                   + [("pump_mismatch", c, m) for c, m in enumerate(mismatch)])
    figures = puf_model.run_model(tmp_path, text)
    n = int(65e6 * 64 * 20e-9)
    residual = mismatch[code]
    expected = n * residual * 1e-9 / (n * 0.5 + n * (n - 1) / 2) * 65e6 * 100
    assert figures["offset_pct"] == pytest.approx(-expected, rel=1e-4)


def window_sum(n=83, start=0.5):
    return n * start + n * (n - 1) / 2


@pytest.mark.parametrize("edge", [0.5e-15, -0.5e-15])
def test_offset_terms_known(tmp_path, edge):
    # 83 cycles at 65 mhz into 0.34 pf; each term's share of df/f alone, with its sign
    figures = stats(tmp_path, edge=edge, latch_offset=2e-3)
    n = 83
    assert figures["offset_edge_pct"] == pytest.approx(-100 * n * edge / (10e-6 * window_sum()) * 65e6, rel=1e-4)
    assert figures["offset_latch_pct"] == pytest.approx(100 * 2e-3 * 0.34e-12 / (10e-6 * window_sum()) * 65e6,
                                                        rel=1e-4)
    assert figures["offset_residual_pct"] == pytest.approx(0, abs=1e-9)


def test_residual_term_known(tmp_path):
    # a residual of 0.2 % at every code: 83 cycles of 0.2 % of 10 ua for 1 ns
    figures = stats(tmp_path, mismatch=0.002)
    expected = 100 * 83 * 0.002 * 1e-9 / window_sum() * 65e6
    assert figures["offset_residual_pct"] == pytest.approx(expected, rel=1e-4)


def test_drawn_pumps_leave_residuals(tmp_path):
    # a pump mismatch of 0.6 % a code trims each drawn pump to within a code
    def run(sigma):
        text = puf_model.format_params([r for r in records(pump_sigma=sigma) if r[0] != "pump_mismatch"]
                                       + [("pump_mismatch", c, 0.006 * (c - 8.4)) for c in range(16)])
        return puf_model.run_model(tmp_path, text)
    nominal = run(0.0)["offset_residual_pct"]
    drawn = run(0.01)["offset_residual_pct"]
    per_code = 100 * 83 * 0.006 * 1e-9 / window_sum() * 65e6
    assert nominal == pytest.approx(0.4 * per_code, rel=1e-3)
    assert 0.1 * per_code < drawn < per_code
    assert drawn != pytest.approx(nominal, rel=0.05)


def test_edge_charge_moves_the_ones(tmp_path):
    # an edge charge worth one pair sigma a window sets most bits one way, and the other way reversed
    weight = 1e-5
    charge = 10e-6 * weight / 65e6 * window_sum() / 83
    up = stats(tmp_path, weight_a=(weight,), edge=charge)["ones_pct"]
    down = stats(tmp_path, weight_a=(weight,), edge=-charge)["ones_pct"]
    assert up == pytest.approx(100 * 0.5 * math.erfc(-1 / math.sqrt(2)), abs=4)
    assert down == pytest.approx(100 * 0.5 * math.erfc(1 / math.sqrt(2)), abs=4)


def test_flicker_alone_flips_half(tmp_path):
    figures = stats(tmp_path, weight_a=(1e-7,), flicker=0.01)
    assert 40 <= figures["ber_pct"] <= 60
    assert stats(tmp_path, weight_a=(1e-7,), flicker=0.0)["ber_pct"] == 0


def point_records(jitter, flicker):
    rows = [r for r in records() if r[0] not in ("jitter_period_s", "flicker_dfdf")]
    rows += [("jitter_period_s", k, jitter[k]) for k in range(len(POINTS))]
    rows += [("flicker_dfdf", k, flicker[k]) for k in range(len(POINTS))]
    return rows


@pytest.mark.parametrize("noisy", [0, 14])
def test_each_point_takes_its_own_noise(tmp_path, noisy):
    # noise at one point only, far above the spread: that point is the worst, at either end
    quiet = [0.0] * len(POINTS)
    loud = [1e-7 if k == noisy else 0.0 for k in range(len(POINTS))]
    for jitter, flicker in ((loud, quiet), (quiet, [x * 1e6 for x in loud])):
        figures = puf_model.run_model(tmp_path, puf_model.format_params(point_records(jitter, flicker)))
        assert figures["ber_worst_point"] == noisy
        assert 40 <= figures["ber_pct"] <= 60


def test_spread_of_the_mean_known(tmp_path):
    # coin flips: each instance's rate has a spread of 50 / sqrt(64) = 6.25 points
    figures = stats(tmp_path, weight_a=(1e-7,), jitter=1e-9, ber_instances=256)
    assert figures["ber_spread_pct"] == pytest.approx(6.25 / math.sqrt(256), rel=0.2)


def test_ones_and_distance_from_the_first_instances(tmp_path):
    few = stats(tmp_path, jitter=20e-12, ber_instances=32)
    many = stats(tmp_path, jitter=20e-12, ber_instances=96)
    assert few["ones_pct"] == many["ones_pct"]
    assert few["hd_inter_pct"] == many["hd_inter_pct"]
    assert few["ber_pct"] != many["ber_pct"]


@pytest.mark.parametrize("drop", [("flicker_dfdf", 3), ("jitter_period_s", 14), ("edge_charge_c", 0),
                                  ("pump_sigma", 0), ("ber_instances", 0)])
def test_missing_noise_or_term_fails(tmp_path, drop):
    text = puf_model.format_params([r for r in records() if r[:2] != drop])
    with pytest.raises(BenchError):
        puf_model.run_model(tmp_path, text)


def test_fewer_error_instances_than_instances_fails(tmp_path):
    with pytest.raises(BenchError):
        stats(tmp_path, ber_instances=16)


@pytest.mark.parametrize("edge", [0.3e-15, -0.3e-15])
def test_offset_takes_the_edge_charge_when_given(tmp_path, edge):
    done = run_offset(tmp_path, f"edge_charge_c 0 {edge}\n")
    signed = (2e-3 * 0.34e-12 + 83 * 0.0024 * 10e-6 * 0.3e-9 - 83 * edge) / (10e-6 * (41.5 + 3403)) * 65e6 * 100
    line = [x for x in done.stdout.splitlines() if x.startswith("offset_pct = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(abs(signed), rel=1e-4)
    assert "edge_charge_given = 1" in done.stdout
