# Cunora

Cunora is a SKY130 hard macro: a 64-bit ring-oscillator physical unclonable
function (PUF) for device authentication in automotive controllers, for a
1.62 to 1.98 V supply and -40 to 125 C. Its 128 rings sit in 64 fixed pairs,
one pair a response bit, and share one n-well bias, VBulk. The forward bias
VDD - VBulk rises with temperature and counters the rings' common drift. A
phase-frequency detector (PFD), a trimmed cascode charge pump and a StrongARM
latch decide each bit, and a SystemVerilog controller trims the pump and sends
the response serially.

```
 vb_trim[3:0]                                        vbulk (monitor)
      |                                                  ^
 [ vbulk_gen: res_high_po divider, 4-bit trim, 2 diode nmos, pd tie ]
                         | VBulk, all ring n-wells
 en_pair[63:0] --> [ array: 64 pairs of ro, two 64:1 TG trees, trim 2:1 ] <-- sel[5:0], trim_mode
                         | a                 | b
                   [ pfd: two flip-flops, delayed reset, long delay in trim ] <-- pfd_en
                         | up, dn
                   [ cp: cascode sources, steering, 4-bit balance trim, 0.34 pF ] <-- cp_trim, cp_rst
                         | vcp
          vref --> [ latch: StrongARM and SR ] <-- latch_clk
                         | dec
 clk, pd, rst_n, start --> [ ctrl ] --> resp, resp_valid, ready, done
```

The datasheet is `doc/datasheet.rst`. The design review is tracked in
`doc/design_review.rst`, and design failures met on the way in
`doc/failures.rst`.

## Results

The pfd, cp and latch are drawn in Magic (`layout/*.tcl`, `make layout`) and
each passes DRC and LVS in its own configuration (`signoff/pfd.toml`,
`signoff/cp.toml`, `signoff/latch.toml`). Every row of `signoff/cunora.toml`
that runs one of them uses its extracted netlist; the rings, muxes and well
bias stay schematic with estimated wire loads. The array's wiring row has a
configuration of its own (`signoff/array.toml`), since its deck holds all 128
rings. "sim" is `signoff sim signoff/cunora.toml BENCH` at the named corners;
"CI run" is the clean-clone `.ci/run` of commit 008de65 with an empty HOME
(38.3 minutes, exit 0, nothing else running): cunora SIGNOFF OPEN with only
the pending rows open, and array, cp, latch and pfd SIGNOFF PASS. The
commits after it change records, comments and documents, and, from dbd2999,
how the whole and pump benches name the controller image (the design failure
of a clone path with a capital letter). Later clean-clone CI runs took 37.9
minutes (880a743), 41.3 (e8c91c2), 43.6 (8f563c9) and 51.5 (57a9aa7, in
`/work/FinalCI`), all exit 0 with the same verdicts and worst figures. The
last run is over the 45 minutes that CI must stay under. Its user time was
376.6 CPU-minutes, against 280 to 308 for the same work before. Its three
whole runs, the longest, which start in the first minute, ended at 34.3
minutes, against 26.5 in the run of 008de65. A fifth more user time for
the same work points to a slower host. The one change to the runs since,
copying the controller image, is a file copy a run. After the whole runs
came puf_model (to 38.5 minutes), osc_tc, the startup rows (39 to 45.5) and
the three planted faults (45.5 to 51.5), in the order that signoff runs
them. 376.6 CPU-minutes over 8 cores is 47 minutes of work alone, so on such
a host no order of the runs brings CI under 45 minutes; only less work a run
can.

| row | limit | figure | where | run |
|---|---|---|---|---|
| osc_freq_error | 6% | **out of reach**, worst 9.55% (6.63 / 9.55 / 7.27% at tt / ss_cold / ff_hot, 25 ps cap); bound 8.07% for one law of temperature and 6.64% per process (`make freq_bound`), schematic | ss, 1.98 V, 125 C | CI run |
| vbulk_window | 0 to 0.4 V | 0.095 to 0.259 V (schematic) | every row point | CI run |
| osc_startup | 10 us | 0.24 / 0.25 / 0.16 us at tt / ss_cold / ff_hot, schematic | | CI run |
| cp_match_trimmed | 2% | 0.61 / 0.48 / 0.69% worst over 8 samples at tt / ss_cold / ff_hot (extracted core); trimmed code on the best dc code at vref in 22 of 24 samples, 1 LSB off in two at tt | every corner, 8 samples | CI run |
| cp_match_untrimmed | reported | up to 3.02% (tt), 3.21% (ss_cold), 2.05% (ff_hot) | every corner, 8 samples | CI run |
| idd_pd | 10 uA | 5.77 uA (ff), 1.26 uA (tt) and 0.47 uA (ss) with the controller's routed gates (0.40, 0.036 and 0.014 uA); rings, muxes and bias schematic, pfd, cp and latch extracted | 1.98 V, 125 C | CI run |
| idd_eval | 600 uA | 180.7 uA at tt: 135.5 uA analog (extracted core) and 45.2 uA in the controller's routed gates from a gate-level run | tt | CI run |
| function_tt, function | 0 errors | 0 at tt, ss_cold and ff_hot (extracted core); bits 1 then 0, trim codes 7, 7 and 8 | every corner | CI run |
| load_check (own) | 10% | 2.46% worst (schematic) | ff_hot, 125 C | CI run |
| pfd_clear (own) | 0 errors | 0 at every corner (extracted pfd and cp) | every corner | CI run |
| array_address (own, `signoff/array.toml`) | 0 errors | 0 of 6 addresses (schematic); all 64 with 0 errors of every kind in `make array_address_full` (fresh clone of d02998b) | tt | CI run |
| offset_trimmed | 0.1% | residual term alone: 0.0009% (tt), 0.0011% (ss_cold), 0.0003% (ff_hot) worst over 8 samples (model with the extracted pump's figures); the comparison offset, the sum of the residual, switch-edge and latch terms, is about 0.013 / 0.0095 / 0.0076% (puf_model, model with extracted pfd, cp and latch) | every corner, 8 samples; the sum at enrolment | CI run; the sum from the CI run of e8c91c2 |
| ones | 45 to 55% | 48.68 / 49.02 / 49.12% (model, first 32 instances) | tt / ss_cold / ff_hot | CI run |
| hd_inter | 45 to 55% | 49.76 / 49.77 / 49.79% (model, first 32 instances) | tt / ss_cold / ff_hot | CI run |
| ber | 5% | 3.00 / 3.10 / 3.01% expected over 1,024 instances, sampling spread 0.07 points (model, jitter and flicker from .noise estimates at each point) | worst of -40 to 125 C, 1.62 to 1.98 V (125 C, 1.98 V) | CI run |
| ber_screened (stretch) | 2% | unmet, 3.22 / 3.30 / 3.12% (model) | as ber | CI run |
| model_freq_agree | 2% | 0.072 / 0.082 / 0.062% at 50 C 1.7 V, -10 C 1.9 V and 100 C 1.65 V | tt / ss_cold / ff_hot | CI run |
| logic_bench | 0 failures | 0 | tt | CI run |
| logic_reset | 0 unknowns | 0 | tt | CI run |
| flow_violations | 0 | 0 (routing DRC 0, antenna nets 0) | stock flow, sky130hd | CI run |
| flow_slack_slow | 0 ns | +0.711 ns (hold at ss_n40C_1v60; setup +10.26 ns there) | ss_100C_1v60 and ss_n40C_1v60, 5% derate | CI run |
| flow_slack_fast | 0 ns | +0.102 ns (hold at ff_n40C_1v95) | ff_n40C_1v95 and ff_100C_1v95, 5% derate | CI run |

The whole bench prints each pair's frequency difference and start offset at
the PFD (CI run, extracted core):

| corner | df/f pair 0 | df/f pair 1 | start offset pair 0 | start offset pair 1 | phase gathered, pair 0 |
|---|---|---|---|---|---|
| tt | +0.431% | -0.430% | -209 ps | -108 ps | 5.51 ns |
| ss_cold | +0.467% | -0.466% | -395 ps | -203 ps | 5.98 ns |
| ff_hot | +0.405% | -0.404% | -135 ps | -71 ps | 5.18 ns |

A positive start offset is b behind a. The skews are 1.6 fF on stage 15 of
ring B0 and of ring A1, about one pair sigma on the 33 MHz ring, and pair
0's 20 fF on ring A0's enable starts it against its skew, by a fifteenth of
the phase gathered at ss_cold. Each pair's last measured edge comes 333 ns
or more before its window ends (`edge_margin_ns`).

The pair Monte Carlo (30 mismatched ring pairs at each corner with the
supply held at 1.8 V for enrolment, 10 ps cap, schematic, `tools/pair_stats.py`;
`make pair_mc` in a fresh clone of c060063, 28 minutes, exit 0) checks the model pair by pair. Each pair's df/f at
enrolment, 125 C and 1.98 V, and -40 C and 1.62 V is predicted from its own
drawn thresholds with the model's sensitivities at that corner, from draws
that the fit never saw.

| corner | spread at enrolment (95%) | rms residual, all points | correlation | flip rate before noise, worst (95%) | sign flips of 30, hot / cold |
|---|---|---|---|---|---|
| tt | 0.346% (0.275 to 0.465%) | 0.027% | 0.998 | 2.12% (1.46 to 3.09%) | 2 / 0 |
| ss_cold | 0.353% (0.281 to 0.475%) | 0.027% | 0.998 | 2.05% (1.41 to 2.99%) | 2 / 0 |
| ff_hot | 0.336% (0.268 to 0.452%) | 0.025% | 0.998 | 2.22% (1.52 to 3.24%) | 2 / 0 |

The flip rate is acos(rho)/pi with a Fisher-z interval on rho. The drawn
threshold spread of one loop device is 10.41 mV (pmos 0.42/0.8) and 4.37 mV
(nmos 1.68/0.6) here, 10.26 and 4.27 mV in the model's draws, and 10.10 and
4.30 mV by the kit's mismatch formula.

The latch offset over 8 samples is 4.25, 4.11 and 4.21 mV sigma at tt,
ss_cold and ff_hot, and it decides in 0.52, 0.72 and 0.41 ns at most
(schematic latch, `sim latch_tran --samples 8`). The drawn latch alone
decides in 1.32, 1.95 and 1.02 ns at tt, ss_cold and ff_hot (CI run of
`signoff/latch.toml`, extracted), within its 2 ns row; its wires on the two
latching nodes are the cause of the difference.

The controller's bench (`tools/logic_bench.py`) runs `rtl/ctrl.sv` around
the clocked model of the analog macro in Icarus, with the model's example
parameter file. It predicts the trim code and the 64 response bits from that
file by the model's equations (code 9 and b3c50f966a17e248 for the example),
and the testbench checks the wake, the four trim steps, all 64 pairs, a power-down
in the middle of pair 37 with clk stopped, then a full wake and a second
response. The reset test counts every output bit that is X or Z after pd with
clk held low, after rst_n with clk running, and at eleven points while pd is
high. The planted fault `tests/faults/ctrl_trim_bit_sense.patch` inverts the
sense of the trim decision and gives 5 failures (trim code 0 instead of 9).

The planted circuit fault `tests/faults/ro_nmos_length.patch` sets the ring
stage's nmos to 0.84/0.15. The model's expected bit error rate then reads
6.30, 6.32 and 6.54% at tt, ss_cold and ff_hot (CI run, faults), against
3.00, 3.10 and 3.01% on the design.

The flow script (`flow/flow.py`) runs the stock flow in `$FLOW_HOME` on
sky130hd into `build/flow`, with CORNERS slow and fast, a hold margin of
0.1 ns and the 5% derate in `flow/ctrl.sdc`. It then times the routed design
with its extracted parasitics at four Liberty corners and converts the routed
netlist to a subcircuit on the kit's cell SPICE. The bench fails if that
subcircuit differs from the committed `benches/lib/ctrl_gates.sp`, which the
powerdown deck includes. The routed netlist holds 373 cells with devices (31 flops among them), 72 tap
cells and 566 fill cells, which have none. The kit's delay cells are kept out
of hold repair, because each drew about 1 uA at ss with its input low. The powerdown deck drives the
gates as the macro has them in power-down (pd high, clk held low, rst_n high
and start low from the host), and they draw 0.40 uA at ff, 125 C and 1.98 V
with the controller's outputs in their reset levels (CI run).

| corner | worst setup slack | worst hold slack |
|---|---|---|
| ss_100C_1v60 (repaired) | 11.172 ns | 0.811 ns |
| ss_n40C_1v60 | 10.259 ns | 0.711 ns |
| ff_n40C_1v95 (repaired) | 14.227 ns | 0.102 ns |
| ff_100C_1v95 | 14.225 ns | 0.119 ns |

Every open row is on `signoff/pending` with its reason, and `make test` prints
that list at the end.

## Setting up and running

The project needs the machine's EDA tools on PATH (ngspice 45 with XSPICE and
its Icarus link, Icarus Verilog 13, Magic, Netgen and KLayout, and OpenROAD
with the stock OpenROAD-flow-scripts under `$FLOW_HOME`), the kit under
`$PDK_ROOT`, and the
sign-off command `signoff`, which the project uses and does not change. Only
the verdict SIGNOFF PASS on the last line of `signoff run` is a sign-off; while
rows stand on the pending list the verdict is SIGNOFF OPEN. pytest comes from
PyPI and `.ci/run` installs it; `make plots` also needs matplotlib.

| command | what it does |
|---|---|
| `make demo` | builds the controller image and the drawn cells, and runs the whole circuit at the typical corner, printing the response bits, the trim code and the supply current |
| `make test` | unit tests of the measurement scripts, the controller test in Icarus, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make ring_sweep` | the ring sweep, recorded in `doc/ring_sweep.rst` |
| `make layout` | draws pfd, cp and latch in Magic into `build/layout/` |
| `make pair_mc` | the puf_model bench at tt, ss_cold and ff_hot for the model's sensitivities, then 30 mismatch samples of a ring pair at each corner with the supply held at 1.8 V for enrolment, at a 10 ps cap, and `tools/pair_stats.py` on both: spread, correlation and flip rate with their intervals, and each pair predicted from its own drawn thresholds |
| `make freq_bound` | the bounds of the frequency-error row over the ring sweep record |
| `make draw_step` | step convergence of the puf_model bench's mismatch draws at tt, ss_cold and ff_hot, recorded in `doc/step_convergence.rst` |
| `make crossings` | the block benches at the four corners where the ranges cross, recorded in `doc/crossings.rst` |
| `make array_address_full` | all 64 pair addresses on the full array at tt |
| `make plots` | the datasheet plots from the last signoff run |

`.ci/run` installs what it uses and runs `make test`.

## Bench timings

From the clean-clone CI run of commit 008de65 (38.3 minutes, 279.9
CPU-minutes user and 4.0 system by `time`, nothing else running).
CPU-minutes per bench are the summed CPU time of every process whose working
folder was that bench's run folder, read every 5 seconds (`/proc`), so a
process shorter than that is missed; "minutes" is the span from the first
run's start to the last run's end, from the run folders' times. signoff
starts runs in the order of the rows, longest first, nine at a time for
cunora (`CUNORA_JOBS` in the Makefile); the array, cp, latch and pfd
configurations run beside cunora's, one run at a time each. The whole runs
and the big-deck chain (`tools/locked_run.py`: the array's wiring deck, then
the three powerdown runs, which share one memory slot) raise their own
priority by 5 where the system permits it (as root here); the puf_model
command lowers its own by 5; the rest run at normal priority.

| configuration: bench | runs | CPU-minutes | minutes (from start) | time-out |
|---|---|---|---|---|
| cunora: whole | 3, and the controller's gate run beside the tt one | 87.2 | 26.0 (0.5 to 26.5), 5.66 us at a 25 ps cap | 90 |
| cunora: pump | 24 (8 samples, 3 corners) | 55.9 | 19.1 (0.5 to 19.6) | 40 |
| cunora: puf_model | 3 | 34.4 | 9.9 (17.7 to 27.6), each with up to six decks at once | 20 |
| cunora: powerdown | 3, one at a time (9.7 GB each) | 11.9 | 12.3 (18.4 to 30.7) | 30 |
| cunora: osc_tc | 36 | 16.6 | 6.0 (23.3 to 29.3) | 10 |
| cunora: startup | 3 | 13.1 | 4.6 (28.9 to 33.5) | 20 |
| cunora: flow, pfd_clear | 1, 3 | 1.2, 3.5 | 1.7, 1.2 | 10, 5 |
| cunora: logic, load_check, vbulk_codes | 1, 6, 3 | under 0.1 | under 0.2 | 2, 5, 5 |
| cunora faults: ro_nmos_length (puf_model) | 3, side by side | 34.0 | 4.8 (33.5 to 38.3) | 20 |
| cunora faults: load_check, logic | 7 | under 0.1 | under 0.1 | |
| array: array_address | 1 (7.7 GB) | 14.5 | 14.7 (0.5 to 15.2) | 45 |
| latch, pfd, cp: their benches and layout checks | 7 | 2.2 | 4.3 (0.5 to 4.8) | 5 to 10 |
| unit tests, controller test, layout, before signoff | | about 1 | 0.5 | |

The whole runs end at 26.5 minutes and the big-deck chain at 30.7; the three
startup runs, the last rows to start, end at 33.5, and the nmos-length
fault's three puf_model runs follow (with nine runs in flight signoff gives
each fault three, so the three corners run side by side). The CI run of
commit 9767f68, with the wake at 50 clk, the ring deck of puf_model ahead of
its draws, no raised priorities and eight runs in flight, took 50.6 minutes;
`doc/failures.rst` has the account.

## Make targets from a fresh clone

Every make target was run from a fresh clone with an empty HOME, beside
other make targets but never beside a timed CI run. The clone named is the
commit that was run. Since e537814 only the whole and pump benches have
changed, and only in how they name the controller image (see the design
failures, a clone path with a capital letter). Of the targets run at
e537814, only `make demo` runs either bench; puf_model, which `make pair_mc`
runs, takes only pump_bench's deck-running helpers, which did not change.
The `make demo` run in `/work/mkC` failed on that fault, and the row after
it is the run of the fix; in that clone, `/work/CaseA`, `signoff sim
signoff/cunora.toml pump_from_pd --corner tt` took 5 minutes, exit 0, trim
code 7. `make ring_sweep` rewrote `doc/ring_sweep.rst` byte for byte as
committed. `make crossings`, `make
draw_step` and `make pair_mc` printed the figures of `doc/crossings.rst`, of
`doc/step_convergence.rst` (draws) and of the pair Monte Carlo table under
Results, to the digits that these show.

| target | clone | minutes | exit | outcome |
|---|---|---|---|---|
| `make test` | 57a9aa7 | 51.5 | 0 | the clean-clone CI run in `/work/FinalCI`, a path with capital letters, nothing else running: cunora SIGNOFF OPEN with only the pending rows open, the other four SIGNOFF PASS; over the 45-minute ceiling on a slow host (above) |
| `make ring_sweep` | e537814 | 44 | 0 | `doc/ring_sweep.rst` rewritten as committed |
| `make freq_bound` | e537814 | under 1 | 0 | 8.07% one law, 6.64% curved and straight per process, 4.21% free |
| `make crossings` | e537814 | 13 | 0 | the figures of `doc/crossings.rst`: start-up 0.28 us at worst (ss, 1.98 V, -40 C) |
| `make pair_mc` | e537814 | 36 | 0 | the pair Monte Carlo table under Results |
| `make demo` | e537814 | 18 | 2 | failed in `/work/mkC`: ngspice lowercased the controller image's path, and the whole deck ran without a controller |
| `make demo` | dbd2999 | 24 | 0 | in `/work/CaseA`: function_tt met, bits 1 then 0, trim code 7, 180.7 uA evaluating (135.5 analog, 45.2 in the gates) |
| `make draw_step` | e537814 | 19 | 0 | the draw decks' step record in `doc/step_convergence.rst` at tt, ss_cold and ff_hot |
| `make layout` | e537814 | under 1 | 0 | the GDS of the three drawn cells (pfd, cp, latch), also within `make test` |
| `make array_address_full` | e537814 | 118 | 0 | all 64 addresses: 0 address, quiet, toggle, order and trim errors (the deck drives the enables itself, without the controller) |
| `make plots` | 57a9aa7 | under 1 | 0 | the three datasheet plots from the CI run, in its clone, matplotlib from PyPI on PYTHONPATH; the same bytes as committed |
