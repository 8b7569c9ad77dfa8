"""The controller's trim search on pfd, cp and latch, then the pump's dc match in the same run."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import locked_run  # noqa: E402
import pump_match  # noqa: E402

TEMPLATE = ROOT / "benches" / "pump" / "pump.sp"
COSIM = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
RTL = [ROOT / "rtl" / "ctrl.sv", ROOT / "rtl" / "ctrl_cosim.sv"]
DC_MARK = "* controller and pfd lifted off the pump"
CONTROLLER_MARK = "* controller\n"
OUTPUTS_MARK = "* controller outputs behind"
CELLS = ["pfd", "cp", "latch", "mux2", "ro", "ro_load", "vbulk_gen"]
LEVELS_ABOVE = ["mux64.sp", "array.sp"]
REDUCED_ARRAY = ROOT / "benches" / "lib" / "array_trim.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")

# The bench starts awake, with pd low at the operating point and a controller image whose
# wake lasts WAKE_CLK clk, and stops after the last trim strobe. Only this bench uses that
# image; the wake itself is run in the whole bench. A run from power-down, with the product's
# controller and the timing of the full sequence, is kept for comparison.
WAKE_CLK = 2
AWAKE = {"pd_source": "dc 0", "reset_release": 20e-9, "start_time": 0.12e-6, "stop_time": 2.0e-6}
FROM_POWER_DOWN = {"pd_source": "pwl(0 {vdd} 200n {vdd} 200.1n 0)", "reset_release": 100e-9,
                   "start_time": 2.5e-6, "stop_time": 5.9e-6}

# the trim no longer resolves edges, since the pfd holds both sources on through the window;
# the cap is the convergence run's
STEP_CAP = "100p"
SOLVERS = {"klu": "option klu", "sparse": "* ngspice's default sparse solver"}

# a window is the arm clk and N_TRIM clk of integration
CLK_PERIOD = 20e-9
N_TRIM = 16
SWEEP = (0.6, 1.2, 0.01)
CODES = range(16)

# the model's comparison offset is taken at vref, with the drawn integrator's value
MODEL_VREF = 0.9
MODEL_CINT = 0.34e-12

# below this the pump was off or not forced (icp is about 10 ua)
MIN_CURRENT = 2e-6

# ngspice keeps going after these, so the log is searched for them
FAILURES = ("simulation(s) aborted", "timestep too small", "singular matrix", "error:",
            "no such vector", "fatal")

class BenchError(Exception):
    pass


def render(template, fields):
    """The deck with each {{NAME}} replaced; raises if one is left or unknown."""
    text = template
    for name, value in fields.items():
        key = "{{" + name + "}}"
        if key not in text:
            raise BenchError(f"the deck template has no {key}")
        text = text.replace(key, str(value))
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise BenchError(f"the deck template still holds {', '.join(sorted(set(left)))}")
    return text


def sweep_block(vdd):
    """Control lines for the up-only and down-only dc sweeps at every code."""
    start, stop, step = SWEEP
    steering = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    lines = []
    for code in CODES:
        lines.append(f"* code {code}")
        for bit in range(4):
            level = vdd if code >> bit & 1 else 0
            lines.append(f"alter vf{bit} dc = {level}")
        for side, levels in steering.items():
            for source, level in zip(("vfup", "vfupb", "vfdn", "vfdnb"), levels):
                lines.append(f"alter {source} dc = {level}")
            lines.append(f"dc vforce {start} {stop} {step}")
            lines.append(f"wrdata {side}_{code}.txt i(vforce)")
        lines.append("")
    return "\n".join(lines)


def check_log(text):
    """Raises on any ngspice failure message in the run's output."""
    for line in text.splitlines():
        lower = line.lower()
        for failure in FAILURES:
            if failure in lower:
                raise BenchError(f"ngspice: {line.strip()}")


def parse_values(text, tag="pump"):
    """Values printed as 'TAG: NAME = NUMBER'; raises on a garbled or non-finite one."""
    values = {}
    for line in text.splitlines():
        if not line.startswith(tag + ":"):
            continue
        found = re.match(rf"^{tag}: (\w+) = (\S+)\s*$", line.strip())
        if not found:
            raise BenchError(f"garbled line {line.strip()!r}")
        name, field = found.groups()
        try:
            number = float(field)
        except ValueError:
            raise BenchError(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {field!r}")
        values[name] = number
    return values


def need(values, names):
    """The named values in order; raises if one is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not measured: {', '.join(missing)}")
    return [values[name] for name in names]


def read_sweep(path):
    """(vcp, current) rows of a two-column wrdata file; raises on a missing, empty or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name}:{number}: expected 2 columns, got {line.strip()!r}")
        try:
            vcp, current = (float(x) for x in fields)
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(vcp) and math.isfinite(current)):
            raise BenchError(f"{path.name}:{number}: not finite in {line.strip()!r}")
        rows.append((vcp, current))
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def join_sweeps(up, down):
    """Rows (vcp, i_up, i_dn) from the source current of the up-only and down-only sweeps.

    The forcing source takes the up current in and gives the down current out, so i_dn is the
    negative of its reading. The sweeps must span the output range on one grid, and a pump that
    delivers less than MIN_CURRENT either way fails the run.
    """
    start, stop, step = SWEEP
    expected = round((stop - start) / step) + 1
    if len(up) != expected or len(down) != expected:
        raise BenchError(f"expected {expected} sweep points, got {len(up)} up and {len(down)} down")
    rows = []
    for (vcp_up, i_up), (vcp_dn, i_dn) in zip(up, down):
        if abs(vcp_up - vcp_dn) > step / 100:
            raise BenchError(f"sweep grids differ at {vcp_up} and {vcp_dn}")
        if min(i_up, -i_dn) < MIN_CURRENT:
            raise BenchError(f"pump current {i_up:.3g} A up and {-i_dn:.3g} A down at {vcp_up} V")
        rows.append((vcp_up, i_up, -i_dn))
    if abs(rows[0][0] - start) > step / 100 or abs(rows[-1][0] - stop) > step / 100:
        raise BenchError(f"sweep runs {rows[0][0]} to {rows[-1][0]} V, not {start} to {stop} V")
    return rows


def logic_bit(name, volts, vdd):
    """1 or 0 from a logic level; raises on a level between the rails' tenths."""
    if volts > 0.9 * vdd:
        return 1
    if volts < 0.1 * vdd:
        return 0
    raise BenchError(f"{name} sits at {volts:.3f} V, neither level")


def trim_result(values, vdd):
    """(code read at the end of the trim, vcp at each strobe, MSB first); raises on a broken search."""
    names = ["t_ready", "t_trim_on", "t_trim_off", "t_strobe4", "t_window_on", "t_window_off"]
    names += [f"vcp{k}" for k in range(1, 5)] + [f"dec{k}" for k in range(1, 5)]
    names += [f"bit{k}" for k in range(4)]
    need(values, names)
    if values["t_ready"] >= values["t_trim_on"]:
        raise BenchError(f"ready came at {values['t_ready'] * 1e6:.2f} us, after the trim began")
    if not values["t_trim_on"] < values["t_strobe4"] < values["t_trim_off"]:
        raise BenchError("the four trim strobes do not lie inside the trim")
    window_clk = (values["t_window_off"] - values["t_window_on"]) / CLK_PERIOD
    if abs(window_clk - (N_TRIM + 1)) > 1:
        raise BenchError(f"first trim window lasts {window_clk:.1f} clk")

    code = sum(logic_bit(f"bit{k}", values[f"bit{k}"], vdd) << k for k in range(4))

    # each strobe's decision clears (dec=1) or keeps its bit, MSB first
    decided = sum((1 - logic_bit(f"dec{k}", values[f"dec{k}"], vdd)) << (4 - k) for k in range(1, 5))
    if decided != code:
        raise BenchError(f"code read {code} does not follow the latch decisions ({decided})")
    return code, [values[f"vcp{k}"] for k in range(1, 5)]


def ring_period(values):
    """Ring a0's period in the first trim window, from its rising edges 1 and 2.

    The ring runs a few clk of the window only. Its second rise leaves the enable gate at most
    1.5 periods after the enable, and an edge launched after the ring stops is not a period's.
    """
    need(values, ["ta1", "ta2", "t_ring_on", "t_ring_off"])
    period = values["ta2"] - values["ta1"]
    if period <= 0:
        raise BenchError(f"ring edges out of order: {values['ta1']} and {values['ta2']}")
    span = values["t_ring_off"] - values["t_ring_on"]
    if 1.5 * period >= span:
        raise BenchError(f"a ring period of {period * 1e9:.1f} ns does not launch its second rise "
                         f"within the {span * 1e9:.1f} ns that the ring runs in trim")
    return period


def trim_skew_ps(values):
    """Mean lag of b behind a at the pfd in trim, over two edge pairs; raises on an edge off its pair."""
    need(values, ["ta1", "ta2", "tb1", "tb2"])
    lags = [values["tb1"] - values["ta1"], values["tb2"] - values["ta2"]]
    period = ring_period(values)
    if any(abs(lag) > period / 4 for lag in lags):
        raise BenchError(f"trim edges of a and b do not pair up: lags {lags}, period {period}")
    return 1e12 * sum(lags) / len(lags)


def window_bias(values):
    """The up source's bias node at the start of each trim window, MSB first."""
    return need(values, [f"vbp{k}" for k in range(1, 5)])


def figures(values, tables, vdd):
    """The bench's figures in print order, from the ngspice values and the code's dc rows."""
    code, vcps = trim_result(values, vdd)
    missing = [c for c in CODES if c not in tables]
    if missing:
        raise BenchError(f"no dc sweep for codes {missing}")
    best, _ = pump_match.best_code(tables)
    best_vref = pump_match.best_code_at(tables, MODEL_VREF)
    result = {
        "match_trimmed_pct": pump_match.match_pct(tables[code]),
        "match_untrimmed_pct": pump_match.match_pct(tables[8]),
        "trimmed_code": code,
        "best_code_vref": best_vref,
        "best_code": best,
        "vref_code_distance": abs(code - best_vref),
        "code_distance": abs(code - best),
        "match_best_pct": pump_match.match_pct(tables[best]),
        "trim_skew_ps": trim_skew_ps(values),
    }
    for bit, vcp in zip((3, 2, 1, 0), vcps):
        result[f"vcp_trim{bit}"] = vcp
    for bit, vbp in zip((3, 2, 1, 0), window_bias(values)):
        result[f"vbp_window{bit}"] = vbp
    return result


def mismatch_at(rows, vcp):
    """(i_up - i_dn) / mean at the row nearest vcp."""
    near, i_up, i_dn = min(rows, key=lambda row: abs(row[0] - vcp))
    if abs(near - vcp) > SWEEP[2]:
        raise BenchError(f"no sweep point near {vcp} V")
    return (i_up - i_dn) / ((i_up + i_dn) / 2), (i_up + i_dn) / 2


def offset_params(tables, code, reset_s, period):
    """The model's records for the comparison offset of this sample, at vcp = vref.

    The start offset is left at zero, which gives the window's phase the least help
    against the pump, and the latch offset is not part of this bench.
    """
    if period <= 0 or reset_s <= 0:
        raise BenchError(f"ring period {period} s or reset pulse {reset_s} s not positive")
    mismatch = {c: mismatch_at(rows, MODEL_VREF)[0] for c, rows in tables.items()}
    icp = mismatch_at(tables[code], MODEL_VREF)[1]
    records = [("clk_period_s", 0, 20e-9), ("icp_a", 0, icp), ("cint_f", 0, MODEL_CINT),
               ("reset_pulse_s", 0, reset_s), ("start_cycles", 0, 0.0), ("ring_freq_hz", 0, 1 / period),
               ("latch_offset_v", 0, 0.0), ("eval_clk", 0, 64), ("trim_code", 0, code)]
    records += [("pump_mismatch", c, mismatch[c]) for c in CODES]
    return records


def model_offset_pct(work, records):
    """Runs the model's offset equation on the records; returns its offset_pct."""
    lines = [f"{name} {index} {value:.10g}" for name, index, value in records]
    (work / "offset.params").write_text("\n".join(lines) + "\n")
    image = work / "offset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image),
                            str(ROOT / "model" / "cunora_offset.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), "+params=offset.params"], cwd=work,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (work / "offset.log").write_text(output)
    found = re.search(r"^offset_pct = (\S+)$", output, re.M)
    if done.returncode != 0 or "FATAL" in output or not found:
        raise BenchError(f"model offset run failed: {output.strip()[-300:]}")
    value = float(found.group(1))
    if not math.isfinite(value):
        raise BenchError(f"model offset {found.group(1)}")
    return value


def reset_pulse(env, work):
    """The pfd's reset pulse in evaluation, from the puf_model bench's pfd deck on this sample."""
    import puf_model
    deck = puf_model.pfd_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]))
    return need(run_deck(work, "pfd", deck, "pfd"), ["reset_s"])[0]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def includes(netlist):
    """Include lines for the levels above the cells; raises if a listed cell is not in the netlist."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError(f"not in the bench's netlist: {', '.join(missing)}")
    lines = [f".include {ROOT / 'spice' / name}" for name in LEVELS_ABOVE]
    lines.append(f".include {REDUCED_ARRAY}")
    return "\n".join(lines)


def split_deck(deck):
    """(trim deck, dc deck) from one rendered deck, both with its netlist.

    The dc sweeps run in a process of their own. In one CI run the dc sweeps that followed the
    co-simulated trim hung for 40 minutes at one code, while the same sweeps in a fresh process
    gave the same currents to the last digit.
    """
    head, found, control = deck.partition(".control\n")
    setup, found_trim, rest = control.partition("* trim search\n")
    trim, found_dc, sweeps = rest.partition(DC_MARK)
    if not (found and found_trim and found_dc):
        raise BenchError("the pump deck lacks its .control, trim search or dc part")
    trim_deck = head + ".control\n" + setup + "* trim search\n" + trim + ".endc\n.end\n"
    dc_deck = without_controller(head) + ".control\n" + setup + DC_MARK + sweeps
    return trim_deck, dc_deck


def without_controller(netlist):
    """The netlist with the co-simulated controller replaced by digital pull-downs on the nets
    that the output bridge reads.

    Every dc analysis sets up a co-simulation of its own, 32 a run. In a clean-clone CI run one
    such set-up deadlocked: ngspice waited in the co-simulation's set-up for an Icarus thread that
    waited in turn, with no CPU used, until the bench's time-out. The dc part lifts the
    controller's outputs off behind 1e12 ohm and forces every line itself, so it needs no
    controller. The bridges stay, so that each operating point is solved with the event-driven
    devices as before (without them every sweep point fell back to gmin stepping).
    """
    head, found, rest = netlist.partition(CONTROLLER_MARK)
    block, found_end, tail = rest.partition(OUTPUTS_MARK)
    if not (found and found_end):
        raise BenchError("the pump deck lacks its controller block")
    bridges = re.findall(r"^adac\s*\[([^\]]*)\]", block, re.MULTILINE)
    cosim = re.search(r"^actrl\b.*?ctrl_model\n\.model ctrl_model d_cosim [^\n]*\n", block,
                      re.MULTILINE | re.DOTALL)
    if len(bridges) != 1 or cosim is None:
        raise BenchError("the pump deck's controller block has no single output bridge and co-simulation")
    nets = bridges[0].replace("\n+", " ").split()
    pulls = [f"alow_{net} {net} ctrl_absent" for net in nets]
    pulls.append(".model ctrl_absent d_pulldown(load=1f)")
    text = (head + CONTROLLER_MARK + block[:cosim.start()]
            + "* controller left out of the dc part, the bridge's inputs pulled low\n"
            + "\n".join(pulls) + "\n" + block[cosim.end():] + OUTPUTS_MARK + tail)
    if "d_cosim" in text:
        raise BenchError("a co-simulation is left in the dc part")
    return text


def run_deck(work, name, text, tag="pump"):
    """Runs one deck in work; raises on an exit code or an ngspice failure; returns its tagged values."""
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}, see {name}.log")
    check_log(output)
    return parse_values(output, tag)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def awake_image(work):
    """A controller image in work whose wake lasts WAKE_CLK clk; raises if the build fails."""
    wrapper = RTL[1].read_text()
    instance = "  ctrl core ("
    if wrapper.count(instance) != 1:
        raise BenchError(f"{RTL[1].name} does not instantiate ctrl as core exactly once")
    source = work / "ctrl_cosim_awake.sv"
    source.write_text(wrapper.replace(instance, f"  ctrl #(.T_WAKE({WAKE_CLK})) core ("))
    image = work / "ctrl_cosim_awake.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL[0]), str(source)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog: {built.stderr.strip()}")
    return image


def run(env, skew_ff=0.0, from_power_down=False, solver="klu", step_cap=STEP_CAP):
    corner = env["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    if solver not in SOLVERS:
        raise BenchError(f"unknown solver {solver}")
    vdd = float(env["SIGNOFF_VDD"])
    work = Path(env["SIGNOFF_DIR"])
    if from_power_down:
        if not COSIM.is_file():
            raise BenchError(f"{COSIM.relative_to(ROOT)} is missing (make rtl)")
        timing, image = FROM_POWER_DOWN, COSIM
    else:
        timing, image = AWAKE, awake_image(work)

    deck = render(TEMPLATE.read_text(), {
        "HEADER": env["SIGNOFF_HEADER"],
        "NETLIST": env["SIGNOFF_NETLIST"],
        "INCLUDES": includes(env["SIGNOFF_NETLIST"]),
        "PD_SOURCE": timing["pd_source"],
        "RESET_RELEASE": f"{timing['reset_release'] * 1e9:g}n",
        "SOLVER": SOLVERS[solver],
        "STEP_CAP": step_cap,
        "SKEW_CAP": f"{skew_ff}f",
        "START_TIME": f"{timing['start_time'] * 1e6:g}u",
        "STOP_TIME": f"{timing['stop_time'] * 1e6:g}u",
        "COSIM": locked_run.cosim_image(image, work),
        "HALF": vdd / 2,
        "SWEEPS": sweep_block(vdd),
    })
    for stale in list(work.glob("up_*.txt")) + list(work.glob("dn_*.txt")):
        stale.unlink()
    trim_deck, dc_deck = split_deck(deck)
    before = child_cpu()
    values = run_deck(work, "pump", trim_deck)
    trim_cpu = child_cpu() - before
    if values.get("t_trim_off", math.inf) >= timing["stop_time"]:
        raise BenchError("the trim did not end before the stop time")
    need(run_deck(work, "pump_dc", dc_deck), ["sweeps"])
    print(f"cpu time: trim transient {trim_cpu:.0f} s, dc sweeps {child_cpu() - before - trim_cpu:.0f} s",
          file=sys.stderr)

    tables = {code: join_sweeps(read_sweep(work / f"up_{code}.txt"),
                                read_sweep(work / f"dn_{code}.txt")) for code in CODES}
    result = figures(values, tables, vdd)

    # comparison offset through the model, at the found code and the ring's period in trim
    records = offset_params(tables, result["trimmed_code"], reset_pulse(env, work), ring_period(values))
    result["model_offset_pct"] = model_offset_pct(work, records)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--skew-ff", type=float, default=0.0,
                        help="bench capacitor on the pfd's a input, for the skew run")
    parser.add_argument("--from-power-down", action="store_true",
                        help="start in power-down with the product's wake, for comparison")
    parser.add_argument("--solver", choices=sorted(SOLVERS), default="klu")
    parser.add_argument("--step-cap", default=STEP_CAP, help="step cap of the trim transient")
    args = parser.parse_args(argv)
    try:
        result = run(environment(), args.skew_ff, args.from_power_down, args.solver, args.step_cap)
    except (BenchError, ValueError, OSError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
