Real-number model
=================

The model describes one response bit by the equations of its decision path.
It is written in SystemVerilog for Icarus Verilog 13 and takes every figure
from block simulations at the same corner, made in the same run of the
``puf_model`` bench (``tools/puf_model.py``). Two top levels share its
equations (``model/cunora_equations.svh``) and its parameter file reader
(``model/cunora_params.svh``).

=========================  ===============================================
file                       use
=========================  ===============================================
``model/puf_stats.sv``     response statistics over 32 instances
``model/cunora_model.sv``  clocked model of the analog macro for the
                           controller's testbench
``model/cunora_offset.sv`` comparison offset after trim, for the pump bench
=========================  ===============================================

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

``Q = Icp dT (n s + n (n - 1) / 2) + n e Icp t_rst``

where ``dT`` is ring B's period less ring A's, ``s`` the start offset in
units of ``dT``, ``e`` the pump's residual mismatch at the trimmed code and
``t_rst`` the PFD's reset pulse in evaluation, during which both sources
conduct. The latch decides ``vcp - vref > V_os``, with
``vcp = vref + Q / C_int`` held between the rails. The comparison offset is
the ``df/f`` at which that decision turns.

Jitter adds a random walk of ``sqrt(2) sigma_T`` a cycle to the phase
difference, so the charge gains a normal term of
``Icp sqrt(2) sigma_T sqrt((n - 1) n (2n - 1) / 6)`` rms. ``sigma_T`` is an
estimate and not a simulation of noise in transient: it is the output noise
of one ring stage at its switching point from ``.noise``, integrated from the
ring frequency to 1 THz, divided by the stage's slew, and summed over the 62
edges of a period.

The trim is the controller's binary search in trim mode, where the PFD holds
both flip-flops set, so both sources conduct through the window and the
charge is ``N_trim T_clk e(code) Icp``, with ``N_trim`` = 16.

Figures and where they come from
--------------------------------

====================== ============================================== ==========
parameter              simulation in the bench                        netlist
====================== ============================================== ==========
``f(T, V)``            ring with its mux2, a bank of 127 disabled      schematic
                       rings on VBulk and vbulk_gen, VBulk trimmed at
                       25 C by the production procedure, 15 points
``w_a``, ``w_b``       6 ring pairs from seeds 101 to 103, 2 pairs a   schematic
                       deck, each kept over 9 points at a 10 ps cap;
                       the sensitivities by least squares on the
                       pairs' threshold sums that the kit drew, the
                       spreads from all 744 drawn loop devices
``s``                  first edges of those pairs at the mux outputs   schematic
``t_rst``              pfd with a and b rising together, pump as load  extracted
``Icp``, ``e(code)``   pump currents at vref at each code              extracted
``V_os``               trip point of a latch without mismatch, and of  extracted
                       4 latches from seed 201 for the sigma about it,
                       each on the macro's input loading (C_int set
                       through the pump's reset pass gate and
                       released, vref through 1 kohm and 10 pF),
                       by bisection
``sigma_T``            ``.noise`` of one stage with its next two       schematic
====================== ============================================== ==========

The agreement row compares ``f(T, V)`` with the same ring at 50 C and 1.7 V,
-10 C and 1.9 V, and 100 C and 1.65 V, which no fit uses. The bench writes
these points and both frequencies to its log.

Statistics
----------

32 instances of 64 pairs are drawn with a fixed seed. Each instance has its
own latch offset, the systematic trip point plus a drawn part, and its own
trim. The enrolment is one noisy evaluation at
25 C and 1.8 V. The bit error rate at each of the 15 points of -40, 0, 25,
85 and 125 C by 1.62, 1.8 and 1.98 V is the mean over the instances of the
share of bits that differ from enrolment, and the row takes the worst point.
Screening runs an 8 clk window at enrolment and masks the pairs whose
``|vcp - vref|`` is below the level of a pair 0.15 sigma from zero, at most
8 of the 64, the smallest first.

Results
-------

Figures from the puf_model runs of the clean-clone CI run of commit
484769a, rings, muxes and bias from the schematic, pfd, cp and latch from
their extracted layout. The statistics come from the
model.

=================== ======= ======= ======= =========
figure              tt      ss_cold ff_hot  limit
=================== ======= ======= ======= =========
ones_pct            50.20   50.10   50.44   45 to 55
hd_inter_pct        50.03   49.99   50.06   45 to 55
ber_pct             4.39    4.30    4.79    5
ber_screened_pct    3.23    4.13    3.15    2
freq_agree_pct      0.064   0.059   0.180   2
masked_pct          10.16   9.57    9.77
pair sigma (%)      0.448   0.453   0.441
sum residual (%)    0.013   0.012   0.014
start_cycles        0.893   0.892   0.894
reset pulse (ps)    1145    1841    858
icp (uA)            10.07   7.53    12.90
latch offset (mV)   16.47   12.41   21.35
latch sigma (mV)    2.83    2.76    3.12
jitter_period_ps    11.6    5.7     13.3
=================== ======= ======= ======= =========

The bit error rate meets its row at every corner, with its worst point at
125 C and 1.98 V (at tt and ss_cold -40 C and 1.62 V reads the same). At the enrolment point itself, where only the jitter
estimate acts, it reads 0.6 to 1.5%. The drawn threshold spread of one loop
device is 10.3 mV for the pmos and 12.3 mV for the nmos (the kit scales a
short nmos's offset up). The nmos carries 16 to 18% of a pair's variance at
25 C and 1.8 V and 29 to 32% at 125 C and 1.98 V, where the forward bias has
made the pull-up stronger, so the two weights turn by 9 to 10 degrees
between these points. That turn sets the bit error rate, about 5% by itself
for a turn of 9 degrees. 2,048 bits give the rate a sampling spread of about
0.5%, so the margin to the row is within two sampling spreads. The screened
rate misses the stretch row at every corner (3.1 to 4.1%) since the latch's
systematic offset joined the model: the screen still masks the pairs nearest
vref, while the decision turns about 12 to 21 mV above it.

Two earlier forms of this bench read higher. At the 25 ps cap of the whole
bench the draws' df/f was off by up to 0.17% (see the step convergence
record), and the model gave 5.7 to 6.1%. Before that the components were the
two leading singular vectors of the six draws, so the model's population had
the six draws' covariance and not the kit's, and it gave 6.6 to 6.8%.

The pump bench's ``model_offset_pct`` is the same offset equation on that
bench's own sample: residual mismatch at vref at the found code, icp there,
the reset pulse from the pfd run of the puf_model bench on the same sample,
and the ring's period in trim, with a zero start offset and no latch
offset. One nominal run at tt (``signoff sim signoff/cunora.toml pump
--corner tt --samples 0``) found code 10, a residual of 2.30% and gave
0.0047%.

The equation leaves out the charge that the pump's switch edges move each
cycle. The ``null_codes`` bench measures it on the extracted pfd and cp
without mismatch: -0.30 fC a cycle at tt, +0.04 fC at ss_cold and -0.18 fC at
ff_hot, against about 0.12 fC for the residual term above at tt. With it the
tt offset would be about three times larger, near 0.015%, still under the
specification's 0.1%, because the phase that a pair gathers grows with the
square of the window while a fixed charge a cycle grows only with it.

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
