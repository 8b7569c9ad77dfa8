Cunora datasheet
================

Cunora is a 64-bit ring-oscillator PUF hard macro for SKY130, for a supply of
1.62 to 1.98 V and a junction temperature of -40 to 125 C. Each response bit
compares the frequencies of one fixed pair of 31-stage rings. The PMOS n-wells
of all 128 rings share one bias, VBulk, whose forward bias fbb = VDD - VBulk
rises with temperature, so the rings' drift over temperature is partly
cancelled. A PFD and a charge pump integrate the phase difference of the
selected pair for 64 clock cycles, and a StrongARM latch compares the pump
output with a reference.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - vref
     - in
     - latch reference, 0.9 V, from a source of 1 kohm or less with 10 pF
   * - vb_trim[3:0]
     - in
     - VBulk trim code, static pins set at production test
   * - vbulk
     - out
     - VBulk monitor for the production trim, to be left unloaded in use
   * - pd
     - in
     - power-down: wells tied to VDD, divider and pump bias off, controller
       held in reset. The host holds clk low while pd is high.
   * - clk
     - in
     - 50 MHz logic clock
   * - rst_n
     - in
     - reset, active low, asserted at once and released on the second clk edge
   * - start
     - in
     - starts one 64-bit evaluation, taken when ready is high and the macro
       is idle, driven from clk
   * - ready
     - out
     - high 34 clk edges after pd and rst_n are released
   * - resp, resp_valid
     - out
     - response bit k and a one-clk strobe, pair 0 first
   * - done
     - out
     - all 64 bits sent, held until the next start, pd or reset

Operation
---------

After pd falls with clk running, the controller counts 32 clk (0.64 us) for VBulk and the
pump bias to settle, then raises ready. The slowest start-up of the ring is
0.28 us (ss, 1.98 V, -40 C, one of the block benches at the crossings of the
ranges, schematic), so the wake is 2.3 times it. Each start runs the pump trim and then
the 64 pairs.

The trim runs ring A of pair 0 alone into both PFD inputs, for the first
4 clk of each window. In trim the PFD holds both flip-flops set after the
first ring edge, so both pump sources conduct through the whole window and
the pump output drifts by their DC mismatch. The controller searches the 4-bit balance code from the most
significant bit: for each bit it resets the pump output to vref, runs 16 clk,
strobes the latch, and clears the bit when the output rose (the up source was
too strong). A trim step takes 23 clk.

Each pair takes 71 clk. The PFD is held cleared and the pump output reset to
vref while the pair address changes, then the PFD is enabled and one clk later
both rings start together. After 64 clk the rings stop and the PFD is cleared
in the same clk, the latch is strobed on the next, and the bit leaves on resp
with resp_valid on the one after. resp is 1 when ring A is faster. One
evaluation takes 4,636 clk, about 93 us.

Pump self-trim
--------------

The controller trims the pump after every start, with no host action:

#. Ring A of pair 0 is enabled alone, and both PFD inputs take tree A's root
   through one matched gate each. trim_mode holds the PFD's reset off while
   it is enabled, so the first ring edge sets both flip-flops and both pump
   sources conduct until the window ends. The ring runs the window's first
   4 clk only (one and a half ring periods at ss_cold), since its later edges would
   move no charge.
#. The balance code starts at 8. For each bit from the most significant, the
   pump output is reset to vref, the PFD runs for 16 clk, and the latch is
   strobed. The bit is cleared when the output rose (the up source was too
   strong) and kept when it fell, and the next bit is set for the next step.
#. After the fourth step the code is held until the next start, pd or reset.

With both sources held on, the drift of the window is the DC mismatch at vcp
near vref, and one LSB (one trim unit, about 0.85% of the pump current)
moves vcp by 79, 54 and 105 mV in 16 clk at tt, ss_cold and ff_hot. The
latch's systematic offset on the macro's inputs (+16.5, +12.1 and +22.0 mV)
is about 0.2 LSB at each corner. Each trim leg always conducts and its bit
steers it into the up source or dumps it to VSS, so a code change settles
within the 4-clk clear.

Enrolment and stable-pair screening
-----------------------------------

The response is enrolled at 25 C and 1.8 V by one evaluation, and the
enrolled response is stored by the host.

Stable-pair screening is a stretch mode, and it is defined by the model only.
At enrolment each pair is run for a short window of 8 clk, and the pairs whose
pump output ends nearest vref are masked: those below the level that a pair
0.15 sigma from zero reaches, at most 8 of the 64, the nearest first. In use,
masked bits are ignored. The controller has no short-window mode, so this
procedure cannot yet be run through the macro's ports. With the full 64 clk
window, a tester can only mask the pairs whose decision changes when vref is
moved by a few hundred millivolts, which by a hand calculation with the
model's equations reaches about a third of that threshold.

Response stability
------------------

A bit flips when its pair's frequency difference changes sign between
enrolment and a later read. Each pair's difference is the sum of its pmos
and nmos threshold offsets, each with a weight that moves with temperature
and supply, so the direction of a pair's mismatch turns between two points
as the nmos share of its variance changes. A turn of t degrees flips about
t / 180 of the bits before noise. The ring's nmos is 1.68/0.6, so its share
of a pair's variance is 1.7 to 1.8% at enrolment and 3.2 to 3.6% at
125 C and 1.98 V, and the turn to the worst point is 2.98, 2.88 and 3.16
degrees at tt, ss_cold and ff_hot. The first landing's 0.84/0.3 nmos held 17% and 30% and
turned by about 9 degrees.

Noise adds to the turn: the jitter of both rings over the window and their
flicker noise, each taken at the point of the read (estimates from
``.noise``). At enrolment itself, where only noise acts, the rate is
1.68 to 1.73%. The window's 64 clk hold about 43 ring periods at tt, and the
noise's share of a bit falls with the square root of that count.

The table gives the expected bit error rate at the worst point, the mean over
1,024 instances (each with its own pairs, latch offset, pump mismatch and
trim) of the share of bits off enrolment, with its sampling spread. It comes
from the model, with the rings from the schematic and the pfd, cp and latch
from their extracted layout (puf_model in the clean-clone CI run of commit
008de65).

.. list-table::
   :header-rows: 1

   * - Corner
     - Expected rate, worst point
     - Sampling spread
     - Worst point
     - At enrolment
     - Turn to the worst point
     - Nmos share, enrolment / worst point
   * - tt
     - 3.00%
     - 0.07 points
     - 125 C, 1.98 V
     - 1.73%
     - 2.98 degrees
     - 1.73 / 3.35%
   * - ss_cold
     - 3.10%
     - 0.07 points
     - 125 C, 1.98 V
     - 1.72%
     - 2.88 degrees
     - 1.70 / 3.24%
   * - ff_hot
     - 3.01%
     - 0.07 points
     - 125 C, 1.98 V
     - 1.68%
     - 3.16 degrees
     - 1.83 / 3.60%

The specification's row is 5%. The rate aimed for in this design was 2.5%,
and it is missed after three recorded attempts (design failures): the turn
alone gives about 1.8%, and the jitter of the slower ring adds most of the
rest. A window of 128 clk would bring tt to about 2.5%, at twice the
evaluation time.

The model is checked pair by pair against transistor draws that its fit
never saw: each of 30 mismatched ring pairs at each corner (``make
pair_mc``) is predicted from its own drawn thresholds with the model's
sensitivities at that corner, at enrolment and at both ends of the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rms residual of df/f
     - Correlation
     - Flip rate before noise, worst (95%)
   * - tt
     - 0.027%
     - 0.998
     - 2.12% (1.46 to 3.09%)
   * - ss_cold
     - 0.027%
     - 0.998
     - 2.05% (1.41 to 2.99%)
   * - ff_hot
     - 0.025%
     - 0.998
     - 2.22% (1.52 to 3.24%)

The residual is small against the pair spread of 0.34 to 0.35% at
enrolment, and the flip rate before noise from the 30 pairs (acos of the
correlation between enrolment and an extreme, over pi) agrees with the
model's turn within its interval.

.. image:: img/ber.png

Production trim of VBulk
------------------------

At 25 C and 1.8 V, with the macro idle (rings off), the tester steps vb_trim
through its 16 codes, reads the vbulk pin at each code, and programs the code
whose forward bias VDD - vbulk is nearest 0.18 V. A higher code gives a larger
forward bias. The ``osc_tc`` bench repeats this procedure inside each run
before it measures the ring at the row's temperature and supply.

Ring and well bias
------------------

Each ring is a NAND enable stage and 30 inverters with a two-stage output
buffer. The inverter pmos is 0.42/0.8, so the pull-up is most of each stage
delay, forward bias on the wells has leverage, and the pmos carries most of a
pair's mismatch. The nmos is 1.68/0.6, four times the area of the first
landing's 0.84/0.3 at the same W/L, so its share of a pair's mismatch stays
under 4% at every point and the direction of a pair's mismatch turns by only
about 3 degrees between enrolment and the ends of the range (see Response
stability). Every stage node carries 0.5 fF of wire, the estimate for 3 um
of li1 and met1 at a 3 um stage pitch. The ring sweep (``make ring_sweep``,
schematic, recorded in the ring sweep record) gives, at constant forward
bias, a drift from 25 C to 125 C of +2.9% at ss and 1.62 V, -1.2% at tt and
1.8 V, and -4.6% at ff and 1.98 V, and 0.4 V of forward bias speeds the ring
by 12 to 19%. The ring runs 33.5 MHz and draws 25.1 uA at tt, 1.8 V and
25 C with 0.2 V of forward bias.

The generator makes fbb a share (about 0.3) of VDD less two wide
diode-connected nmos in weak inversion. The stack voltage falls about 1.8 mV/K,
so fbb rises with temperature, by 0.02 to 0.04 V from 25 C to 125 C at the
trimmed code, and by about 0.06 V for each 0.18 V of supply. The trim code
changes the divider share. In power-down a pmos ties the wells to VDD and the
stack's foot switch opens.

Frequency error over temperature
--------------------------------

The specification's frequency-error row (6% against 25 C at the same process
and supply) is not met. With the production trim at 25 C, the worst error is
9.55% at ss, 1.98 V and 125 C, 7.27% at ff_hot and 6.63% at tt (osc_tc at
every corner in the CI run of 008de65, schematic, 25 ps cap). The ring's drift from 25 C
changes sign with supply: at 1.62 V the pmos is threshold-limited and the
ring speeds up when hot, at 1.98 V it is mobility-limited and slows down.

The bound of the row comes from the ring sweep record (``make freq_bound``,
which runs ``tools/freq_bound.py`` on that record, schematic). A law is a
change of forward bias from its 25 C value of 0.2 V, with the wells inside
VDD - 0.4 V to VDD, and each figure is the least worst-case error that a
minimax search over the law's free values reaches.

.. list-table::
   :header-rows: 1

   * - Law of forward bias
     - Free values
     - Worst error
     - Where
   * - One law of temperature for every process and supply
     - one change at each temperature
     - 8.07%
     - 125 C, ff at 1.62 V against ss at 1.98 V
   * - One curved law of temperature per process
     - one change at each temperature and process
     - 6.64%
     - ss, 125 C
   * - One straight law of temperature per process
     - one slope per process
     - 6.64%
     - ss, at +1.180 mV/K
   * - A free law of temperature and supply per process
     - any bias in the window at every point and temperature
     - 4.21%
     - ss, 1.98 V
   * - The same, with the 25 C bias free at every point
     - as above, and the 25 C bias
     - 3.50%
     - ss, 1.98 V, with 0.175 V at 25 C

A generator whose forward bias follows temperature alone stays over 6%, even
with a trim set for each process. The row can be met only by a forward bias
that also follows the supply. On the first landing's ring the slopes at ss
that kept 6% were +1.2 mV/K or more at 1.98 V and +1.06 mV/K or less at
1.62 V (design review, case R7), and a divider of diode-connected nmos and
res_high_po cannot give a slope that rises with supply, because resistor
ratios carry no temperature term and the diodes' slope falls with supply
through body effect and well sag. The ring with the larger nmos moves the
bound up, from 7.99% to 8.07% for one law and from 6.08% to 6.64% for one law
per process, so the row stays out of reach. Three recorded ring attempts on
the first landing's ring reached 6.34%, 7.84% and 6.04% (design failures).
These figures come from ``make freq_bound`` on the ring sweep record of the
ring as landed (``make ring_sweep`` in a fresh clone of commit e51a42b).

Electrical characteristics
--------------------------

Figures are from simulations of the schematic with junction areas and
estimated wire loads, except where a row says extracted: the pfd, cp and latch
are drawn, and their rows use the extracted netlists. The run is named in each
row; "sim" is ``signoff sim signoff/cunora.toml BENCH``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Run
   * - Ring frequency
     - tt, 1.8 V, 25 C, trimmed
     - 33.2 MHz
     - CI run of 008de65, osc_tc
   * - Ring frequency
     - ss, 1.62 V / ff, 1.98 V, 25 C, trimmed
     - 21.0 / 47.5 MHz
     - CI run of 008de65, osc_tc
   * - Frequency error against 25 C
     - 1.8 V, -40 to 125 C, every process
     - 4.1% at most
     - CI run of 008de65, osc_tc
   * - Frequency error against 25 C
     - 1.62 V and 1.98 V, -40 to 125 C, every process
     - 9.55% at most, over the specification's 6%
     - CI run of 008de65, osc_tc
   * - Forward bias fbb
     - every process, supply and temperature, trimmed
     - 0.095 to 0.259 V
     - CI run of 008de65, osc_tc
   * - Well current of the array
     - ff, 1.98 V, 125 C
     - 6.0 uA
     - CI run of 008de65, osc_tc
   * - Settling after pd falls
     - ring within 0.1% of its final frequency
     - 0.24 us (tt), 0.25 us (ss_cold), 0.16 us (ff_hot)
     - CI run of 008de65, startup
   * - Pump current
     - code 8, least over vcp 0.6 to 1.2 V, tt / ss_cold / ff_hot, extracted
     - 10.02 / 7.51 / 12.83 uA
     - CI run of 484769a, signoff/cp.toml
   * - Pump match after trim
     - 0.6 to 1.2 V, 8 mismatch samples, tt / ss_cold / ff_hot, extracted core
     - 0.61 / 0.48 / 0.69% at most; the trimmed code is the best DC code at
       vref in 22 of the 24 samples and 1 LSB from it in two at tt
     - CI run of 008de65, pump
   * - Pump match before trim
     - code 8, as above
     - 3.02 / 3.21 / 2.05% at most
     - CI run of 008de65, pump
   * - Latch trip point
     - macro's input loading, no mismatch, tt / ss_cold / ff_hot, extracted
     - +16.5 / +12.4 / +21.4 mV, about 0.2 trim LSB
     - signoff sim signoff/latch.toml latch_tran
   * - Latch offset
     - 8 mismatch samples about the trip point, as above
     - 3.80 / 3.75 / 3.90 mV sigma
     - signoff sim signoff/latch.toml latch_tran --samples 8
   * - Latch decision time
     - 5 mV either side of the trip point, tt / ss_cold / ff_hot, extracted
     - 1.32 / 1.95 / 1.02 ns
     - CI run of 484769a, signoff/latch.toml
   * - PFD reset pulse
     - evaluation, ff_hot, extracted
     - 0.743 ns
     - CI run of 484769a, signoff/pfd.toml
   * - PFD in trim
     - both flip-flops held set through the window, cleared at en=0,
       ff_hot, extracted
     - 0 errors
     - sim pfd_block in signoff/pfd.toml
   * - VBulk trim step
     - 25 C, 1.8 V, worst step error of the 16 codes, tt / ss_cold / ff_hot
     - 0.22 / 0.24 / 0.20 LSB (3.46 mV LSB at tt)
     - CI run of 484769a, vbulk_codes
   * - Supply current, evaluating
     - tt, controller's routed gates included (45.2 uA of it), extracted core
     - 180.7 uA
     - CI run of 008de65, whole
   * - Supply current, power-down
     - ff, 1.98 V, 125 C, controller's gates included (0.40 uA of it)
     - 5.77 uA
     - CI run of 008de65, powerdown
   * - Ones in the response
     - 32 instances, 2,048 bits, tt / ss_cold / ff_hot, model
     - 48.68 / 49.02 / 49.12%
     - CI run of 008de65, puf_model
   * - Inter-chip Hamming distance
     - 496 instance pairs, tt / ss_cold / ff_hot, model
     - 49.76 / 49.77 / 49.79%
     - CI run of 008de65, puf_model
   * - Bit error rate, no screening
     - expected over 1,024 instances, against enrolment at 25 C and 1.8 V,
       worst of -40 to 125 C and 1.62 to 1.98 V, tt / ss_cold / ff_hot,
       model, jitter and flicker from .noise estimates
     - 3.00 / 3.10 / 3.01%, worst at 125 C and 1.98 V, sampling spread 0.07
       points
     - CI run of 008de65, puf_model
   * - Bit error rate, screened
     - at most 1/8 of the pairs masked, as above
     - 3.22 / 3.30 / 3.12% (stretch target 2%, missed; pending)
     - CI run of 008de65, puf_model
   * - Comparison offset after trim
     - at enrolment (25 C, 1.8 V), tt / ss_cold / ff_hot, model with
       extracted pfd, cp and latch figures
     - about 0.013 / 0.0095 / 0.0076% of f, the sum of the residual,
       switch-edge and latch terms (puf_model; Real-number model, section
       Terms of the comparison offset); the residual term alone is 0.0009 /
       0.0011 / 0.0003% at most over 8 samples (pump)
     - CI run of e8c91c2, puf_model and pump
   * - Model frequency against transistors
     - three points outside the fit, tt / ss_cold / ff_hot
     - 0.072 / 0.082 / 0.062%
     - CI run of 008de65, puf_model
   * - Controller timing
     - stock flow, sky130hd, 20 ns clock, 5% derate, slow / fast
     - +0.711 / +0.102 ns worst slack, no routing or antenna violation
     - CI run of 008de65
   * - Ring pair spread
     - 25 C, 1.8 V, 30 mismatch samples, tt / ss_cold / ff_hot
     - 0.346 / 0.353 / 0.336% sigma (10 ps cap)
     - make pair_mc, fresh clone of c060063

The evaluating current includes the controller's routed gates from a
gate-level run beside the analog one (45.2 uA against the controller's
50 uA budget); the same gate netlist is in the power-down figure.

The plots are made by ``make plots`` (tools/plots.py). The first two come
from the values of osc_tc at each corner in the clean-clone CI run of
commit 008de65, on the schematic, and the bit error plot under Response
stability from the model logs of puf_model in the same run. The corner name
gives the process, and the legend the supply of each curve.

.. image:: img/osc_freq_error.png

.. image:: img/vbulk_window.png

Layout
------

The pfd, cp and latch are drawn by ``make layout``. The pictures are made by
``tools/layout_png.py`` from the drawn GDS.

.. image:: img/pfd_layout.png

.. image:: img/cp_layout.png

.. image:: img/latch_layout.png
