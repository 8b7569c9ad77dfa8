"""Block simulations at the corner, the fits of the real-number model, then its response statistics."""
import contextlib
import heapq
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from pump_bench import BenchError, need, parse_values, run_deck  # noqa: E402

CELLS = ["ro", "ro_load", "mux2", "vbulk_gen", "pfd", "cp", "latch"]
MODEL_SOURCES = [ROOT / "model" / "puf_stats.sv"]

# a lone ring's frequency holds to 0.1% at 25 ps, but a pair's df/f needs a finer cap
# (draw_step bench): on the 33 MHz ring 20 ps holds a pair's df/f within 0.0053% of 10 ps
STEP_CAP = "25p"
DRAW_STEP_CAP = "20p"

# frequency fit grid, the response points, and points that no fit uses
FIT_TEMPS = (-40, 0, 25, 85, 125)
SUPPLIES = (1.62, 1.8, 1.98)
GRID = [(temp, vdd) for vdd in SUPPLIES for temp in FIT_TEMPS]
ENROL = (25, 1.8)
DRAW_GRID = [(temp, vdd) for vdd in SUPPLIES for temp in (-40, 25, 125)]
CHECKS = [(50, 1.7), (-10, 1.9), (100, 1.65)]
# the ring deck's points after the enrolment one, in three decks of about the same simulated time
# (a point's time goes as the supply's inverse cube)
RING_GROUPS = (tuple((temp, 1.62) for temp in FIT_TEMPS),
               tuple((temp, 1.8) for temp in FIT_TEMPS if (temp, 1.8) != ENROL) + ((100, 1.65), (50, 1.7)),
               tuple((temp, 1.98) for temp in FIT_TEMPS) + ((-10, 1.9),))

# mismatch draws: each seed's pairs kept over the draw grid, its points in one deck a supply
DRAW_SEEDS = (101, 102, 103)
PAIRS_PER_DECK = 2
DRAW_SPLIT = ((0, 1, 2), (3, 4, 5), (6, 7, 8))
# ngspice runs of one bench run at once, draw decks and every other deck alike
DRAW_DECKS_AT_ONCE = 6
# simulated time of a draw point at each supply, whatever the ring's speed. The first rising edge
# and two whole periods after it fit with about 10% to spare at -40 c in ss.
DRAW_TIME = {1.62: 160e-9, 1.8: 125e-9, 1.98: 105e-9}
LATCH_SEED = 201
LATCHES = 4
LATCH_STEPS = 13
LATCH_SPAN = 0.06
# each strobe's transient caps its step at this: 5, 10 and 20 ps gave the same trip points to one
# bisection step (15 uV) at tt, ss_cold and ff_hot (step convergence record)
LATCH_STEP_CAP = "20p"
PUMP_SEEDS = (301, 302, 303, 304)
MODEL_SEED = 20261
INSTANCES = 32
# enough instances that the worst point's mean rate has a standard error under 0.2 points
BER_INSTANCES = 1024
BER_SPREAD_LIMIT = 0.2

# production trim of vbulk: the code whose forward bias is nearest the target at 25 c, 1.8 v
FBB_TARGET = 0.18

# product timing
CLK_PERIOD = 20e-9
N_EVAL = 64
N_TRIM = 16
N_SCREEN = 8
VREF = 0.9

# switch-edge deck, both pfd inputs from one source near the ring's period
EDGE_PERIOD = 30e-9
EDGE_CYCLES = 8
EDGE_MEASURED = 4

# flicker is integrated from one cycle in ten years, since a read can come a product life after
# enrolment and only noise slower than that acts alike on both, up to the evaluation window's own
# rate, above which it averages out within one window
FLICKER_LOW_HZ = 1 / (10 * 365.25 * 86400)
FLICKER_HIGH_HZ = 1 / (N_EVAL * CLK_PERIOD)

# screening masks pairs whose level is below that of a pair 0.15 sigma from zero (about 1/8)
SCREEN_SIGMAS = 0.15

# transitions of a period: 31 stages, each rising and falling
TRANSITIONS = 62
# loop devices of one type in a ring
DEVICES = 31

# freq basis: term 4*j + i is t**i * v**j; the draw grid carries i, j up to 2
BASIS = [(i, j) for j in range(3) for i in range(4)]
DRAW_TERMS = [n for n, (i, j) in enumerate(BASIS) if i <= 2]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def mismatch_header(text, seed):
    """The corner's header with mismatch on and the given seed; raises if signoff's lines are not there."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.M | re.I)
    seeding = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.M | re.I)
    if len(switch.findall(text)) != 1:
        raise BenchError("the header does not set MC_MM_SWITCH exactly once")
    if len(seeding.findall(text)) != 1:
        raise BenchError("the header does not set the seed exactly once")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return seeding.sub(f".option seed={int(seed)}", text)


def check_netlist(netlist):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError(f"not in the bench's netlist: {', '.join(missing)}")


def trim_lines(code_text, vdd_text):
    lines = [f"let b3 = floor({code_text}/8)", f"let b2 = floor(({code_text} - 8*b3)/4)",
             f"let b1 = floor(({code_text} - 8*b3 - 4*b2)/2)", f"let b0 = {code_text} - 8*b3 - 4*b2 - 2*b1"]
    lines += [f"alter v{bit} dc = b{bit}*{vdd_text}" for bit in range(4)]
    return lines


def ring_deck(header, netlist, points, code=None, first=None, indices=None):
    """The ring in its array context at each listed point.

    With no code the deck first runs the production trim at 25 c and prints trim_code. With no
    first period the first point runs 300 ns and its period sets the others' stop; a given first
    is the period at the enrolment point, from an earlier deck. indices are the numbers that the
    points' figures are printed under (default 0, 1, ...).
    """
    indices = list(range(len(points))) if indices is None else list(indices)
    if len(indices) != len(points):
        raise BenchError("one index a ring point")
    if first is not None and first <= 0:
        raise BenchError(f"first period {first} not positive")
    lines = ["ring in its array context, vbulk trimmed at 25 c", f".include {header}", f".include {netlist}",
             "xa en outa vbulk vdd 0 ro", "xma outa outl 0 muxa vdd 0 mux2", "cmuxa muxa 0 5f",
             "xloads outl vbulk vdd 0 ro_load rings=127",
             "xgen t3 t2 t1 t0 pd vbulk vdd 0 vbulk_gen", "cwells vbulk 0 8p",
             "vdd vdd 0 1.8", "vpd pd 0 0"]
    for bit in range(4):
        lines += [f"v{bit} t{bit}in 0 0", f"r{bit} t{bit}in t{bit} 1k"]
    lines += ["ven enin 0 pwl(0 0 1n 0 1.1n 1.8)", "ren enin en 500"]
    lines.append(".nodeset " + " ".join(f"v(xa.n{k})={1.8 if k % 2 == 0 else 0}" for k in range(31))
                 + " v(xa.b1)=0")
    # klu: the same printed figures as the default solver at tt, 12% faster
    lines += [".control", "option itl1=500", "option klu", "save v(muxa) v(vbulk) v(xa.n10)"]

    # production trim
    if code is None:
        lines += ["option temp=25", "alter vdd dc = 1.8", "set best = 99", "set best_code = 0",
                  "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"]
        lines += ["  " + line for line in trim_lines("$code", "1.8")]
        lines += ["  op", f"  let miss = abs(1.8 - v(vbulk) - {FBB_TARGET})", "  if miss < $best",
                  "    set best = \"$&miss\"", "    set best_code = $code", "  end", "  destroy all", "end",
                  "let trim_code = $best_code", "echo \"ring: trim_code = $&trim_code\""]
        code_text = "$best_code"
    else:
        code_text = str(int(code))

    # each point: two periods of start, three measured; the first period sets every stop,
    # scaled by the supply's cube and a margin for the drift
    for k, (index, (temp, vdd)) in enumerate(zip(indices, points)):
        half = vdd / 2
        lines += [f"* point {index}", f"option temp={temp}", f"alter vdd dc = {vdd}",
                  f"alter ven pwl = [ 0 0 1n 0 1.1n {vdd} ]"]
        lines += trim_lines(code_text, str(vdd))
        sets_first = first is None and k == 0
        if sets_first:
            lines.append("let stop = 300n")
        else:
            if first is not None:
                lines.append(f"let first = {first:.9g}")
            reference = ENROL[1] if first is not None else points[0][1]
            lines.append(f"let stop = 6 * first * {(reference / vdd) ** 3 * 1.15:.5g}")
        lines += [f"tran 0.1n $&stop 0 {STEP_CAP}",
                  f"meas tran r2 when v(muxa)={half} rise=2", f"meas tran r5 when v(muxa)={half} rise=5",
                  "meas tran vb avg v(vbulk) from=r2 to=r5",
                  f"meas tran edge trig v(xa.n10) val={0.3 * vdd:.4g} rise=2 targ v(xa.n10) val={0.7 * vdd:.4g} rise=2",
                  f"let slew = {0.4 * vdd:.4g} / edge",
                  "let period = (r5 - r2)/3", f"let fbb = {vdd} - vb",
                  f"echo \"ring: period{index} = $&period\"", f"echo \"ring: fbb{index} = $&fbb\"",
                  f"echo \"ring: slew{index} = $&slew\""]
        if sets_first:
            lines.append("let first = period")
            lines.append("set first = \"$&first\"")
        lines.append("destroy all")
        if sets_first:
            lines.append("let first = $first")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def draw_deck(header, netlist, code, step_cap=DRAW_STEP_CAP, points=None, longer=1):
    """Ring pairs of one mismatch draw at the trimmed code, each listed point of the draw grid run
    for its supply's DRAW_TIME, or longer times that.

    Points keep their index in the grid, so the decks of one draw add up to the grid. The ring
    deck's period at each point, which counts the periods between the edges, is added to the
    deck's values afterwards (with_periods), so the draws need not wait for the ring deck.
    """
    indices = range(len(DRAW_GRID)) if points is None else points
    rings = [f"{side}{pair}" for pair in range(PAIRS_PER_DECK) for side in "ab"]
    lines = ["ring pairs of one mismatch draw", f".include {header}", f".include {netlist}"]
    for ring in rings:
        lines += [f"x{ring} en o{ring} vbulk vdd 0 ro", f"xm{ring} o{ring} outl 0 m{ring} vdd 0 mux2",
                  f"cm{ring} m{ring} 0 5f"]
        lines.append(".nodeset " + " ".join(f"v(x{ring}.n{k})={1.8 if k % 2 == 0 else 0}" for k in range(31))
                     + f" v(x{ring}.b1)=0")
    lines += [f"xloads outl vbulk vdd 0 ro_load rings={128 - len(rings)}",
              "xgen t3 t2 t1 t0 pd vbulk vdd 0 vbulk_gen", "cwells vbulk 0 8p",
              "vdd vdd 0 1.8", "vpd pd 0 0"]
    for bit in range(4):
        lines += [f"v{bit} t{bit}in 0 0", f"r{bit} t{bit}in t{bit} 1k"]
    lines += ["ven enin 0 pwl(0 0 1n 0 1.1n 1.8)", "ren enin en 500"]
    # klu: the same printed figures as the default solver at tt, 14% faster
    lines += [".control", "option itl1=500", "option klu", "save " + " ".join(f"v(m{ring})" for ring in rings)]
    for index in indices:
        temp, vdd = DRAW_GRID[index]
        half = vdd / 2
        lines += [f"* point {index}", f"option temp={temp}", f"alter vdd dc = {vdd}",
                  f"alter ven pwl = [ 0 0 1n 0 1.1n {vdd} ]"]
        lines += trim_lines(str(code), str(vdd))
        lines.append(f"tran 0.1n {longer * DRAW_TIME[vdd]:.4g} 0 {step_cap}")
        # echo prints 6 digits, so the span from the second edge to the last is printed on its own
        for ring in rings:
            for rise in ("1", "2", "last"):
                lines.append(f"meas tran t{ring}r{rise} when v(m{ring})={half} rise={rise}")
            lines += [f"let t{ring}span = t{ring}rlast - t{ring}r2",
                      f"echo \"draw: p{index}_{ring}_r1 = $&t{ring}r1\"",
                      f"echo \"draw: p{index}_{ring}_r2 = $&t{ring}r2\"",
                      f"echo \"draw: p{index}_{ring}_span = $&t{ring}span\""]
        lines.append("destroy all")

    # threshold offsets that the kit drew for each loop device
    for ring in rings:
        for kind, device in loop_devices():
            name = threshold_name(ring, kind, device)
            model = "pfet" if kind == "p" else "nfet"
            lines += [f"let {name} = @m.x{ring}.{device}.msky130_fd_pr__{model}_01v8[delvto]",
                      f"echo \"draw: {name} = $&{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def merge_draws(parts):
    """One draw's values from its decks at each supply; raises if the decks drew different devices."""
    merged = {}
    for part in parts:
        for name, value in part.items():
            if name in merged and merged[name] != value:
                raise BenchError(f"the decks of one draw differ in {name}: {merged[name]} and {value}")
            merged[name] = value
    return merged


def with_periods(values, periods):
    """A draw's values with the ring deck's period at each draw point, as p<index>_period; raises
    if a point has no period or the values already hold one."""
    result = dict(values)
    for index, point in enumerate(DRAW_GRID):
        name = f"p{index}_period"
        if name in result:
            raise BenchError(f"the draw's values already hold {name}")
        if point not in periods:
            raise BenchError(f"no ring period at {point[0]} C, {point[1]} V")
        result[name] = float(f"{periods[point]:.6g}")
    return result


def merge_ring(enrol, groups):
    """The ring figures of the enrolment deck and the group decks; raises if a figure is printed
    twice, or a group deck printed a trim code of its own."""
    merged = dict(enrol)
    for group in groups:
        for name, value in group.items():
            if name in merged:
                raise BenchError(f"ring figure {name} printed by two decks")
            merged[name] = value
    return merged


def threshold_name(ring, kind, device):
    return f"vt_{ring}_{kind}_{device.replace('.', '_')}"


def loop_devices():
    """(kind, instance path in ro) of the devices in the ring's loop: one pull-up and one
    pull-down a stage, the enable stage's by its loop input."""
    devices = [("p", "xnp2"), ("n", "xnn1")]
    for stage in range(1, 31):
        devices += [("p", f"xi{stage}.xp"), ("n", f"xi{stage}.xn")]
    return devices


def pfd_deck(header, netlist, vdd):
    """Reset pulse of the pfd in evaluation, a and b rising together, pump as load."""
    lines = ["pfd reset pulse with the pump as load", f".include {header}", f".include {netlist}",
             "xpfd a b en 0 up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb c3 c2 c1 c0 rst 0 vref vcp vdd 0 cp",
             "vvref vrefin 0 0.9", "rvref vrefin vref 1k", "cvref vref 0 10p",
             f"vdd vdd 0 {vdd}", f"vc3 c3 0 {vdd}", "vc2 c2 0 0", "vc1 c1 0 0", "vc0 c0 0 0",
             "vrst rst 0 0",
             f"va sa 0 pulse(0 {vdd} 5n 100p 100p 14.9n 30n)", "ra sa a 500",
             f"vb sb 0 pulse(0 {vdd} 5n 100p 100p 14.9n 30n)", "rb sb b 500",
             f"ven sen 0 pwl(0 0 2n 0 2.1n {vdd})", "ren sen en 500",
             ".control", "save v(up) v(dn)"]
    half = vdd / 2
    lines += ["tran 5p 50n",
              f"meas tran up_s trig v(up) val={half} rise=2 targ v(up) val={half} fall=2",
              f"meas tran dn_s trig v(dn) val={half} rise=2 targ v(dn) val={half} fall=2",
              "let width = (up_s + dn_s)/2",
              "echo \"pfd: reset_s = $&width\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vdd):
    """Up-only and down-only current into vcp held at vref, at every trim code."""
    lines = ["pump currents at vref, every trim code", f".include {header}", f".include {netlist}",
             "xcp up upb dn dnb c3 c2 c1 c0 rst 0 vref vcp vdd 0 cp",
             "vvref vref 0 0.9", "vforce vcp 0 0.9", f"vdd vdd 0 {vdd}",
             "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0", "vrst rst 0 0"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(4)]
    lines += [".control"]
    steering = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    for code in range(16):
        for bit in range(4):
            lines.append(f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}")
        for side, levels in steering.items():
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels):
                lines.append(f"alter {source} dc = {level}")
            lines += ["op", f"let i_{side} = i(vforce)", f"echo \"pump: {side}{code} = $&i_{side}\"",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(header, netlist, vdd, count=LATCHES):
    """Trip points of separately drawn latches, each on its own copy of the macro's inputs.

    The plus input is the pump's integrating cap, set through a copy of its reset pass gate and
    released 40 ns before the strobe; the minus input is the reference through 1 kohm and 10 pF.
    Each step of the bisection is one strobe from the operating point.
    """
    lines = ["latch trip points with the macro's input loading", f".include {header}",
             f".include {netlist}", f"vdd vdd 0 {vdd}",
             f"vclk sclk 0 pulse(0 {vdd} 50n 100p 100p 20n 200n)",
             f"vrst srst 0 pulse({vdd} 0 10n 100p 100p 60n 200n)", "vref sref 0 0.9"]
    for k in range(count):
        lines += [f"rclk{k} sclk clk{k} 1k", f"rrst{k} srst rst{k} 1k",
                  f"vlevel{k} slevel{k} 0 0.9", f"rlevel{k} slevel{k} level{k} 1k", f"clevel{k} level{k} 0 10p",
                  f"xrsp{k} rstb{k} rst{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                  f"xrsn{k} rstb{k} rst{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xpassn{k} inp{k} rst{k} level{k} 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"xpassp{k} inp{k} rstb{k} level{k} vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"xcint{k} inp{k} 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13",
                  f"rref{k} sref inn{k} 1k", f"cref{k} inn{k} 0 10p",
                  f"xl{k} inp{k} inn{k} clk{k} q{k} vdd 0 latch",
                  f"xlp{k} qn{k} q{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                  f"xln{k} qn{k} q{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f".ic v(q{k})=0"]
    lines += [".control", "save " + " ".join(f"v(q{k})" for k in range(count))]
    for k in range(count):
        lines += [f"set low{k} = {-LATCH_SPAN}", f"set high{k} = {LATCH_SPAN}"]

    # q is read at the end of the strobe, after the decision and before the reset returns
    lines.append(f"repeat {LATCH_STEPS}")
    for k in range(count):
        lines += [f"  let mid{k} = ($low{k} + $high{k}) / 2", f"  alter vlevel{k} dc = 0.9 + mid{k}"]
    lines.append(f"  tran {LATCH_STEP_CAP} 69n")
    for k in range(count):
        lines += [f"  meas tran qend{k} find v(q{k}) at=69n", f"  if qend{k} > {vdd / 2}",
                  f"    set high{k} = \"$&mid{k}\"", "  else", f"    set low{k} = \"$&mid{k}\"", "  end"]
    lines += ["  destroy all", "end"]
    for k in range(count):
        lines += [f"let offset{k} = ($low{k} + $high{k}) / 2", f"echo \"latch: offset{k} = $&offset{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, points):
    """Output noise of one ring stage at its switching point, loaded by the next stage, at each
    point given as (temp, vdd, fbb, ring frequency).

    The band starts at the ring frequency: a stage rests at its switching point for an edge only,
    so the high gain that it has there at low frequency never acts on an edge.
    """
    lines = ["ring stage noise at its switching point", f".include {header}", f".include {netlist}",
             "vdd vdd 0 1.8", "vwell vbulk 0 1.6", "vin a 0 dc 0.9 ac 1",
             "xs a y vbulk vdd 0 ro_inv", "xnext y z vbulk vdd 0 ro_inv", "xlast z w vbulk vdd 0 ro_inv",
             ".control"]
    for index, (temp, vdd, fbb, freq) in enumerate(points):
        lines += [f"* point {index}", f"option temp={temp}", f"alter vdd dc = {vdd}",
                  f"alter vwell dc = {vdd - fbb:.6g}", f"dc vin 0 {vdd} 1m",
                  "meas dc vm find v(a) when v(y)=v(a)", f"echo \"noise: switch{index} = $&vm\"",
                  "alter vin dc = vm", f"noise v(y) vin dec 20 {freq:.4g} 1e12", "setplot noise2",
                  f"echo \"noise: onoise{index} = $&onoise_total\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def subckt_block(netlist_text, name):
    """The text of one subcircuit of the netlist, .subckt to .ends; raises if it is not there."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no {name} in the bench's netlist")
    return found.group(0)


def stage_devices(netlist_text):
    """(pmos, nmos) of ro_inv's pull-up and pull-down as drawn, each its model and sizes; raises
    unless each is there once."""
    devices = {}
    for line in subckt_block(netlist_text, "ro_inv").splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower() in ("xp", "xn"):
            if fields[0].lower() in devices:
                raise BenchError(f"{fields[0]} twice in ro_inv")
            devices[fields[0].lower()] = " ".join(fields[5:])
    if set(devices) != {"xp", "xn"}:
        raise BenchError("ro_inv has no xp or no xn")
    for name, kind in (("xp", "pfet"), ("xn", "nfet")):
        if kind not in devices[name].split()[0]:
            raise BenchError(f"ro_inv's {name} is not a {kind}: {devices[name]}")
    return devices["xp"], devices["xn"]


def flicker_deck(header, netlist, pmos, nmos, points):
    """Gate-referred noise of a loop pmos and a loop nmos, each fully on with its drain at half the
    supply, from FLICKER_LOW_HZ to FLICKER_HIGH_HZ, at each point given as (temp, vdd, fbb, ring
    frequency). A noiseless transresistance reads each drain current."""
    lines = ["gate-referred noise of the loop devices", f".include {header}", f".include {netlist}",
             "vdd vdd 0 1.8", "vwell vbulk 0 1.6",
             "vgn gn 0 dc 1.8 ac 1", "vdn dn 0 0.9", "vsn dn dnx 0", f"xfn dnx gn 0 0 {nmos}", "hn outn 0 vsn 1",
             "vgp gp 0 dc 0 ac 1", "vdp dp 0 0.9", "vsp dpx dp 0", f"xfp dpx gp vdd vbulk {pmos}",
             "hp outp 0 vsp 1", ".control"]
    for index, (temp, vdd, fbb, _) in enumerate(points):
        lines += [f"* point {index}", f"option temp={temp}", f"alter vdd dc = {vdd}",
                  f"alter vwell dc = {vdd - fbb:.6g}", f"alter vgn dc = {vdd}", f"alter vdn dc = {vdd / 2}",
                  f"alter vdp dc = {vdd / 2}"]
        for kind, output, source in (("n", "outn", "vgn"), ("p", "outp", "vgp")):
            lines += [f"noise v({output}) {source} dec 10 {FLICKER_LOW_HZ:.4g} {FLICKER_HIGH_HZ:.4g}",
                      "setplot noise2",
                      f"echo \"flicker: {kind}{index} = $&inoise_total\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(header, netlist, vdd, codes):
    """Net pump charge a cycle in evaluation with both pfd inputs rising together and the output
    held at vref, at each code given."""
    per = EDGE_PERIOD
    stop = 20e-9 + EDGE_CYCLES * per
    lines = ["switch-edge charge of the pfd and pump in evaluation", f".include {header}", f".include {netlist}",
             "xpfd a a en 0 up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb t3 t2 t1 t0 0 0 vref vcp vdd 0 cp",
             f"vdd vdd 0 {vdd}", f"va sa 0 pulse(0 {vdd} 5n 150p 150p {per / 2 - 150e-12:.4g} {per:.4g})",
             "ra sa a 1k", f"ven sen 0 pwl(0 0 20n 0 20.1n {vdd})", "ren sen en 1k",
             "vref sref 0 0.9", "rref sref vref 1k", "vforce vcp 0 0.9"]
    for bit in range(4):
        lines += [f"vt{bit} st{bit} 0 0", f"rt{bit} st{bit} t{bit} 1k"]
    lines += [".control", "save i(vforce)"]
    for code in codes:
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"tran 0.1n {stop:.4g} 0 25p",
                  f"meas tran q avg i(vforce) from={stop - EDGE_MEASURED * per:.4g} to={stop:.4g}",
                  f"let charge = q * {per:.4g}", f"echo \"edge: charge{code} = $&charge\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_line(netlist_text):
    """Model and sizes of the cp cell's MIM capacitor; raises unless the cell holds exactly one."""
    caps = [line.split("$")[0].split() for line in subckt_block(netlist_text, "cp").splitlines()
            if re.match(r"^x\S*\s", line, re.I) and "cap_mim" in line]
    if len(caps) != 1 or len(caps[0]) < 4:
        raise BenchError(f"the cp cell holds {len(caps)} mim capacitors, not one")
    return " ".join(caps[0][3:])


def cint_deck(header, netlist, mim):
    """The integrating capacitor at the corner from its admittance at 1 MHz, biased at vref."""
    lines = ["integrating capacitor", f".include {header}", f".include {netlist}",
             f"xcint top 0 {mim}", "vtop top 0 dc 0.9 ac 1",
             ".control", "ac lin 1 1meg 1meg", "let cap = abs(imag(i(vtop))) / (2 * pi * 1e6)",
             "echo \"cint: cint_f = $&cap\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def basis_row(temp, vdd, terms=None):
    t = (temp - 25) / 100
    v = vdd - 1.8
    row = [t ** i * v ** j for i, j in BASIS]
    return row if terms is None else [row[n] for n in terms]


def fit_surface(points, values, terms):
    """Least-squares coefficients of the basis terms listed, zero elsewhere; raises if underdetermined."""
    if len(points) != len(values) or len(points) < len(terms):
        raise BenchError(f"{len(points)} points for {len(terms)} terms")
    matrix = numpy.array([basis_row(temp, vdd, terms) for temp, vdd in points])
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)
    if rank < len(terms):
        raise BenchError(f"fit of rank {rank} for {len(terms)} terms")
    coef = [0.0] * len(BASIS)
    for n, value in zip(terms, solution):
        coef[n] = float(value)
    return coef


def surface(coef, temp, vdd):
    return sum(c * b for c, b in zip(coef, basis_row(temp, vdd)))


def threshold_sums(values, pairs):
    """Per pair of the deck: (pmos sum, nmos sum) of ring b's loop thresholds less ring a's,
    and the offsets of every pmos and every nmos, each less its type's mean."""
    sums, offsets = [], {"p": [], "n": []}
    for pair in range(pairs):
        total = {"p": 0.0, "n": 0.0}
        for side, sign in (("a", -1.0), ("b", 1.0)):
            for kind, device in loop_devices():
                value = need(values, [threshold_name(f"{side}{pair}", kind, device)])[0]
                total[kind] += sign * value
                offsets[kind].append(value)
        sums.append((total["p"], total["n"]))
    for kind in offsets:
        mean = sum(offsets[kind]) / len(offsets[kind])
        offsets[kind] = [x - mean for x in offsets[kind]]
    return sums, offsets


def fit_components(draws, sums, device_sigma):
    """Weights of the pmos and nmos threshold components over the draw grid.

    Each pair's df/f at a point is its pmos threshold sum times a sensitivity plus its nmos
    sum times another. The sensitivities come by least squares over the draws at each point,
    and each weight is a sensitivity times the spread of its sum for a pair of rings of
    DEVICES devices a type, so the model's unit normal scores stand for the kit's mismatch
    and not for the few draws. Returns (weight_a, weight_b, residual), the residual the rms
    df/f that the two sums leave.
    """
    matrix = numpy.array(draws, dtype=float)
    basis = numpy.array(sums, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] < 3 or matrix.shape[1] < 2:
        raise BenchError(f"need at least 3 draws of 2 points, got shape {matrix.shape}")
    if basis.shape != (matrix.shape[0], 2):
        raise BenchError(f"{basis.shape[0]} threshold sums for {matrix.shape[0]} draws")
    if min(device_sigma) <= 0:
        raise BenchError(f"threshold spread {device_sigma} not positive")
    solution, _, rank, _ = numpy.linalg.lstsq(basis, matrix, rcond=None)
    if rank < 2:
        raise BenchError("the draws' threshold sums do not span two components")
    spread = [sigma * math.sqrt(2 * DEVICES) for sigma in device_sigma]
    weights = [solution[k] * spread[k] for k in range(2)]
    residual = float(numpy.sqrt(numpy.mean((matrix - basis @ solution) ** 2)))
    return [float(x) for x in weights[0]], [float(x) for x in weights[1]], residual


def spread(offsets):
    if len(offsets) < 2:
        raise BenchError("too few threshold offsets")
    return math.sqrt(sum(x * x for x in offsets) / (len(offsets) - 1))


def ring_period(span, nominal):
    """Mean period over a span of whole periods, counted by the ring deck's period; raises if the
    span holds less than one period or a count far off it."""
    if nominal <= 0:
        raise BenchError(f"ring period {nominal} not positive")
    count = round(span / nominal)
    if count < 1:
        raise BenchError(f"a span of {span} holds no whole period of {nominal}")
    period = span / count
    if abs(period / nominal - 1) > 0.2:
        raise BenchError(f"period {period} is far from the ring deck's {nominal}")
    return period


def draw_rows(values, pairs):
    """Per pair of the deck: (df/f at each draw point, start offsets, period differences)."""
    rows = []
    for pair in range(pairs):
        dfdf, starts, steps = [], [], []
        for index in range(len(DRAW_GRID)):
            nominal = need(values, [f"p{index}_period"])[0]
            ta1, ta2, span_a, tb1, tb2, span_b = need(values, [f"p{index}_{side}{pair}_{name}" for side in "ab"
                                                               for name in ("r1", "r2", "span")])
            if not (ta1 < ta2 and tb1 < tb2):
                raise BenchError(f"pair {pair} point {index}: edges out of order")
            period_a = ring_period(span_a, nominal)
            period_b = ring_period(span_b, nominal)
            dfdf.append(period_b / period_a - 1)
            starts.append(tb1 - ta1)
            steps.append(period_b - period_a)
        rows.append((dfdf, starts, steps))
    return rows


def start_cycles(starts, steps):
    """Start offset in period differences: the least-squares slope of start offset on step."""
    total = sum(step * step for step in steps)
    if total <= 0:
        raise BenchError("no period difference to scale the start offset by")
    return sum(start * step for start, step in zip(starts, steps)) / total


def jitter_period(onoise_v, slew, transitions=TRANSITIONS):
    """Period jitter estimate: the stage's noise voltage over its slew, summed over the period's edges."""
    if onoise_v <= 0 or slew <= 0:
        raise BenchError(f"noise {onoise_v} V or slew {slew} V/s not positive")
    return math.sqrt(transitions) * onoise_v / slew


def pump_figures(values):
    """(icp at code 8, mismatch at each code) from up and down currents at vref."""
    mismatch = []
    icp = None
    for code in range(16):
        i_up, i_dn = need(values, [f"up{code}", f"dn{code}"])
        i_dn = -i_dn
        mean = (i_up + i_dn) / 2
        if min(i_up, i_dn) < 2e-6:
            raise BenchError(f"pump current {i_up:.3g} A up and {i_dn:.3g} A down at code {code}")
        mismatch.append((i_up - i_dn) / mean)
        if code == 8:
            icp = mean
    return icp, mismatch


def pump_spread(nominal, drawn):
    """Spread of the pumps' mismatch about the nominal pump over the drawn pumps: (rms offset at
    code 8, rms slope a code), each pump's deviation fitted with a line in the code."""
    if len(nominal) != 16 or len(drawn) < 2 or any(len(row) != 16 for row in drawn):
        raise BenchError("pump spread needs 16 codes of the nominal pump and of at least two drawn pumps")
    codes = numpy.arange(16) - 8.0
    basis = numpy.stack([numpy.ones(16), codes], axis=1)
    offsets, slopes = [], []
    for row in drawn:
        deviation = numpy.array(row, dtype=float) - numpy.array(nominal, dtype=float)
        (offset, slope), _, _, _ = numpy.linalg.lstsq(basis, deviation, rcond=None)
        offsets.append(offset)
        slopes.append(slope)
    return (math.sqrt(sum(x * x for x in offsets) / len(offsets)),
            math.sqrt(sum(x * x for x in slopes) / len(slopes)))


def dc_null(mismatch):
    """The code, between two codes, where the nominal pump's mismatch crosses zero; raises if it never does."""
    for code in range(len(mismatch) - 1):
        low, high = mismatch[code], mismatch[code + 1]
        if low == 0:
            return float(code)
        if (low < 0) != (high < 0) or high == 0:
            return code + low / (low - high)
    raise BenchError("the pump's mismatch does not cross zero over the codes")


def edge_codes(null):
    low = min(max(int(math.floor(null)), 0), 14)
    return low, low + 1


def edge_charge(values, null):
    """Net charge a cycle at the dc null, interpolated between the two codes that bracket it: the
    charge that the switch edges move, since the sources match there."""
    low, high = edge_codes(null)
    q_low, q_high = need(values, [f"charge{low}", f"charge{high}"])
    return q_low + (null - low) * (q_high - q_low)


def cint_value(values):
    cap = need(values, ["cint_f"])[0]
    if not 0.05e-12 < cap < 5e-12:
        raise BenchError(f"integrating capacitor of {cap} F")
    return cap


def flicker_dfdf(weight_a, weight_b, device_sigma, flicker_v):
    """Rms df/f of a pair from its loop devices' flicker, each device's gate-referred noise taken as
    a threshold offset and weighted as the drawn ones are."""
    if min(device_sigma) <= 0 or min(flicker_v) < 0:
        raise BenchError(f"threshold spread {device_sigma} or flicker {flicker_v} out of range")
    return math.hypot(weight_a * flicker_v[0] / device_sigma[0], weight_b * flicker_v[1] / device_sigma[1])


def turn_deg(first, second):
    """Angle in degrees between two weight vectors (w_a, w_b)."""
    norm = math.hypot(*first) * math.hypot(*second)
    if norm <= 0:
        raise BenchError("a weight vector of zero length")
    cosine = (first[0] * second[0] + first[1] * second[1]) / norm
    return math.degrees(math.acos(max(-1.0, min(1.0, cosine))))


def nmos_share(weights):
    total = weights[0] ** 2 + weights[1] ** 2
    if total <= 0:
        raise BenchError("a weight vector of zero length")
    return weights[1] ** 2 / total


def sensitivity_text(code, device_sigma, rows):
    """The pair-by-pair check's file: rows of (temp, vdd, weight_a, weight_b), each weight over the
    spread of its pair's threshold sum."""
    if min(device_sigma) <= 0:
        raise BenchError(f"threshold spread {device_sigma} not positive")
    scale = [sigma * math.sqrt(2 * DEVICES) for sigma in device_sigma]
    lines = ["# written by tools/puf_model.py", f"vbulk_code {int(code)}",
             f"device_sigma_v p {device_sigma[0]:.6g}", f"device_sigma_v n {device_sigma[1]:.6g}"]
    for temp, vdd, weight_a, weight_b in rows:
        values = (weight_a / scale[0], weight_b / scale[1])
        if not all(math.isfinite(x) for x in values):
            raise BenchError(f"sensitivity at {temp} C, {vdd} V is not finite")
        lines.append(f"point {temp:g} {vdd:g} {values[0]:.6g} {values[1]:.6g}")
    return "\n".join(lines) + "\n"


def latch_offsets(values, count=LATCHES):
    """Trip points of the latch deck in volts; raises on one at the end of the search range."""
    offsets = need(values, [f"offset{k}" for k in range(count)])
    for offset in offsets:
        if abs(offset) >= 0.98 * LATCH_SPAN:
            raise BenchError(f"latch offset {offset} V at the end of the search range")
    return offsets


def latch_sigma(values, systematic):
    """Rms of the drawn latches' trip points about the trip point without mismatch."""
    offsets = latch_offsets(values)
    return math.sqrt(sum((x - systematic) ** 2 for x in offsets) / len(offsets))


def screen_threshold(freq, sigma, icp, cint):
    """Level after the screening window of a pair SCREEN_SIGMAS sigma from zero, by the model's charge."""
    step = SCREEN_SIGMAS * sigma / freq
    n = math.floor(freq * N_SCREEN * CLK_PERIOD)
    return icp * step * n * (n - 1) / 2 / cint


def format_params(records):
    lines = ["# written by tools/puf_model.py"]
    for name, index, value in records:
        if not math.isfinite(value):
            raise BenchError(f"{name} {index} is not finite")
        lines.append(f"{name} {index} {value:.10g}")
    return "\n".join(lines) + "\n"


def run_model(work, params_text, sources=None):
    """Compiles and runs the statistics model on a parameter file; returns its figures."""
    sources = sources or MODEL_SOURCES
    (work / "puf_model.params").write_text(params_text)
    image = work / "puf_stats.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image)]
                           + [str(s) for s in sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), "+params=puf_model.params"], cwd=work,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (work / "model.log").write_text(output)
    if done.returncode != 0 or "FATAL" in output or "error" in output.lower():
        raise BenchError(f"model run failed: {output.strip()[-300:]}")
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            value = float(found.group(2))
            if not math.isfinite(value):
                raise BenchError(f"model printed {line.strip()!r}")
            figures[found.group(1)] = value
    return figures


def agreement(checks, model, transistor):
    """Worst |f_model - f_transistor| / f_transistor in percent, and the point where it falls."""
    if not checks or len(model) != len(checks) or len(transistor) != len(checks):
        raise BenchError("agreement needs one model and one transistor frequency a point")
    worst, where = None, None
    for point, fm, ft in zip(checks, model, transistor):
        if ft <= 0:
            raise BenchError(f"transistor frequency {ft} at {point}")
        error = 100 * abs(fm - ft) / ft
        if worst is None or error > worst:
            worst, where = error, point
    return worst, where


def log(message):
    print(message, file=sys.stderr)


class Slots:
    """At most count ngspice runs at once. A waiting run marked first goes ahead of the others,
    and runs of one mark start in the order that they asked."""

    def __init__(self, count):
        if count < 1:
            raise BenchError(f"{count} slots")
        self.free = count
        self.waiting = []
        self.turn = 0
        self.lock = threading.Condition()

    @contextlib.contextmanager
    def held(self, first=False):
        with self.lock:
            self.turn += 1
            ticket = (0 if first else 1, self.turn)
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.lock.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.lock.notify_all()
        try:
            yield
        finally:
            with self.lock:
                self.free += 1
                self.lock.notify_all()


def run(env):
    work = Path(env["SIGNOFF_DIR"])
    header_path = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    corner_vdd = float(env["SIGNOFF_VDD"])
    corner_temp = float(env["SIGNOFF_TEMP"])
    check_netlist(netlist)
    header_text = Path(header_path).read_text()
    netlist_text = Path(netlist).read_text()
    slots = Slots(DRAW_DECKS_AT_ONCE)

    def deck(name, text, tag, first=False):
        with slots.held(first):
            return run_deck(work, name, text, tag)

    # pfd, pump, switch edges, capacitor and latch at the corner, in four chains beside the ring
    def pfd_chain():
        pfd = deck("pfd", pfd_deck(header_path, netlist, corner_vdd), "pfd", first=True)
        return {"reset_s": need(pfd, ["reset_s"])[0]}

    def pump_chain():
        found = {}
        found["icp"], found["mismatch"] = pump_figures(deck("pump", pump_deck(header_path, netlist, corner_vdd),
                                                            "pump", first=True))
        drawn = []
        for seed in PUMP_SEEDS:
            (work / f"header_{seed}.sp").write_text(mismatch_header(header_text, seed))
            drawn.append(pump_figures(deck(f"pump_{seed}", pump_deck(work / f"header_{seed}.sp", netlist,
                                                                      corner_vdd), "pump", first=True))[1])
        found["pump_sigma"], found["pump_slope_sigma"] = pump_spread(found["mismatch"], drawn)
        found["dc_null"] = dc_null(found["mismatch"])
        edges = deck("edge", edge_deck(header_path, netlist, corner_vdd, edge_codes(found["dc_null"])), "edge",
                     first=True)
        found["edge_charge"] = edge_charge(edges, found["dc_null"])
        return found

    def cint_chain():
        return {"cint": cint_value(deck("cint", cint_deck(header_path, netlist, mim_line(netlist_text)), "cint",
                                        first=True))}

    def latch_chain():
        found = {}
        latch_header = work / f"header_{LATCH_SEED}.sp"
        latch_header.write_text(mismatch_header(header_text, LATCH_SEED))
        found["latch_offset"] = latch_offsets(deck("latch_systematic",
                                                   latch_deck(header_path, netlist, corner_vdd, 1), "latch",
                                                   first=True), 1)[0]
        found["latch_sigma"] = latch_sigma(deck("latch", latch_deck(latch_header, netlist, corner_vdd), "latch",
                                                first=True), found["latch_offset"])
        return found

    # enough threads for every deck to wait on a slot; the slots bound the ngspice runs
    pool = ThreadPoolExecutor(4 + len(RING_GROUPS) + len(DRAW_SEEDS) * len(DRAW_SPLIT) + 2)
    try:
        block_runs = [pool.submit(chain) for chain in (pump_chain, latch_chain, pfd_chain, cint_chain)]
        return ring_and_model(work, header_path, header_text, netlist_text, netlist, corner_vdd, corner_temp,
                              block_runs, deck, pool)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def ring_and_model(work, header_path, header_text, netlist_text, netlist, corner_vdd, corner_temp, block_runs,
                   deck, pool):
    """The ring, its mismatch draws and noise, then the model on them and the block figures of block_runs."""
    # the trim and the enrolment point first, since every draw needs the code; then the other
    # points of the fit grid and the check points in groups, beside the draws
    points = [ENROL] + [p for p in GRID if p != ENROL] + CHECKS
    enrol = deck("ring_enrol", ring_deck(header_path, netlist, [ENROL]), "ring", first=True)
    code = int(need(enrol, ["trim_code"])[0])
    first = need(enrol, ["period0"])[0]
    for seed in DRAW_SEEDS:
        (work / f"header_{seed}.sp").write_text(mismatch_header(header_text, seed))

    def draw(task):
        seed, part = task
        text = draw_deck(work / f"header_{seed}.sp", netlist, code, points=DRAW_SPLIT[part])
        return deck(f"draw_{seed}_{part}", text, "draw")

    def ring_group(group):
        indices = [points.index(point) for point in group]
        return deck(f"ring_{indices[0]}", ring_deck(header_path, netlist, group, code=code, first=first,
                                                     indices=indices), "ring")

    # the draws are the longest decks, so they take the slots first
    draw_runs = [pool.submit(draw, (seed, part)) for seed in DRAW_SEEDS for part in range(len(DRAW_SPLIT))]
    ring_runs = [pool.submit(ring_group, group) for group in RING_GROUPS]
    ring = merge_ring(enrol, [run.result() for run in ring_runs])
    periods = need(ring, [f"period{k}" for k in range(len(points))])
    fbbs = need(ring, [f"fbb{k}" for k in range(len(points))])
    slews = need(ring, [f"slew{k}" for k in range(len(points))])
    freqs = [1 / p for p in periods]
    fit_points = points[:len(GRID)]
    fit_freqs = freqs[:len(GRID)]
    check_freqs = freqs[len(GRID):]
    freq_coef = fit_surface(fit_points, fit_freqs, list(range(len(BASIS))))
    fit_error = max(100 * abs(surface(freq_coef, t, v) - f) / f for (t, v), f in zip(fit_points, fit_freqs))
    corner_index = min(range(len(GRID)),
                       key=lambda k: abs(fit_points[k][0] - corner_temp) + abs(fit_points[k][1] - corner_vdd))
    log(f"vbulk trim code {code}; frequency fit over {len(GRID)} points, worst {fit_error:.3f}%")

    # response points in the model's order, each with the ring deck's bias, slew and frequency
    response_points = [(t, v) for v in SUPPLIES for t in FIT_TEMPS]
    at_point = [fit_points.index(point) for point in response_points]
    noise_points = [(t, v, fbbs[k], fit_freqs[k]) for (t, v), k in zip(response_points, at_point)]

    # the stage noise and the devices' flicker, beside the last draws. The decks of one draw read
    # the same netlist and seed, so the kit draws the same devices in each (merge_draws checks it).
    pmos, nmos = stage_devices(netlist_text)
    noise_run = pool.submit(deck, "noise", noise_deck(header_path, netlist, noise_points), "noise")
    flicker_run = pool.submit(deck, "flicker", flicker_deck(header_path, netlist, pmos, nmos, noise_points),
                              "flicker")
    period_at = {point: 1 / surface(freq_coef, *point) for point in DRAW_GRID}
    parts = [run.result() for run in draw_runs]
    noise, flicker = noise_run.result(), flicker_run.result()
    split = len(DRAW_SPLIT)
    deck_values = [with_periods(merge_draws(parts[k * split:(k + 1) * split]), period_at)
                   for k in range(len(DRAW_SEEDS))]
    draws, starts, steps, sums = [], [], [], []
    offsets = {"p": [], "n": []}
    for values in deck_values:
        for dfdf, start, step in draw_rows(values, PAIRS_PER_DECK):
            draws.append(dfdf)
            starts += start
            steps += step
        deck_sums, deck_offsets = threshold_sums(values, PAIRS_PER_DECK)
        sums += deck_sums
        for kind in offsets:
            offsets[kind] += deck_offsets[kind]
    device_sigma = (spread(offsets["p"]), spread(offsets["n"]))
    log(f"threshold spread of one device: pmos {1e3 * device_sigma[0]:.2f} mV, "
        f"nmos {1e3 * device_sigma[1]:.2f} mV")
    weight_a, weight_b, residual = fit_components(draws, sums, device_sigma)
    weight_a_coef = fit_surface(DRAW_GRID, weight_a, DRAW_TERMS)
    weight_b_coef = fit_surface(DRAW_GRID, weight_b, DRAW_TERMS)
    enrol_weights = (surface(weight_a_coef, *ENROL), surface(weight_b_coef, *ENROL))
    sigma = math.hypot(*enrol_weights)
    start = start_cycles(starts, steps)
    for seed_index, row in enumerate(draws):
        log(f"draw {seed_index}: df/f % over the draw grid " + " ".join(f"{100 * x:+.4f}" for x in row))
    (work / "sensitivity.txt").write_text(sensitivity_text(
        code, device_sigma, [(t, v, surface(weight_a_coef, t, v), surface(weight_b_coef, t, v))
                             for t, v in DRAW_GRID]))

    # jitter and flicker at each response point
    jitters, flickers = [], []
    for k, (temp, vdd, _, _) in enumerate(noise_points):
        onoise = need(noise, [f"onoise{k}"])[0]
        jitters.append(jitter_period(onoise, slews[at_point[k]]))
        device_flicker = need(flicker, [f"p{k}", f"n{k}"])
        flickers.append(flicker_dfdf(surface(weight_a_coef, temp, vdd), surface(weight_b_coef, temp, vdd),
                                     device_sigma, device_flicker))
        log(f"noise at {temp} C, {vdd} V: period jitter {1e12 * jitters[-1]:.2f} ps, gate-referred flicker "
            f"pmos {1e6 * device_flicker[0]:.1f} uV, nmos {1e6 * device_flicker[1]:.1f} uV, "
            f"pair df/f {1e6 * flickers[-1]:.2f} ppm")

    found = {}
    for block_run in block_runs:
        found.update(block_run.result())
    icp, cint = found["icp"], found["cint"]
    log(f"pump: dc null at code {found['dc_null']:.2f}, drawn mismatch {100 * found['pump_sigma']:.3f}% rms "
        f"at code 8 and {100 * found['pump_slope_sigma']:.4f}% a code; switch-edge charge "
        f"{1e15 * found['edge_charge']:+.3f} fC a cycle; integrating capacitor {1e12 * cint:.4f} pF")
    enrol_freq = surface(freq_coef, *ENROL)
    records = [("clk_period_s", 0, CLK_PERIOD), ("vdd_v", 0, corner_vdd), ("vref_v", 0, VREF),
               ("icp_a", 0, icp), ("cint_f", 0, cint), ("reset_pulse_s", 0, found["reset_s"]),
               ("start_cycles", 0, start), ("edge_charge_c", 0, found["edge_charge"]),
               ("pump_sigma", 0, found["pump_sigma"]), ("pump_slope_sigma", 0, found["pump_slope_sigma"]),
               ("latch_offset_v", 0, found["latch_offset"]), ("latch_sigma_v", 0, found["latch_sigma"]),
               ("screen_threshold_v", 0, screen_threshold(enrol_freq, sigma, icp, cint)),
               ("eval_clk", 0, N_EVAL), ("trim_clk", 0, N_TRIM), ("screen_clk", 0, N_SCREEN),
               ("instances", 0, INSTANCES), ("ber_instances", 0, BER_INSTANCES), ("seed", 0, MODEL_SEED)]
    records.append(("enrol_point", 0, response_points.index(ENROL)))
    records += [("pump_mismatch", c, m) for c, m in enumerate(found["mismatch"])]
    records += [("freq_coef", n, c) for n, c in enumerate(freq_coef)]
    records += [("weight_a_coef", n, c) for n, c in enumerate(weight_a_coef)]
    records += [("weight_b_coef", n, c) for n, c in enumerate(weight_b_coef)]
    for k, (t, v) in enumerate(response_points):
        records += [("point_temp", k, t), ("point_vdd", k, v), ("jitter_period_s", k, jitters[k]),
                    ("flicker_dfdf", k, flickers[k])]
    for k, (t, v) in enumerate(CHECKS):
        records += [("check_temp", k, t), ("check_vdd", k, v)]
    model = run_model(work, format_params(records))
    names = ["ones_pct", "hd_inter_pct", "ber_pct", "ber_spread_pct", "ber_screened_pct", "masked_pct",
             "offset_residual_pct", "offset_edge_pct", "offset_latch_pct", "offset_latch_sigma_pct"]
    stats = dict(zip(names, need(model, names)))
    if stats["ber_spread_pct"] >= BER_SPREAD_LIMIT:
        raise BenchError(f"the bit error rate's sampling spread is {stats['ber_spread_pct']:.3f} points, "
                         f"not under {BER_SPREAD_LIMIT}")
    worst = int(need(model, ["ber_worst_point"])[0])
    if not 0 <= worst < len(response_points):
        raise BenchError(f"worst point {worst} is not a response point")
    model_freqs = need(model, [f"f_model_{k}" for k in range(len(CHECKS))])
    agree, where = agreement(CHECKS, model_freqs, check_freqs)
    for (t, v), fm, ft in zip(CHECKS, model_freqs, check_freqs):
        log(f"agreement at {t} C, {v} V (not fitted): model {fm / 1e6:.4f} MHz, "
            f"transistors {ft / 1e6:.4f} MHz, {100 * (fm - ft) / ft:+.3f}%")
    log(f"worst agreement at {where[0]} C, {where[1]} V")
    log("jitter and flicker are estimates from .noise, not a simulation of noise in transient")

    # turn of the mismatch direction from enrolment
    worst_point = response_points[worst]
    hot = (125, 1.98)
    weights_at = {point: (surface(weight_a_coef, *point), surface(weight_b_coef, *point))
                  for point in (worst_point, hot)}
    log(f"worst bit error point {worst_point[0]} C, {worst_point[1]} V")

    result = dict(stats)
    result.update({
        "ber_worst_temp": worst_point[0],
        "ber_worst_vdd": worst_point[1],
        "turn_worst_deg": turn_deg(enrol_weights, weights_at[worst_point]),
        "turn_hot_deg": turn_deg(enrol_weights, weights_at[hot]),
        "nmos_share_enrol_pct": 100 * nmos_share(enrol_weights),
        "nmos_share_hot_pct": 100 * nmos_share(weights_at[hot]),
        "freq_agree_pct": agree,
        "freq_fit_error_pct": fit_error,
        "pair_sigma_pct": 100 * sigma,
        "mismatch_residual_pct": 100 * residual,
        "start_cycles": start,
        "vbulk_code": code,
        "reset_ps": found["reset_s"] * 1e12,
        "icp_ua": icp * 1e6,
        "cint_pf": cint * 1e12,
        "edge_charge_fc": found["edge_charge"] * 1e15,
        "pump_sigma_pct": 100 * found["pump_sigma"],
        "latch_offset_mv": found["latch_offset"] * 1e3,
        "latch_sigma_mv": found["latch_sigma"] * 1e3,
        "jitter_period_ps": jitters[response_points.index(fit_points[corner_index])] * 1e12,
        "jitter_max_ps": max(jitters) * 1e12,
        "flicker_enrol_ppm": flickers[response_points.index(ENROL)] * 1e6,
        "flicker_max_ppm": max(flickers) * 1e6,
    })
    return result


def main():
    try:
        result = run(environment())
    except (BenchError, ValueError, OSError, numpy.linalg.LinAlgError) as failure:
        print(f"puf_model bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # a step below the other benches: its many decks at once must not slow the whole runs and the
    # big-deck chain, which set the length of a CI run
    os.nice(5)
    sys.exit(main())
