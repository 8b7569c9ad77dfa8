import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import puf_model  # noqa: E402
from pump_bench import BenchError  # noqa: E402

HEADER = """* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 25
"""


def test_mismatch_header_known():
    text = puf_model.mismatch_header(HEADER, 103)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=103" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(".option seed=1 \n", ""),
                                  HEADER + ".param MC_MM_SWITCH=0\n", ""])
def test_mismatch_header_garbled(text):
    with pytest.raises(BenchError):
        puf_model.mismatch_header(text, 5)


def test_fit_surface_known():
    points = [(t, v) for v in (1.62, 1.8, 1.98) for t in (-40, 0, 25, 85, 125)]

    def law(t, v):
        x = (t - 25) / 100
        y = v - 1.8
        return 65e6 + 3e6 * x - 2e6 * x ** 3 + 90e6 * y + 1e6 * x * y

    coef = puf_model.fit_surface(points, [law(*p) for p in points], list(range(12)))
    for point in [(50, 1.7), (-10, 1.9)]:
        assert puf_model.surface(coef, *point) == pytest.approx(law(*point), rel=1e-9)
    assert coef[0] == pytest.approx(65e6) and coef[4] == pytest.approx(90e6)


def test_fit_surface_underdetermined():
    with pytest.raises(BenchError):
        puf_model.fit_surface([(25, 1.8), (125, 1.8)], [1.0, 2.0], [0, 1, 4])
    with pytest.raises(BenchError):
        puf_model.fit_surface([(25, 1.8), (125, 1.8), (25, 1.8)], [1.0, 2.0, 1.0], [0, 1, 4])


def test_fit_components_known():
    # pmos sensitivity 0.002 a volt of sum at both points, nmos 0.001 then -0.001
    sums = [(0.05, 0.01), (-0.03, 0.02), (0.01, -0.04), (0.02, 0.03)]
    sens_p, sens_n = [0.002, 0.002], [0.001, -0.001]
    draws = [[p * sp + n * sn for sp, sn in zip(sens_p, sens_n)] for p, n in sums]
    found_a, found_b, residual = puf_model.fit_components(draws, sums, (0.010, 0.005))
    scale = (62 ** 0.5)
    assert found_a == pytest.approx([0.002 * 0.010 * scale] * 2, rel=1e-9)
    assert found_b == pytest.approx([0.001 * 0.005 * scale, -0.001 * 0.005 * scale], rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-12)


def test_fit_components_residual():
    sums = [(0.05, 0.01), (-0.03, 0.02), (0.01, -0.04), (0.02, 0.03)]
    draws = [[p * 0.002, p * 0.002] for p, _ in sums]
    assert puf_model.fit_components(draws, sums, (0.01, 0.01))[2] == pytest.approx(0, abs=1e-12)
    draws[0][0] += 0.0004
    assert puf_model.fit_components(draws, sums, (0.01, 0.01))[2] > 5e-5


@pytest.mark.parametrize("draws, sums, sigma", [
    ([[0.001, 0.002]], [(0.01, 0.02)], (0.01, 0.01)),
    ([[0.001], [0.002], [0.003]], [(0.01, 0.0), (0.0, 0.01), (0.01, 0.01)], (0.01, 0.01)),
    ([[0.001, 0.0], [0.002, 0.0], [0.003, 0.0]], [(0.01, 0.0), (0.0, 0.01)], (0.01, 0.01)),
    ([[0.001, 0.0], [0.002, 0.0], [0.003, 0.0]], [(0.01, 0.02), (0.02, 0.04), (0.03, 0.06)], (0.01, 0.01)),
    ([[0.001, 0.0], [0.002, 0.0], [0.003, 0.0]], [(0.01, 0.0), (0.0, 0.01), (0.01, 0.01)], (0.01, 0.0)),
])
def test_fit_components_garbled(draws, sums, sigma):
    with pytest.raises(BenchError):
        puf_model.fit_components(draws, sums, sigma)


def threshold_values(offset_b_p=0.0, offset_b_n=0.0):
    values = {}
    for side, shift_p, shift_n in (("a", 0.0, 0.0), ("b", offset_b_p, offset_b_n)):
        for kind, device in puf_model.loop_devices():
            shift = shift_p if kind == "p" else shift_n
            values[f"vt_{side}0_{kind}_{device.replace('.', '_')}"] = 0.1 + shift
    return values


def test_threshold_sums_sign():
    # ring b 2 mV higher on every pmos, 1 mV lower on every nmos
    (sums,), offsets = puf_model.threshold_sums(threshold_values(0.002, -0.001), 1)
    assert sums == pytest.approx((31 * 0.002, -31 * 0.001))
    assert sum(offsets["p"]) == pytest.approx(0, abs=1e-12)
    assert max(offsets["p"]) == pytest.approx(0.001)
    assert len(offsets["n"]) == 62


def test_threshold_sums_missing():
    values = threshold_values()
    del values["vt_b0_n_xi7_xn"]
    with pytest.raises(BenchError):
        puf_model.threshold_sums(values, 1)


def test_draw_deck_reads_every_loop_device():
    deck = puf_model.draw_deck("h.sp", "n.sp", 8)
    assert deck.count("[delvto]") == 4 * 62
    assert "@m.xb1.xi30.xn.msky130_fd_pr__nfet_01v8[delvto]" in deck
    assert " 0 20p" in deck


def test_draw_deck_listed_points_keep_grid_indices():
    kept = (3, 4, 5)
    deck = puf_model.draw_deck("h.sp", "n.sp", 8, points=kept)
    assert deck.count("\ntran ") == 3
    for index in range(len(puf_model.DRAW_GRID)):
        assert (f"p{index}_a0_r1 " in deck) == (index in kept)
        assert (f"p{index}_a0_span " in deck) == (index in kept)
    assert "alter vdd dc = 1.62" not in deck and "alter vdd dc = 1.98" not in deck
    assert deck.count("[delvto]") == 4 * 62


def test_draw_deck_runs_a_fixed_time():
    # each supply's stop at every temperature, and no period of the ring deck in the deck
    deck = puf_model.draw_deck("h.sp", "n.sp", 8)
    stops = [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")]
    assert stops == ["1.6e-07"] * 3 + ["1.25e-07"] * 3 + ["1.05e-07"] * 3
    assert "_period" not in deck
    deck = puf_model.draw_deck("h.sp", "n.sp", 8, longer=2)
    assert [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")][::3] == [
        "3.2e-07", "2.5e-07", "2.1e-07"]


def test_with_periods_adds_each_draw_point():
    periods = {point: 30e-9 + k * 1e-9 for k, point in enumerate(puf_model.DRAW_GRID)}
    values = puf_model.with_periods({"p0_a0_r1": 1e-9}, periods)
    assert values["p0_a0_r1"] == 1e-9
    assert values["p0_period"] == pytest.approx(30e-9)
    assert values["p8_period"] == pytest.approx(38e-9)
    # printed to 6 digits, as a deck's echo would give it
    assert puf_model.with_periods({}, {point: 30.1234567e-9 for point in puf_model.DRAW_GRID})[
        "p4_period"] == 30.1235e-9
    with pytest.raises(BenchError):
        puf_model.with_periods({}, {point: 30e-9 for point in puf_model.DRAW_GRID[1:]})
    with pytest.raises(BenchError):
        puf_model.with_periods({"p3_period": 1e-9}, periods)


def test_ring_groups_cover_the_points_once():
    points = [p for p in puf_model.GRID if p != puf_model.ENROL] + puf_model.CHECKS
    grouped = [point for group in puf_model.RING_GROUPS for point in group]
    assert sorted(grouped) == sorted(points)
    assert puf_model.ENROL not in grouped


def test_ring_deck_enrolment_and_group():
    enrol = puf_model.ring_deck("h.sp", "n.sp", [puf_model.ENROL])
    assert "foreach code" in enrol and "trim_code" in enrol
    assert "let stop = 300n" in enrol and "period0" in enrol
    group = puf_model.ring_deck("h.sp", "n.sp", [(-40, 1.62), (125, 1.98)], code=9, first=30e-9,
                                indices=[1, 14])
    assert "foreach code" not in group and "trim_code" not in group and "300n" not in group
    assert "let b3 = floor(9/8)" in group
    assert "period1 " in group and "period14 " in group and "period0 " not in group
    # each stop scales the enrolment period by the inverse cube of the supply
    stops = [line for line in group.splitlines() if line.startswith("let stop")]
    assert stops == [f"let stop = 6 * first * {(1.8 / 1.62) ** 3 * 1.15:.5g}",
                     f"let stop = 6 * first * {(1.8 / 1.98) ** 3 * 1.15:.5g}"]
    assert group.count("let first = 3e-08") == 2
    with pytest.raises(BenchError):
        puf_model.ring_deck("h.sp", "n.sp", [(-40, 1.62)], code=9, first=30e-9, indices=[1, 2])
    with pytest.raises(BenchError):
        puf_model.ring_deck("h.sp", "n.sp", [(-40, 1.62)], code=9, first=0.0)


def test_merge_ring_adds_up_and_refuses_twice():
    enrol = {"trim_code": 8, "period0": 30e-9}
    merged = puf_model.merge_ring(enrol, [{"period1": 31e-9}, {"period2": 29e-9}])
    assert merged == {"trim_code": 8, "period0": 30e-9, "period1": 31e-9, "period2": 29e-9}
    with pytest.raises(BenchError):
        puf_model.merge_ring(enrol, [{"period1": 31e-9}, {"period1": 31e-9}])
    with pytest.raises(BenchError):
        puf_model.merge_ring(enrol, [{"trim_code": 9}])


def test_slots_bound_the_runs_and_let_first_ahead():
    import threading
    import time
    slots = puf_model.Slots(1)
    order, inside, most = [], [0], [0]
    gate = threading.Event()

    def job(name, first):
        with slots.held(first):
            inside[0] += 1
            most[0] = max(most[0], inside[0])
            order.append(name)
            if name == "holder":
                gate.wait(5)
            inside[0] -= 1

    holder = threading.Thread(target=job, args=("holder", False))
    holder.start()
    while not order:
        time.sleep(0.001)
    waiters = []
    for name, first in (("late", False), ("later", False), ("chain", True)):
        waiters.append(threading.Thread(target=job, args=(name, first)))
        waiters[-1].start()
        time.sleep(0.05)
    gate.set()
    for thread in [holder] + waiters:
        thread.join(5)
    assert most[0] == 1
    assert order == ["holder", "chain", "late", "later"]
    with pytest.raises(BenchError):
        puf_model.Slots(0)


def test_draw_split_covers_the_grid_once():
    indices = sorted(k for part in puf_model.DRAW_SPLIT for k in part)
    assert indices == list(range(len(puf_model.DRAW_GRID)))


def test_merge_draws_adds_up_and_checks_the_devices():
    low = {"p0_a0_r1": 1e-9, "vt_a0_n_xi0_xn": 0.002}
    high = {"p6_a0_r1": 2e-9, "vt_a0_n_xi0_xn": 0.002}
    merged = puf_model.merge_draws([low, high])
    assert merged == {"p0_a0_r1": 1e-9, "p6_a0_r1": 2e-9, "vt_a0_n_xi0_xn": 0.002}
    assert puf_model.merge_draws([high, low]) == merged
    with pytest.raises(BenchError):
        puf_model.merge_draws([low, dict(high, vt_a0_n_xi0_xn=0.0021)])
    with pytest.raises(BenchError):
        puf_model.merge_draws([dict(high, vt_a0_n_xi0_xn=0.0021), low])


def draw_values(period_a, period_b, start_b=0.0, periods=4, nominal=None):
    values = {}
    for index in range(len(puf_model.DRAW_GRID)):
        values[f"p{index}_period"] = nominal or period_a
        for side, period, start in (("a", period_a, 0.0), ("b", period_b, start_b)):
            values[f"p{index}_{side}0_r1"] = 10e-9 + start
            values[f"p{index}_{side}0_r2"] = 10e-9 + start + period
            values[f"p{index}_{side}0_span"] = periods * period
    return values


def test_draw_rows_sign():
    # b slower by 1 %: a is faster, df/f positive
    (dfdf, starts, steps), = puf_model.draw_rows(draw_values(15e-9, 15.15e-9, 20e-12), 1)
    assert dfdf[0] == pytest.approx(0.01)
    assert starts[0] == pytest.approx(20e-12)
    assert steps[0] == pytest.approx(0.15e-9)
    (dfdf, _, _), = puf_model.draw_rows(draw_values(15.15e-9, 15e-9), 1)
    assert dfdf[0] == pytest.approx(15 / 15.15 - 1)


def test_draw_rows_counts_the_periods():
    # one and five whole periods after the second edge read the same difference
    for periods in (1, 5):
        (dfdf, _, steps), = puf_model.draw_rows(draw_values(30e-9, 30.3e-9, periods=periods, nominal=31e-9), 1)
        assert dfdf[4] == pytest.approx(0.01)
        assert steps[4] == pytest.approx(0.3e-9)


def test_ring_period_known_and_garbled():
    assert puf_model.ring_period(90e-9, 31e-9) == pytest.approx(30e-9)
    assert puf_model.ring_period(60e-9, 29e-9) == pytest.approx(30e-9)
    with pytest.raises(BenchError):
        puf_model.ring_period(10e-9, 30e-9)
    with pytest.raises(BenchError):
        puf_model.ring_period(45e-9, 30e-9)
    with pytest.raises(BenchError):
        puf_model.ring_period(60e-9, 0.0)


def test_draw_rows_missing():
    values = draw_values(15e-9, 15e-9)
    del values["p3_b0_span"]
    with pytest.raises(BenchError):
        puf_model.draw_rows(values, 1)
    values = draw_values(15e-9, 15e-9)
    del values["p5_period"]
    with pytest.raises(BenchError):
        puf_model.draw_rows(values, 1)


def test_draw_rows_no_whole_period():
    values = draw_values(15e-9, 15e-9)
    values["p2_a0_span"] = 0.0
    with pytest.raises(BenchError):
        puf_model.draw_rows(values, 1)
    values = draw_values(15e-9, 15e-9)
    values["p2_b0_r2"] = values["p2_b0_r1"]
    with pytest.raises(BenchError):
        puf_model.draw_rows(values, 1)


def test_start_cycles_known():
    assert puf_model.start_cycles([1e-12, -2e-12, 3e-12], [2e-12, -4e-12, 6e-12]) == pytest.approx(0.5)
    with pytest.raises(BenchError):
        puf_model.start_cycles([1e-12], [0.0])


def test_jitter_period_known():
    assert puf_model.jitter_period(4e-3, 4e9) == pytest.approx(math.sqrt(62) * 1e-12)
    with pytest.raises(BenchError):
        puf_model.jitter_period(0.0, 4e9)
    with pytest.raises(BenchError):
        puf_model.jitter_period(4e-3, -1.0)


def pump_values(up=10.2e-6, dn=10e-6):
    values = {}
    for code in range(16):
        values[f"up{code}"] = up + 0.1e-6 * (code - 8)
        values[f"dn{code}"] = -dn
    return values


def test_pump_figures_known():
    icp, mismatch = puf_model.pump_figures(pump_values())
    assert icp == pytest.approx(10.1e-6)
    assert mismatch[8] == pytest.approx(0.2 / 10.1)
    assert mismatch[0] < 0 < mismatch[15]


def test_pump_figures_garbled():
    values = pump_values()
    del values["dn7"]
    with pytest.raises(BenchError):
        puf_model.pump_figures(values)
    with pytest.raises(BenchError):
        puf_model.pump_figures(pump_values(up=1e-6))


def test_latch_sigma_known():
    # draws 3 mv either side of a 17 mv trip point: the sigma is about the trip point, not zero
    values = {f"offset{k}": (0.020 if k % 2 else 0.014) for k in range(puf_model.LATCHES)}
    assert puf_model.latch_sigma(values, 0.017) == pytest.approx(0.003)
    assert puf_model.latch_sigma(values, 0.0) == pytest.approx(math.sqrt((0.020 ** 2 + 0.014 ** 2) / 2))


def test_latch_offsets_fail():
    values = {f"offset{k}": 0.01 for k in range(puf_model.LATCHES)}
    assert puf_model.latch_offsets(values) == [0.01] * puf_model.LATCHES
    values["offset2"] = -0.99 * puf_model.LATCH_SPAN
    with pytest.raises(BenchError):
        puf_model.latch_offsets(values)
    del values["offset2"]
    with pytest.raises(BenchError):
        puf_model.latch_offsets(values)


def test_latch_deck_loads_each_latch():
    deck = puf_model.latch_deck("header.sp", "cells.spice", 1.8, 3)
    assert deck.count(" sky130_fd_pr__cap_mim_m3_1 w=13 l=13") == 3
    assert "rref2 sref inn2 1k" in deck and "cref2 inn2 0 10p" in deck
    assert deck.count("latch: offset") == 3
    assert f"repeat {puf_model.LATCH_STEPS}" in deck


def test_agreement_worst_both_orders():
    checks = [(50, 1.7), (-10, 1.9)]
    assert puf_model.agreement(checks, [101.0, 100.0], [100.0, 100.0]) == (pytest.approx(1.0), (50, 1.7))
    assert puf_model.agreement(checks, [100.0, 98.0], [100.0, 100.0]) == (pytest.approx(2.0), (-10, 1.9))
    with pytest.raises(BenchError):
        puf_model.agreement(checks, [100.0], [100.0, 100.0])
    with pytest.raises(BenchError):
        puf_model.agreement(checks, [100.0, 100.0], [100.0, 0.0])


def test_parse_tagged():
    text = "ring: period0 = 1.5E-08\nnoise\nring: fbb0 = 0.18\n"
    assert puf_model.parse_values(text, "ring") == {"period0": 1.5e-8, "fbb0": 0.18}
    for line in ["ring: period0 = ", "ring: period0 = $&period", "ring: period0 = nan"]:
        with pytest.raises(BenchError):
            puf_model.parse_values(line, "ring")


def test_screen_threshold_known():
    # 65 mhz and 8 clk: 10 cycles; 0.15 of 0.4 % is a step of 9.23 ps, 45 of them, 10 ua into 0.34 pf
    level = puf_model.screen_threshold(65e6, 0.004, 10e-6, 0.34e-12)
    assert level == pytest.approx(10e-6 * 0.15 * 0.004 / 65e6 * 45 / 0.34e-12)
    assert puf_model.screen_threshold(65e6, 0.004, 10e-6, 0.68e-12) == pytest.approx(level / 2)


def test_format_params_not_finite():
    assert puf_model.format_params([("icp_a", 0, 1e-5)]).splitlines()[1] == "icp_a 0 1e-05"
    with pytest.raises(BenchError):
        puf_model.format_params([("icp_a", 0, float("nan"))])


def test_pfd_deck_reset_pulse_only():
    deck = puf_model.pfd_deck("h.spice", "n.spice", 1.62)
    assert sum(line.startswith("tran ") for line in deck.splitlines()) == 1
    assert "echo \"pfd: reset_s = $&width\"" in deck
    assert "overlap" not in deck and "alterparam" not in deck
    assert "xpfd a b en 0 up upb dn dnb vdd 0 pfd" in deck
    assert "trig v(up) val=0.81 rise=2 targ v(up) val=0.81 fall=2" in deck


def test_pump_spread_known():
    # offsets of +1 % and -1 % at code 8, slopes of +0.1 % and -0.1 % a code about the nominal pump
    nominal = [0.01 * (code - 8) for code in range(16)]
    drawn = [[m + 0.01 + 0.001 * (code - 8) for code, m in enumerate(nominal)],
             [m - 0.01 - 0.001 * (code - 8) for code, m in enumerate(nominal)]]
    offset, slope = puf_model.pump_spread(nominal, drawn)
    assert offset == pytest.approx(0.01)
    assert slope == pytest.approx(0.001)
    assert puf_model.pump_spread(nominal, drawn[::-1]) == pytest.approx((offset, slope))


@pytest.mark.parametrize("nominal, drawn", [
    ([0.0] * 16, [[0.0] * 16]),
    ([0.0] * 15, [[0.0] * 16, [0.0] * 16]),
    ([0.0] * 16, [[0.0] * 16, [0.0] * 15]),
])
def test_pump_spread_garbled(nominal, drawn):
    with pytest.raises(BenchError):
        puf_model.pump_spread(nominal, drawn)


def test_dc_null_known_both_senses():
    rising = [0.01 * (code - 9.25) for code in range(16)]
    assert puf_model.dc_null(rising) == pytest.approx(9.25)
    assert puf_model.dc_null([-m for m in rising]) == pytest.approx(9.25)
    assert puf_model.edge_codes(9.25) == (9, 10)
    assert puf_model.edge_codes(15.0) == (14, 15)
    with pytest.raises(BenchError):
        puf_model.dc_null([0.01 + 0.001 * code for code in range(16)])


def test_edge_charge_interpolates_at_the_null():
    values = {"charge9": -0.4e-15, "charge10": 0.4e-15}
    assert puf_model.edge_charge(values, 9.25) == pytest.approx(-0.2e-15)
    assert puf_model.edge_charge({"charge9": 0.4e-15, "charge10": -0.4e-15}, 9.25) == pytest.approx(0.2e-15)
    with pytest.raises(BenchError):
        puf_model.edge_charge({"charge9": 0.1e-15}, 9.25)


def test_edge_deck_holds_the_output_at_vref():
    deck = puf_model.edge_deck("h.spice", "n.spice", 1.8, (9, 10))
    assert "xpfd a a en 0 up upb dn dnb vdd 0 pfd" in deck
    assert "vforce vcp 0 0.9" in deck
    assert deck.count("\ntran ") == 2
    assert "edge: charge9 = " in deck and "edge: charge10 = " in deck
    # code 9 is bits 3 and 0
    block = deck.split("tran ")[0]
    assert "alter vt3 dc = 1.8" in block and "alter vt0 dc = 1.8" in block and "alter vt1 dc = 0" in block


CP_TEXT = """.subckt pfd a b
X1 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends
.subckt cp up vcp vss
X7 up vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X55 vcp vss sky130_fd_pr__cap_mim_m3_1 l=13 w=13
.ends
"""


def test_mim_line_of_the_cp_cell():
    assert puf_model.mim_line(CP_TEXT) == "sky130_fd_pr__cap_mim_m3_1 l=13 w=13"
    deck = puf_model.cint_deck("h.spice", "n.spice", puf_model.mim_line(CP_TEXT))
    assert "xcint top 0 sky130_fd_pr__cap_mim_m3_1 l=13 w=13" in deck


@pytest.mark.parametrize("text", [CP_TEXT.replace(".subckt cp", ".subckt cq"),
                                  CP_TEXT.replace("X7 up", "X56 vcp vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nX7 up"),
                                  CP_TEXT.replace("X55 vcp", "* X55 vcp")])
def test_mim_line_garbled(text):
    with pytest.raises(BenchError):
        puf_model.mim_line(text)


def test_cint_value():
    assert puf_model.cint_value({"cint_f": 0.35e-12}) == 0.35e-12
    for values in ({}, {"cint_f": 0.0}, {"cint_f": 3.4e-11}):
        with pytest.raises(BenchError):
            puf_model.cint_value(values)


RO_INV = """.subckt ro_inv a y vbulk vdd vss
xp y a vdd vbulk sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ shared
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
cw y vss 0.5f
.ends ro_inv
"""


def test_stage_devices_as_drawn():
    pmos, nmos = puf_model.stage_devices(RO_INV)
    assert pmos == "sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0609 pd=1.42 ps=0.71"
    assert nmos == "sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.2436 pd=3.94 ps=1.97"
    deck = puf_model.flicker_deck("h", "n", pmos, nmos, [(25, 1.8, 0.18, 33e6), (125, 1.98, 0.25, 40e6)])
    assert f"xfn dnx gn 0 0 {nmos}" in deck and f"xfp dpx gp vdd vbulk {pmos}" in deck
    assert "alter vwell dc = 1.73" in deck
    assert deck.count("\nnoise ") == 4
    assert "dec 10 3.169e-09 7.812e+05" in deck


@pytest.mark.parametrize("text", [RO_INV.replace("xn y", "xm y"), RO_INV.replace("nfet", "pfet"),
                                  RO_INV.replace("ro_inv", "ro_inw"), RO_INV.replace("cw y", "xp y a vdd vbulk m w=1\ncw y")])
def test_stage_devices_garbled(text):
    with pytest.raises(BenchError):
        puf_model.stage_devices(text)


def test_noise_deck_every_point():
    deck = puf_model.noise_deck("h", "n", [(25, 1.8, 0.18, 33e6), (-40, 1.62, 0.1, 23e6)])
    assert "alter vwell dc = 1.52" in deck and "alter vdd dc = 1.62" in deck
    assert "noise v(y) vin dec 20 2.3e+07 1e12" in deck
    assert "noise: onoise1 = " in deck


def test_flicker_dfdf_known():
    # 1 uV of flicker on a device whose drawn spread is 10 uV, weights 0.4 % and 0.3 %
    assert puf_model.flicker_dfdf(0.004, 0.0, (10e-6, 5e-6), (1e-6, 1e-6)) == pytest.approx(0.0004)
    assert puf_model.flicker_dfdf(0.0, 0.003, (10e-6, 5e-6), (1e-6, 1e-6)) == pytest.approx(0.0006)
    assert puf_model.flicker_dfdf(0.004, 0.003, (10e-6, 5e-6), (1e-6, 1e-6)) == pytest.approx(
        math.hypot(0.0004, 0.0006))
    with pytest.raises(BenchError):
        puf_model.flicker_dfdf(0.004, 0.003, (0.0, 5e-6), (1e-6, 1e-6))


def test_turn_and_share_known():
    assert puf_model.turn_deg((1.0, 0.0), (1.0, 1.0)) == pytest.approx(45.0)
    assert puf_model.turn_deg((1.0, 1.0), (1.0, 0.0)) == pytest.approx(45.0)
    assert puf_model.turn_deg((0.004, 0.001), (0.004, 0.001)) == pytest.approx(0.0, abs=1e-6)
    assert puf_model.turn_deg((1.0, 0.0), (-1.0, 0.0)) == pytest.approx(180.0)
    assert puf_model.nmos_share((0.003, 0.004)) == pytest.approx(0.64)
    assert puf_model.nmos_share((0.004, 0.003)) == pytest.approx(0.36)
    with pytest.raises(BenchError):
        puf_model.turn_deg((0.0, 0.0), (1.0, 0.0))
    with pytest.raises(BenchError):
        puf_model.nmos_share((0.0, 0.0))


def test_sensitivity_text_exact():
    sigma = (0.01, 0.004)
    text = puf_model.sensitivity_text(7, sigma, [(-40, 1.62, 0.004, 0.001), (125, 1.98, -0.002, 0.0005)])
    scale = math.sqrt(62)
    assert text.splitlines() == [
        "# written by tools/puf_model.py", "vbulk_code 7", "device_sigma_v p 0.01", "device_sigma_v n 0.004",
        f"point -40 1.62 {0.004 / (0.01 * scale):.6g} {0.001 / (0.004 * scale):.6g}",
        f"point 125 1.98 {-0.002 / (0.01 * scale):.6g} {0.0005 / (0.004 * scale):.6g}"]
    with pytest.raises(BenchError):
        puf_model.sensitivity_text(7, (0.0, 0.004), [])
    with pytest.raises(BenchError):
        puf_model.sensitivity_text(7, sigma, [(25, 1.8, float("nan"), 0.0)])
