"""Whole bench: the analog run and the controller's gate-level run side by side, one supply current."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import locked_run  # noqa: E402

MAIN = ROOT / "benches" / "whole.sp"
CTRL = ROOT / "benches" / "lib" / "whole_ctrl.sp"
COSIM = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"

MAIN_FIGURES = ["bit_errors", "idd_analog_ua", "trim_code", "bit_pair0", "bit_pair1", "ready_us",
                "df_pair0_pct", "df_pair1_pct", "start_pair0_ps", "start_pair1_ps",
                "gathered_pair0_ps", "gathered_pair1_ps", "edge_margin_ns", "vcp_trim3", "vcp_trim2", "vcp_trim1",
                "vcp_trim0", "vcp_pair0", "vcp_pair1", "eval_start_us", "eval_stop_us"]
CTRL_FIGURES = ["idd_ctrl_ua", "idle_ctrl_ua", "ctrl_ready_us", "ctrl_eval_start_us", "ctrl_eval_stop_us"]

# one clk period; the two runs share the host's clock, so their windows must agree to within it
WINDOW_TOLERANCE_US = 0.02

# the evaluating-current row is bounded at the typical corner only, and the gate run costs about
# half of the analog one, so the other corners run the analog deck alone
GATE_CORNERS = ("tt",)


class BenchError(Exception):
    pass


def check_edges(main):
    """The pair figures come from edges inside each pair's own window."""
    if main["edge_margin_ns"] <= 0:
        raise BenchError(f"a ring's last measured rise is {-main['edge_margin_ns']:.1f} ns past the end "
                         "of its window, so the pair figures hold the next pair's edges")
    return main


def combine(main, ctrl):
    """The bench's figures: the analog run's, the gates' current, and their sum over the same window."""
    for edge in ("start", "stop"):
        analog = main[f"eval_{edge}_us"]
        gates = ctrl[f"ctrl_eval_{edge}_us"]
        if abs(analog - gates) > WINDOW_TOLERANCE_US:
            raise BenchError(f"evaluation window {edge} at {analog:.4f} us in the analog run "
                             f"but {gates:.4f} us in the gate run")
    if main["idd_analog_ua"] <= 0 or ctrl["idd_ctrl_ua"] <= 0:
        raise BenchError("a supply current is not positive: "
                         f"{main['idd_analog_ua']} uA analog, {ctrl['idd_ctrl_ua']} uA gates")
    figures = dict(main)
    figures.update(ctrl)
    figures["idd_eval_ua"] = main["idd_analog_ua"] + ctrl["idd_ctrl_ua"]
    return figures


def runs_gates(corner, ctrl_only=False):
    """Whether this corner's run includes the controller's gate-level deck."""
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    return ctrl_only or corner in GATE_CORNERS


def ctrl_deck(header, netlist, pdk_root, step_cap=None, dec_level=None):
    text = locked_run.build_deck(CTRL.read_text(), header, netlist, ROOT, pdk_root)
    if step_cap is not None:
        text = replace_once(text, "set step_cap = 1n", f"set step_cap = {step_cap}")
    if dec_level is not None:
        text = replace_once(text, ".param dec_level = 0", f".param dec_level = {dec_level}")
    return text


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the deck does not hold {old!r} exactly once")
    return text.replace(old, new)


def start(work, name, text):
    (work / f"{name}.sp").write_text(text)
    log = open(work / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT), log


def finish(work, name, process, names):
    code = process.wait()
    output = (work / f"{name}.log").read_text()
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {name}, see {name}.log")
    try:
        return locked_run.parse_figures(output, names)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ctrl-only", action="store_true", help="run the gate deck alone")
    parser.add_argument("--step-cap", help="the gate deck's step cap, for its convergence run")
    parser.add_argument("--dec-level", type=float, help="dec held at this share of vdd in the gate deck")
    args = parser.parse_args(argv)

    runs = {}
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        pdk_root = os.environ.get("PDK_ROOT")
        (work / ".spiceinit").write_text(locked_run.SPICEINIT)

        gates = runs_gates(os.environ.get("SIGNOFF_CORNER"), args.ctrl_only)

        # both runs at once, since the gate run is a fraction of the analog one
        if gates:
            runs["ctrl"] = start(work, "ctrl", ctrl_deck(header, netlist, pdk_root, args.step_cap, args.dec_level))
        if not args.ctrl_only:
            if not COSIM.is_file():
                raise BenchError(f"{COSIM.relative_to(ROOT)} is missing (make rtl)")
            deck = locked_run.build_deck(MAIN.read_text(), header, netlist, ROOT)
            runs["whole"] = start(work, "whole", replace_once(deck, "{{COSIM}}", locked_run.cosim_image(COSIM, work)))
        ctrl = finish(work, "ctrl", runs["ctrl"][0], CTRL_FIGURES) if gates else None
        if args.ctrl_only:
            figures = ctrl
        else:
            main_figures = check_edges(finish(work, "whole", runs["whole"][0], MAIN_FIGURES))
            figures = combine(main_figures, ctrl) if gates else main_figures
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"whole_run.py: {error}", file=sys.stderr)
        return 1
    finally:
        for process, log in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # the whole runs are the longest of a CI run and set its length
    locked_run.raise_priority("whole_run.py")
    sys.exit(main())
