"""Runs ctrl through the kit's stock OpenROAD flow on sky130hd, and prints its figures.

    python3 flow/flow.py [--work DIR] [--reuse]

violations is the detailed router's DRC count plus the antenna nets left after
routing; slack_slow_ns and slack_fast_ns are the worst setup or hold slack of
the routed design with its extracted parasitics and the 5% derate of the SDC.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import gate_netlist  # noqa: E402

LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GATES = ROOT / "benches/lib/ctrl_gates.sp"

# the flow repairs slow and fast; the cold slow and hot fast libraries are timed as well
SCENES = {"slow": "ss_100C_1v60", "slow_cold": "ss_n40C_1v60",
          "fast": "ff_n40C_1v95", "fast_hot": "ff_100C_1v95"}
SLOW = ("slow", "slow_cold")
FAST = ("fast", "fast_hot")

ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
STA_LINE = re.compile(r"^sta (\w+) (max|min) (\S+)\s*$")


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"no {what} line in the routing log")
    return int(found[-1])


def route_violations(log_text):
    """DRC violations after the last router iteration and antenna violations after routing."""
    drc = last_count(ROUTE_DRC, log_text, "DRC count")
    nets = last_count(ANTENNA_NETS, log_text, "antenna net count")
    pins = last_count(ANTENNA_PINS, log_text, "antenna pin count")
    return drc, nets, pins


def parse_sta(output, scenes):
    """Worst slack of each scene and check type, in ns; every one must be there."""
    slacks = {}
    for line in output.splitlines():
        match = STA_LINE.match(line.strip())
        if match:
            scene, delay, value = match.groups()
            try:
                slacks[scene, delay] = float(value)
            except ValueError:
                raise ValueError(f"slack not a number: {line.strip()!r}") from None
    missing = [f"{scene} {delay}" for scene in scenes for delay in ("max", "min")
               if (scene, delay) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, scenes):
    return min(slacks[scene, delay] for scene in scenes for delay in ("max", "min"))


def run_flow(work, environment):
    result = subprocess.run(
        ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={HERE}/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish"],
        cwd=work, env=environment, capture_output=True, text=True)
    (work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"the stock flow failed (exit {result.returncode}), see {work}/flow.log")


def run_sta(work, results, environment):
    pdk = environment["PDK_ROOT"]
    scenes = " ".join(f"{name} {pdk}/{LIB.format(lib)}" for name, lib in SCENES.items())
    environment = dict(environment, FLOW_RESULTS=str(results), FLOW_SCENES=scenes,
                       FLOW_SDC=str(HERE / "ctrl.sdc"), FLOW_OUT=str(work))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(HERE / "sta.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "sta.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error)", output, re.MULTILINE):
        raise ValueError(f"timing run failed, see {work}/sta.log")
    return parse_sta(output, SCENES)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="folder for the flow (default: build/flow, or under SIGNOFF_DIR)")
    parser.add_argument("--reuse", action="store_true", help="read the last run in --work again")
    args = parser.parse_args(argv)

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ValueError(f"{name} is not set")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(args.work or (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow"))
    work = work.resolve()
    environment = dict(os.environ, CUNORA_ROOT=str(ROOT), TMPDIR="/tmp")

    # abc hangs where TMPDIR is long, so the flow gets /tmp
    if not args.reuse:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run_flow(work, environment)

    base = "sky130hd/ctrl/base"
    results = work / "results" / base
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise ValueError(f"the flow left no {name}")
    route_log = work / "logs" / base / "5_2_route.log"
    drc, antenna_nets, antenna_pins = route_violations(route_log.read_text())
    slacks = run_sta(work, results, environment)

    for (scene, delay), value in sorted(slacks.items()):
        kind = "setup" if delay == "max" else "hold"
        print(f"worst {kind} slack at {scene} ({SCENES[scene]}): {value:.3f} ns")
    print(f"routing DRC {drc}, antenna nets {antenna_nets}, antenna pins {antenna_pins}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")

    print(f"violations = {drc + antenna_nets}")
    print(f"slack_slow_ns = {worst(slacks, SLOW):.4f}")
    print(f"slack_fast_ns = {worst(slacks, FAST):.4f}")

    cells = Path(environment["PDK_ROOT"]) / CELLS
    text = gate_netlist.convert((work / "ctrl_cells.v").read_text(),
                                gate_netlist.read_cell_pins(cells.read_text()))
    if not GATES.is_file() or GATES.read_text() != text:
        (work / "ctrl_gates.sp").write_text(text)
        raise ValueError(f"{GATES.relative_to(ROOT)} does not match this flow's netlist "
                         f"({work}/ctrl_gates.sp); the power-down deck would hold stale gates")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
