Real-number model
=================

The model describes one response bit by the equations of its decision path.
It is written in SystemVerilog for Icarus Verilog 13 and takes every figure
from block simulations at the same corner, made in the same run of the
``puf_model`` bench (``tools/puf_model.py``). Two top levels share its
equations (``model/cunora_equations.svh``) and its parameter file reader
(``model/cunora_params.svh``).

============================  ===============================================
file                          use
============================  ===============================================
``model/puf_stats.sv``        response statistics over many instances
``model/cunora_model.sv``     clocked model of the analog macro for the
                              controller's testbench
``model/cunora_offset.sv``    comparison offset after trim, for the pump bench
============================  ===============================================

Equations
---------

The ring frequency is a surface over temperature and supply,
``f(T, V) = sum c_ij t^i v^j`` with ``t = (T - 25 C) / 100 C`` and
``v = VDD - 1.8 V``, i up to 3 and j up to 2. The process is the corner's.

A pair's frequency difference is the sum of its devices' threshold offsets,
each weighted by a sensitivity that moves with temperature and supply. The
kit draws only a threshold offset for each device, and by the ring's symmetry
every stage's pull-up has one sensitivity and every pull-down another, so two
components carry it: ``df/f = a w_a(T, V) + b w_b(T, V)``. Here ``a`` is the
pair's pmos threshold sum (ring b less ring a, 31 devices a ring) and ``b``
its nmos sum, each over its spread, so both are unit normal draws of each
pair, kept over every point. A weight is the sensitivity to the sum times
that spread. The weights are surfaces of the same form, i and j up to 2.

The PFD starts both rings together and integrates their phase difference.
Over ``n = floor(f N_eval T_clk)`` cycles of ring A the pump delivers

``Q = Icp dT (n s + n (n - 1) / 2) + n e Icp t_rst + n q_sw``

where ``dT`` is ring B's period less ring A's, ``s`` the start offset in
units of ``dT``, ``e`` the pump's residual mismatch at the trimmed code,
``t_rst`` the PFD's reset pulse in evaluation, during which both sources
conduct, and ``q_sw`` the charge that the switch edges of the PFD and pump
move each cycle. The latch decides ``vcp - vref > V_os``, with
``vcp = vref + Q / C_int`` held between the rails. The comparison offset is
the ``df/f`` at which that decision turns, and each of the last three terms
and ``V_os`` moves it by its own share.

The residual term is the part of the pump's mismatch that the trim leaves.
Each instance has its own pump, the nominal mismatch at each code plus a
drawn offset and a drawn slope over the codes, so the code that the search
finds and the residual at that code differ from instance to instance.

The switch-edge term is the net charge a cycle that the extracted PFD and pump
deliver without mismatch when both PFD inputs rise together and the output is
held at vref, taken at the pump's DC null, where both sources match. It is
the same on every instance and every pair of the corner, and it grows only
with the window's length, while the phase term grows with its square.

``C_int`` is the pump's MIM capacitor at the corner, from its admittance at
1 MHz. The wiring and the junctions on the pump output are not added to it.

Jitter adds a random walk of ``sqrt(2) sigma_T`` a cycle to the phase
difference, so the charge gains a normal term of
``Icp sqrt(2) sigma_T sqrt((n - 1) n (2n - 1) / 6)`` rms. ``sigma_T`` is an
estimate and not a simulation of noise in transient: it is the output noise
of one ring stage at its switching point from ``.noise``, integrated from the
ring frequency to 1 THz, divided by the stage's slew, and summed over the 62
edges of a period. It is taken at each of the 15 response points, with that
point's supply, temperature, forward bias and slew from the ring run.

Flicker noise is slow against the window, so it acts as a threshold offset
of each loop device that holds through one evaluation and is drawn afresh at
the next. Its size is the gate-referred noise of one loop pmos and one loop
nmos from ``.noise``, each fully on with its drain at half the supply and
its well at the point's bias, integrated from one cycle in ten years to
``1 / (N_eval T_clk)`` (781 kHz). The low end is the product's life, because
a read can come that long after enrolment and only slower noise acts alike on
both. The high end is the window's own rate, above which the noise averages
within one window. Each device's figure is weighted as its drawn threshold
offset is, which gives every evaluation a normal ``df/f`` term of
``sqrt((w_a v_p / sigma_p)^2 + (w_b v_n / sigma_n)^2)`` rms at each point,
with ``v_p`` and ``v_n`` the devices' flicker and ``sigma_p`` and ``sigma_n``
their drawn threshold spreads. This is an estimate as well, since a loop
device conducts only on its own edges and not at a fixed bias.

The trim is the controller's binary search in trim mode, where the PFD holds
both flip-flops set, so both sources conduct through the window and the
charge is ``N_trim T_clk e(code) Icp``, with ``N_trim`` = 16. The search runs
on the instance's own pump and against its own latch offset.

Figures and where they come from
--------------------------------

====================== ============================================== ==========
parameter              simulation in the bench                        netlist
====================== ============================================== ==========
``f(T, V)``            ring with its mux2, a bank of 127 disabled      schematic
                       rings on VBulk and vbulk_gen, VBulk trimmed at
                       25 C by the production procedure, 15 points
``w_a``, ``w_b``       6 ring pairs from seeds 101 to 103, 2 pairs a  schematic
                       seed in three decks (one a supply) side by
                       side, each point of the draw grid run for a
                       fixed time at a 20 ps cap, while the ring's
                       other points run beside them in three decks of
                       their own; the sensitivities by least squares
                       on the pairs' threshold sums that the kit
                       drew, the spreads from all 744 drawn loop
                       devices
``s``                  first edges of those pairs at the mux outputs   schematic
``t_rst``              pfd with a and b rising together, pump as load  extracted
``Icp``, ``e(code)``   pump currents at vref at each code              extracted
pump spread            the same at seeds 301 to 304, each pump's       extracted
                       deviation from the nominal one fitted with an
                       offset and a slope over the codes
``q_sw``               pfd and pump, a and b from one 30 ns source,    extracted
                       output held at 0.9 V, net charge a cycle over
                       the last 4 of 8 cycles at the two codes around
                       the DC null, 25 ps cap
``C_int``              the cp cell's MIM capacitor at 0.9 V, ``.ac``   extracted
                       at 1 MHz
``V_os``               trip point of a latch without mismatch, and of  extracted
                       4 latches from seed 201 for the sigma about
                       it, each on the macro's input loading (C_int
                       set through the pump's reset pass gate and
                       released, vref through 1 kohm and 10 pF), by
                       bisection
``sigma_T``            ``.noise`` of one stage with its next two, at   schematic
                       each response point
flicker                ``.noise`` of one loop pmos and one loop nmos   schematic
                       at each response point
====================== ============================================== ==========

A draw point runs for a fixed simulated time whatever the ring's speed:
160 ns at 1.62 V, 125 ns at 1.8 V and 105 ns at 1.98 V. In that time the
ring at -40 C in ss gives its first rising edge and two whole periods after
it, with about 10% to spare. Each ring's period is the mean over the whole
periods between its second rising edge and its last one, counted by the ring
run's period at that point. The time and the 20 ps cap are checked by the
``draw_step`` bench (see the step convergence record).

The agreement row compares ``f(T, V)`` with the same ring at 50 C and 1.7 V,
-10 C and 1.9 V, and 100 C and 1.65 V, which no fit uses. The bench writes
these points and both frequencies to its log.

The bench also writes ``sensitivity.txt`` into its run folder for the
pair-by-pair check of the model against transistor draws. It holds the VBulk
code, the drawn threshold spread of one loop device of each type, and at each
point of the draw grid the two sensitivities ``w_a / (sigma_p sqrt(62))`` and
``w_b / (sigma_n sqrt(62))``. A pair's predicted ``df/f``, its period of ring
B over that of ring A less one, is the first times the pair's pmos threshold
sum (ring B's 31 loop devices less ring A's) plus the second times its nmos
sum.

Statistics
----------

1,024 instances of 64 pairs are drawn with one fixed seed. Each instance has
its own latch offset, the systematic trip point plus a drawn part, its own
pump and the trim that the search finds on them. The enrolment is one noisy
evaluation at 25 C and 1.8 V. At each of the 15 points of -40, 0, 25, 85 and
125 C by 1.62, 1.8 and 1.98 V every pair is read once more, with that point's
jitter and flicker, and the instance's rate is the share of its bits that
differ from enrolment. ``ber_pct`` is the mean of that rate over the
instances at the worst point, and ``ber_spread_pct`` the standard error of
that mean. The bench fails if the spread is 0.2 points or more.
``ones_pct`` and ``hd_inter_pct`` are taken over the first 32 instances, as
the specification counts them. Screening runs an 8 clk window at enrolment
and masks the pairs whose ``|vcp - vref|`` is below the level of a pair 0.15
sigma from zero, at most 8 of the 64, the smallest first, and
``ber_screened_pct`` is the worst mean over all instances of the share of
the kept bits that differ.

The model also prints the share that each term of the offset equation adds
to the comparison offset at enrolment (``offset_residual_pct`` as the rms
over the instances, ``offset_edge_pct``, ``offset_latch_pct`` for the
systematic trip point and ``offset_latch_sigma_pct`` for its drawn sigma). The
bench prints the turn of the weight vector ``(w_a, w_b)`` from enrolment to
the worst point and to 125 C and 1.98 V (``turn_worst_deg``,
``turn_hot_deg``) and the nmos share of a pair's variance,
``w_b^2 / (w_a^2 + w_b^2)``, at enrolment and at 125 C and 1.98 V
(``nmos_share_enrol_pct``, ``nmos_share_hot_pct``). A bit flips with a
probability of about the turn over 180 degrees before noise.

Terms of the comparison offset
------------------------------

Each term's share of the comparison offset at enrolment, and the block
figures behind it, from one run a corner of ``signoff sim
signoff/cunora.toml puf_model --corner tt`` (and ``--corner ss_cold``,
``--corner ff_hot``) of the bench as described here, rings, muxes and bias
from the schematic, pfd, cp and latch from their extracted layout; the CI run
of commit e8c91c2 printed the same figures. The shares come from the model,
the block figures from the bench's decks.

============================= ========= ========= =========
figure                        tt        ss_cold   ff_hot
============================= ========= ========= =========
residual term, rms (%)        0.00065   0.00137   0.00043
switch-edge term (%)          0.0099    0.0048    0.0054
latch offset, systematic (%)  0.0021    0.0028    0.0016
latch offset, drawn sigma (%) 0.00036   0.00062   0.00024
``q_sw`` (fC a cycle)         -0.64     -0.23     -0.45
``C_int`` (pF)                0.346     0.391     0.303
pump spread at code 8 (%)     2.49      3.19      1.73
DC null (code)                7.15      7.44      7.75
============================= ========= ========= =========

The switch-edge term is the largest at every corner. All four add to about
0.013% at tt, 0.0095% at ss_cold and 0.0076% at ff_hot, under the
specification's 0.1%, because the phase that a pair gathers grows with the
square of the window while a fixed charge a cycle grows only with it. The
drawn pumps differ from the nominal one mainly by an offset, nearly the same
at every code (the drawn slope is 0.007 to 0.013% a code), and each
instance's search finds its code on its own pump.

The pump bench's offset equation (``model/cunora_offset.sv``) takes ``q_sw``
from its parameter file when the file gives it (``edge_charge_c``) and prints
whether it did. The pump bench does not give it, so its ``model_offset_pct``
holds no switch-edge term.

Results
-------

Figures from the puf_model runs of the clean-clone CI run of commit
008de65 (the same to every digit printed as in the run of 9767f68, before
the bench ran its decks side by side), rings, muxes and bias from the
schematic, pfd, cp and latch from their extracted layout. The statistics
come from the model.

=================== ======= ======= ======= =========
figure              tt      ss_cold ff_hot  limit
=================== ======= ======= ======= =========
ones_pct            48.68   49.02   49.12   45 to 55
hd_inter_pct        49.76   49.77   49.79   45 to 55
ber_pct             3.00    3.10    3.01    5
ber_spread_pct      0.069   0.070   0.069
ber_screened_pct    3.22    3.30    3.12    2
freq_agree_pct      0.072   0.082   0.062   2
masked_pct          7.20    6.31    8.06
turn_worst_deg      2.98    2.88    3.16
nmos share (%)      1.73    1.70    1.83
nmos share hot (%)  3.35    3.24    3.60
pair sigma (%)      0.428   0.437   0.415
sum residual (%)    0.010   0.011   0.009
start_cycles        0.934   0.927   0.933
reset pulse (ps)    1145    1841    858
icp (uA)            10.07   7.53    12.90
latch offset (mV)   16.47   12.41   21.35
latch sigma (mV)    2.83    2.76    3.12
jitter, enrolment   19.2    11.4    19.5
jitter, largest     32.9    37.8    28.2
flicker (ppm)       59.7    65.9    54.1
=================== ======= ======= ======= =========

Jitter is the period jitter in ps at the corner's own point and the largest
over the 15 points, and flicker the rms df/f of a pair at enrolment, both
estimates from ``.noise``. The nmos share is a pair's variance carried by
its nmos at enrolment and at 125 C and 1.98 V.

The bit error rate meets its row at every corner, with its worst point at
125 C and 1.98 V, and its sampling spread over 1,024 instances is 0.07
points. At the enrolment point itself, where only noise acts, it reads 1.68
to 1.73%. The drawn threshold spread of one loop device is 10.3 mV for the
pmos and 4.3 mV for the nmos at 1.68/0.6. The two weights turn by 2.9 to 3.2
degrees between enrolment and the worst point, which alone gives about 1.8%,
and the jitter of the 33 MHz ring gives most of the rest (a tt run of the
model with the noise terms removed gave 1.76%). The screened rate misses the
stretch row at every corner (3.1 to 3.3%), because the screen masks the
pairs nearest vref while the decision turns 12 to 21 mV above it, and noise
rather than the pairs nearest zero now sets most of the rate.

With the first landing's ring (nmos 0.84/0.3) and 32 instances the rate read
4.39 to 4.79%, and 64 instances gave 5.35% at tt. Two earlier forms of this
bench read higher still: at the 25 ps cap of the whole bench the draws' df/f
was off by up to 0.17% and the model gave 5.7 to 6.1%, and with components
taken as the two leading singular vectors of the six draws it gave 6.6 to
6.8%.

The pump bench's ``model_offset_pct`` is the same offset equation on that
bench's own sample: residual mismatch at vref at the found code, icp there,
the reset pulse from the pfd run of the puf_model bench on the same sample,
and the ring's period in trim, with a zero start offset and no latch
offset. One nominal run at tt (``signoff sim signoff/cunora.toml pump
--corner tt --samples 0``) found code 10, a residual of 2.30% and gave
0.0047%.

The clocked model
-----------------

``cunora_model`` has the controller's analog ports. At each clk edge while
``pfd_en`` is high and ring pair ``sel`` is enabled, it adds the charge of the
ring cycles of that clk, from the pair's ``pair_dfdf`` in evaluation or from
``pump_mismatch`` at ``cp_trim`` in trim. ``cp_rst`` returns vcp to vref.
``dec`` follows the latch 1 ns after ``latch_clk`` rises. The clocked model has
no jitter, so its answers follow from its file. Its parameter file is named by
``+params=FILE``; ``tests/cases/model_example.params`` trims to code 9 and
answers 0xb3c50f966a17e248.

Parameter file
--------------

One record a line, ``name index value``, with index 0 for a scalar. A line
beginning with ``#`` is a comment. An unknown name, a line of another form, an
index out of range, a repeated record or a missing one that the top level
needs stops the run with an error.
