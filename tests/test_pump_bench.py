import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pump_bench  # noqa: E402
from pump_bench import BenchError  # noqa: E402

VDD = 1.8
GRID = [round(0.6 + 0.01 * k, 2) for k in range(61)]


def trim_values(bits=(1, 0, 0, 1), decisions=None):
    """ngspice values of a finished search whose code is bits, MSB first."""
    if decisions is None:
        decisions = [1 - bit for bit in bits]
    values = {
        "t_ready": 0.09e-6, "t_trim_on": 0.13e-6, "t_trim_off": 1.97e-6, "t_strobe4": 1.95e-6,
        "t_window_on": 0.21e-6, "t_window_off": 0.55e-6, "t_window_on2": 0.67e-6,
        "t_window_on3": 1.13e-6, "t_window_on4": 1.59e-6,
        "vcp1": 0.95, "vcp2": 0.85, "vcp3": 0.92, "vcp4": 0.88,
        "vbp1": 0.81, "vbp2": 0.83, "vbp3": 0.82, "vbp4": 0.84,
        "ta1": 0.25e-6, "ta2": 0.25e-6 + 15e-9, "tb1": 0.25e-6 + 3e-12,
        "tb2": 0.25e-6 + 15e-9 + 5e-12, "t_ring_on": 0.23e-6, "t_ring_off": 0.31e-6,
    }
    for k, dec in enumerate(decisions, 1):
        values[f"dec{k}"] = VDD * dec
    for bit, level in zip((3, 2, 1, 0), bits):
        values[f"bit{bit}"] = VDD * level
    return values


def table(error):
    """DC rows whose worst mismatch is error (a fraction), reached at 1.2 V only."""
    rows = [(vcp, 10e-6, 10e-6) for vcp in GRID[:-1]]
    rows.append((1.2, 10e-6 * (1 + error), 10e-6))
    return rows


def tables(best):
    """Sixteen codes, 1% off at best and 1% more for each code away from it."""
    return {code: table(0.01 * (1 + abs(code - best))) for code in range(16)}


def tables_at_vref(best):
    """Sixteen codes whose mismatch at 0.9 V is 0.5% a code away from best, and 5% at 1.2 V."""
    result = {}
    for code in range(16):
        rows = [(vcp, 10e-6 * (1 + 0.005 * (code - best)) if vcp == 0.9 else 10e-6, 10e-6)
                for vcp in GRID[:-1]]
        rows.append((1.2, 10.5e-6, 10e-6))
        result[code] = rows
    return result


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_parse_values_known():
    text = "noise\npump: vcp1 = 9.123e-01\npump: dec2 = 0\nvcp1 = 5\n"
    assert pump_bench.parse_values(text) == {"vcp1": 0.9123, "dec2": 0.0}


@pytest.mark.parametrize("line", ["pump: vcp1 = ", "pump: vcp1 = 1.2x", "pump: vcp1 = nan",
                                  "pump: vcp1 = 0.9 0.8", "pump: vcp1 = $&vcp1"])
def test_parse_values_garbled(line):
    with pytest.raises(BenchError):
        pump_bench.parse_values(line + "\n")


def test_check_log():
    pump_bench.check_log("Note: Simulation executed from .control section\n")
    with pytest.raises(BenchError):
        pump_bench.check_log("tran simulation(s) aborted\n")
    with pytest.raises(BenchError):
        pump_bench.check_log("Error: measure  t_trim_off  (WHEN) : out of interval\n")


def test_render():
    assert pump_bench.render("a {{X}} b {{X}}", {"X": 3}) == "a 3 b 3"
    with pytest.raises(BenchError):
        pump_bench.render("a {{X}} {{Y}}", {"X": 3})
    with pytest.raises(BenchError):
        pump_bench.render("a {{X}}", {"X": 3, "Z": 4})


def test_split_deck_garbled():
    with pytest.raises(BenchError):
        pump_bench.split_deck("title\n.control\n* trim search\ntran 1n 2n\n.endc\n.end\n")
    with pytest.raises(BenchError):
        pump_bench.split_deck("title\n" + pump_bench.DC_MARK + "\n.end\n")


def test_template_fills():
    text = pump_bench.TEMPLATE.read_text()
    deck = pump_bench.render(text, {
        "HEADER": "h", "NETLIST": "n", "INCLUDES": "", "STEP_CAP": "50p", "SKEW_CAP": "0f",
        "PD_SOURCE": "dc 0", "RESET_RELEASE": "20n", "SOLVER": "option klu",
        "START_TIME": "2.5u", "STOP_TIME": "5.9u", "COSIM": "c", "HALF": 0.9,
        "SWEEPS": pump_bench.sweep_block(VDD)})
    assert "dc vforce 0.6 1.2 0.01" in deck
    assert "vrst rst_n 0 pwl(0 0 20n 0 {20n+0.1n} {vdd})" in deck


def test_sweep_block_levels():
    lines = pump_bench.sweep_block(VDD).splitlines()
    start = lines.index("* code 5")
    block = lines[start:start + 20]
    assert "alter vf0 dc = 1.8" in block
    assert "alter vf1 dc = 0" in block
    assert "alter vf2 dc = 1.8" in block
    assert "alter vf3 dc = 0" in block
    up = block.index("wrdata up_5.txt i(vforce)")
    down = block.index("wrdata dn_5.txt i(vforce)")
    assert "alter vfup dc = 1.8" in block[:up] and "alter vfdn dc = 0" in block[:up]
    assert "alter vfup dc = 0" in block[up:down] and "alter vfdn dc = 1.8" in block[up:down]
    assert sum(line.startswith("dc ") for line in lines) == 32


def test_read_sweep(tmp_path):
    path = write(tmp_path, "up_3.txt", " 6.000000e-01  1.000000e-05\n 6.100000e-01  1.010000e-05\n")
    assert pump_bench.read_sweep(path) == [(0.6, 1e-5), (0.61, 1.01e-5)]


def test_read_sweep_bad(tmp_path):
    with pytest.raises(BenchError):
        pump_bench.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(BenchError):
        pump_bench.read_sweep(write(tmp_path, "e.txt", "\n"))
    with pytest.raises(BenchError):
        pump_bench.read_sweep(write(tmp_path, "g.txt", "0.6 1e-5 1e-5\n"))
    with pytest.raises(BenchError):
        pump_bench.read_sweep(write(tmp_path, "h.txt", "0.6 1q-5\n"))
    with pytest.raises(BenchError):
        pump_bench.read_sweep(write(tmp_path, "n.txt", "0.6 nan\n"))


def test_join_sweeps_sign():
    up = [(vcp, 10e-6) for vcp in GRID]
    down = [(vcp, -10.2e-6) for vcp in GRID]
    rows = pump_bench.join_sweeps(up, down)
    assert rows[0] == (0.6, 10e-6, 10.2e-6)
    assert pump_match_pct(rows) == pytest.approx(0.2 / 10.1 * 100, rel=1e-9)


def pump_match_pct(rows):
    return pump_bench.pump_match.match_pct(rows)


def test_join_sweeps_bad():
    up = [(vcp, 10e-6) for vcp in GRID]
    down = [(vcp, -10e-6) for vcp in GRID]
    with pytest.raises(BenchError):
        pump_bench.join_sweeps(up[:-1], down[:-1])
    shifted = [(vcp + 0.005, i) for vcp, i in down]
    with pytest.raises(BenchError):
        pump_bench.join_sweeps(up, shifted)
    with pytest.raises(BenchError):
        pump_bench.join_sweeps(up, [(vcp, 10e-6) for vcp, _ in down])
    with pytest.raises(BenchError):
        pump_bench.join_sweeps([(vcp, -10e-6) for vcp, _ in up], down)


def test_join_sweeps_pump_off():
    up = [(vcp, 6e-12) for vcp in GRID]
    down = [(vcp, -1.3e-12) for vcp in GRID]
    with pytest.raises(BenchError):
        pump_bench.join_sweeps(up, down)
    up = [(vcp, 10e-6) for vcp in GRID]
    with pytest.raises(BenchError):
        pump_bench.join_sweeps(up, down)


def test_trim_code_known():
    code, vcps = pump_bench.trim_result(trim_values((1, 0, 0, 1)), VDD)
    assert code == 9
    assert vcps == [0.95, 0.85, 0.92, 0.88]
    assert pump_bench.trim_result(trim_values((0, 1, 1, 0)), VDD)[0] == 6


def test_trim_code_must_follow_decisions():
    with pytest.raises(BenchError):
        pump_bench.trim_result(trim_values((1, 0, 0, 1), decisions=[0, 1, 0, 0]), VDD)


def test_trim_broken():
    values = trim_values()
    values["bit2"] = 0.9
    with pytest.raises(BenchError):
        pump_bench.trim_result(values, VDD)
    values = trim_values()
    del values["t_trim_off"]
    with pytest.raises(BenchError):
        pump_bench.trim_result(values, VDD)
    values = trim_values()
    values["t_ready"] = 11e-6
    with pytest.raises(BenchError):
        pump_bench.trim_result(values, VDD)
    values = trim_values()
    values["t_window_off"] = values["t_window_on"] + 33 * 20e-9
    with pytest.raises(BenchError):
        pump_bench.trim_result(values, VDD)
    values = trim_values()
    values["t_strobe4"] = 14e-6
    with pytest.raises(BenchError):
        pump_bench.trim_result(values, VDD)


def test_figures_known():
    result = pump_bench.figures(trim_values((1, 0, 1, 0)), tables(best=12), VDD)
    assert result["trimmed_code"] == 10
    assert result["best_code"] == 12
    assert result["code_distance"] == 2
    assert result["match_trimmed_pct"] == pytest.approx(0.03 / 1.015 * 100, rel=1e-9)
    assert result["match_untrimmed_pct"] == pytest.approx(0.05 / 1.025 * 100, rel=1e-9)
    assert result["match_best_pct"] == pytest.approx(0.01 / 1.005 * 100, rel=1e-9)
    assert [result[f"vcp_trim{bit}"] for bit in (3, 2, 1, 0)] == [0.95, 0.85, 0.92, 0.88]
    assert [result[f"vbp_window{bit}"] for bit in (3, 2, 1, 0)] == [0.81, 0.83, 0.82, 0.84]
    assert result["trim_skew_ps"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("best", [5, 11])
def test_figures_best_code_at_vref(best):
    result = pump_bench.figures(trim_values((1, 0, 0, 0)), tables_at_vref(best), VDD)
    assert result["best_code_vref"] == best
    assert result["vref_code_distance"] == abs(8 - best)


def test_figures_missing_window_bias():
    values = trim_values()
    del values["vbp3"]
    with pytest.raises(BenchError):
        pump_bench.figures(values, tables(best=8), VDD)


def test_trim_skew_sign_and_pairing():
    values = trim_values()
    values["tb1"], values["ta1"] = values["ta1"], values["tb1"]
    values["tb2"], values["ta2"] = values["ta2"] - 5e-12, values["tb2"] - 5e-12
    assert pump_bench.trim_skew_ps(values) == pytest.approx(-4.0, rel=1e-3)
    values = trim_values()
    values["tb1"] = values["ta1"] + 7.5e-9
    with pytest.raises(BenchError):
        pump_bench.trim_skew_ps(values)
    values = trim_values()
    del values["tb2"]
    with pytest.raises(BenchError):
        pump_bench.trim_skew_ps(values)


def test_ring_period_known():
    assert pump_bench.ring_period(trim_values()) == pytest.approx(15e-9, rel=1e-9)
    values = trim_values()
    values["ta2"], values["ta1"] = values["ta1"], values["ta2"]
    with pytest.raises(BenchError):
        pump_bench.ring_period(values)


def test_ring_period_against_the_ring_span():
    values = trim_values()
    values["ta2"] = values["ta1"] + 53e-9
    assert pump_bench.ring_period(values) == pytest.approx(53e-9, rel=1e-9)
    values["ta2"] = values["ta1"] + 54e-9
    with pytest.raises(BenchError):
        pump_bench.ring_period(values)
    values = trim_values()
    del values["t_ring_off"]
    with pytest.raises(BenchError):
        pump_bench.ring_period(values)


def test_figures_distance_either_side():
    assert pump_bench.figures(trim_values((0, 1, 0, 1)), tables(best=8), VDD)["code_distance"] == 3
    assert pump_bench.figures(trim_values((1, 0, 1, 1)), tables(best=8), VDD)["code_distance"] == 3


def test_figures_missing_code():
    partial = tables(best=8)
    del partial[15]
    with pytest.raises(BenchError):
        pump_bench.figures(trim_values(), partial, VDD)


def fake_run(tmp_path, monkeypatch, script, **options):
    """run() against a stand-in ngspice that executes script in the run folder."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    cosim = tmp_path / "ctrl_cosim.vvp"
    cosim.write_text("")
    netlist = write(tmp_path, "cells.spice", "".join(f".subckt {c} a b\n.ends\n"
                                                     for c in pump_bench.CELLS))
    work = tmp_path / "run"
    work.mkdir()
    monkeypatch.setattr(pump_bench, "COSIM", cosim)
    icarus = Path(shutil.which("iverilog")).parent
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:{icarus}:/usr/bin:/bin")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(work), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    return pump_bench.run(env, **options), work


def finished_output(tmp_path):
    """Shell lines that print a finished search and write every sweep file."""
    lines = [f"echo 'pump: {name} = {value!r}'" for name, value in trim_values().items()]
    lines.append("echo 'pump: sweeps = 1'")
    lines.append("echo 'pfd: reset_s = 1e-09'")
    up = "".join(f"{vcp} 1.0e-05\\n" for vcp in GRID)
    down = "".join(f"{vcp} -1.01e-05\\n" for vcp in GRID)
    for code in range(16):
        lines.append(f"printf '{up}' > up_{code}.txt")
        lines.append(f"printf '{down}' > dn_{code}.txt")
    return "\n".join(lines) + "\n"


def test_run_known(tmp_path, monkeypatch):
    result, work = fake_run(tmp_path, monkeypatch, finished_output(tmp_path))
    assert result["trimmed_code"] == 9
    assert result["match_trimmed_pct"] == pytest.approx(0.01 / 1.005 * 100, rel=1e-6)
    trim_deck, dc_deck = (work / "pump.sp").read_text(), (work / "pump_dc.sp").read_text()
    assert "dc vforce" in dc_deck and "dc vforce" not in trim_deck
    assert "tran 0.1n" in trim_deck and "tran 0.1n" not in dc_deck
    assert pump_bench.without_controller(trim_deck.split(".control")[0]) == dc_deck.split(".control")[0]
    assert "d_cosim" in trim_deck and "d_cosim" not in dc_deck

    # 85 cycles of 15 ns; the residual of -0.01/1.005 for 1 ns a cycle against 84/2 period steps
    assert result["model_offset_pct"] == pytest.approx(100 * 0.01 / 1.005 * 1e-9 * 2 / 84 / 15e-9, rel=1e-4)

    # awake start: pd low from the operating point and a controller with a 2-clk wake
    assert "vpdin pdin 0 dc 0" in trim_deck
    assert "option klu" in trim_deck and "tran 0.1n 2u 0 100p" in trim_deck
    assert "ctrl #(.T_WAKE(2)) core (" in (work / "ctrl_cosim_awake.sv").read_text()
    assert 'sim_args=["ctrl_cosim_awake.vvp"]' in trim_deck


def test_run_from_power_down(tmp_path, monkeypatch):
    result, work = fake_run(tmp_path, monkeypatch, finished_output(tmp_path), from_power_down=True,
                            solver="sparse", step_cap="50p")
    assert result["trimmed_code"] == 9
    trim_deck = (work / "pump.sp").read_text()
    assert "vpdin pdin 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)" in trim_deck
    assert "tran 0.1n 5.9u 0 50p" in trim_deck and "option klu" not in trim_deck
    assert 'sim_args=["ctrl_cosim.vvp"]' in trim_deck and (work / "ctrl_cosim.vvp").is_file()


def test_run_trim_past_stop(tmp_path, monkeypatch):
    script = finished_output(tmp_path).replace("t_trim_off = 1.97e-06", "t_trim_off = 2.5e-06")
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, script)


def test_run_without_reset_pulse(tmp_path, monkeypatch):
    script = finished_output(tmp_path).replace("echo 'pfd: reset_s = 1e-09'", "echo 'pfd: none'")
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, script)


def test_offset_params_sign_and_code(tmp_path):
    rows_low = [(vcp, 10e-6, 10.2e-6) for vcp in GRID]
    rows_high = [(vcp, 10.2e-6, 10e-6) for vcp in GRID]
    tables = {code: rows_low if code < 8 else rows_high for code in range(16)}
    records = dict(((name, index), value) for name, index, value in
                   pump_bench.offset_params(tables, 8, 1e-9, 15e-9))
    assert records[("pump_mismatch", 0)] == pytest.approx(-0.2 / 10.1)
    assert records[("pump_mismatch", 15)] == pytest.approx(0.2 / 10.1)
    assert records[("trim_code", 0)] == 8
    assert records[("icp_a", 0)] == pytest.approx(10.1e-6)
    assert records[("ring_freq_hz", 0)] == pytest.approx(1 / 15e-9)
    with pytest.raises(BenchError):
        pump_bench.offset_params(tables, 8, 0.0, 15e-9)


def test_model_offset_garbled(tmp_path):
    with pytest.raises(BenchError):
        pump_bench.model_offset_pct(tmp_path, [("icp_a", 0, 1e-5)])


def test_run_missing_sweep(tmp_path, monkeypatch):
    script = finished_output(tmp_path) + "rm dn_7.txt\n"
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, script)


def test_run_aborted(tmp_path, monkeypatch):
    script = finished_output(tmp_path) + "echo 'doAnalyses: TRAN:  Timestep too small'\n"
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, script)


def test_run_unfinished_trim(tmp_path, monkeypatch):
    script = finished_output(tmp_path).replace("echo 'pump: t_trim_off", "echo 'nothing")
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, script)


def test_run_ngspice_exit(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        fake_run(tmp_path, monkeypatch, finished_output(tmp_path) + "exit 1\n")


def test_command_without_environment(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pump_bench.py")],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_includes_levels_above_and_missing_cell(tmp_path):
    netlist = write(tmp_path, "cells.spice", ".subckt cp_inv a y\n.ends\n.SUBCKT cp a b\n.ends\n")
    with pytest.raises(BenchError, match="pfd"):
        pump_bench.includes(netlist)
    full = write(tmp_path, "full.spice", "".join(f".subckt {c} a\n.ends\n" for c in pump_bench.CELLS))
    assert [Path(line.split()[1]).name for line in pump_bench.includes(full).splitlines()] == [
        "mux64.sp", "array.sp", "array_trim.sp"]


def rendered_template():
    return pump_bench.render(pump_bench.TEMPLATE.read_text(), {
        "HEADER": "h", "NETLIST": "n", "INCLUDES": "", "STEP_CAP": "100p", "SKEW_CAP": "0f",
        "PD_SOURCE": "dc 0", "RESET_RELEASE": "20n", "SOLVER": "option klu",
        "START_TIME": "0.12u", "STOP_TIME": "2u", "COSIM": "c", "HALF": 0.9,
        "SWEEPS": pump_bench.sweep_block(VDD)})


def test_dc_deck_has_no_controller():
    trim_deck, dc_deck = pump_bench.split_deck(rendered_template())
    assert "d_cosim" in trim_deck and "tran " in trim_deck
    assert "d_cosim" not in dc_deck and "actrl" not in dc_deck and "tran " not in dc_deck
    lines = dc_deck.splitlines()
    for net in ("d_en0", "d_trim_mode", "d_pfd_en", "d_cp3", "d_cp0", "d_cp_rst", "d_latch_clk", "d_ready"):
        assert f"alow_{net} {net} ctrl_absent" in lines
    assert "alow_d_en1 d_en1 ctrl_absent" not in lines
    assert any(line.startswith("adac [d_en0") for line in lines)
    assert "ren0 o_en0 en0 500" in lines
    assert dc_deck.count("dc vforce") == 32


def test_dc_deck_controller_garbled():
    deck = rendered_template()
    with pytest.raises(BenchError):
        pump_bench.without_controller(deck.replace("* controller outputs behind", "* drivers"))
    with pytest.raises(BenchError):
        pump_bench.without_controller(deck.replace("adac [", "bdac ["))
    with pytest.raises(BenchError):
        pump_bench.without_controller(deck.replace("d_cosim", "d_other"))
