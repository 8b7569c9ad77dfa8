Step convergence
================

Two rings in one transient lock to each other through the solver when the
time step is coarse, since both share one step sequence. Every bench that
compares two rings' edges or integrates the pump's charge therefore sets a
step cap, and the cap is taken from the run below: the figure at the chosen
cap lies within 5% of its value at half the cap.

Ring pair at the PFD
--------------------

``benches/convergence/pair_step.sp`` holds pair 0 of the reduced array with
the whole bench's skew capacitor (1.6 fF on ring B0's stage 15) and its
start-offset capacitor (20 fF on ring A0's enable), the mux paths, the PFD and
the pump, and runs the same 1.6 us transient at four caps. The pair starts at
300 ns. The figures are the pair's frequency difference at the PFD inputs over
rises 3 to 19 (ring A faster is positive), the start offset of b behind a at
the first rise, and vcp less vref 1.28 us after the start. Schematic rings
with the extracted core, ``signoff sim signoff/cunora.toml step_pair --corner
ss_cold -j 1``, and the same with ``--corner tt`` and ``--corner ff_hot``,
each run alone in about 30 minutes.

.. list-table::
   :header-rows: 1

   * - Step cap
     - df/f, ss_cold
     - Start offset, ss_cold
     - df/f, tt
     - Start offset, tt
     - df/f, ff_hot
     - Start offset, ff_hot
   * - 100 ps
     - 0.399%
     - -261 ps
     - 0.457%
     - -197 ps
     - 0.458%
     - -99 ps
   * - 50 ps
     - 0.478%
     - -380 ps
     - 0.456%
     - -180 ps
     - 0.400%
     - -124 ps
   * - 25 ps
     - 0.468%
     - -373 ps
     - 0.432%
     - -191 ps
     - 0.405%
     - -119 ps
   * - 12.5 ps
     - 0.467%
     - -373 ps
     - 0.430%
     - -192 ps
     - not run
     - not run

At 50 ps the frequency difference is 2.2% (ss_cold), 5.5% (tt) and 1.2%
(ff_hot) off its value at 25 ps, so 50 ps misses the rule at tt, although
the 100 and 50 ps figures agree with each other there. At 25 ps it is within 0.1% (ss_cold) and
0.35% (tt) of its value at 12.5 ps. The whole bench therefore keeps its 25 ps
cap, and the pump bench's cap is in the section on the held-set trim. The ff_hot run was stopped in its 12.5 ps transient to free a core for
the whole bench. At 25 ps vcp ends 587, 774 and 926 mV above vref at
ss_cold, tt and ff_hot, and at ss_cold the gathered phase (5.99 ns) is 16
times the start offset.

A tighter truncation tolerance does not replace the cap on the landed ring
either. One draw deck of the ``puf_model`` bench (seed 101, tt, the three
1.8 V points, two pairs), run by hand in ngspice with a 100 ps cap and
``trtol`` at 1, 0.3, 0.1 and 0.03 (ngspice's default is 7), put the pairs'
df/f up to 0.054, 0.042, 0.031 and 0.012 points off the 10 ps figure with
6,523, 11,159, 17,275 and 25,537 time points, where the 20 ps cap is 0.0027
points off with 18,786: at about the same number of steps, the tolerance
leaves the pair's figure ten times further off than the cap.

Before the ring change this deck took its threshold from the supply at time
zero, which is 0 V under the supply ramp, so that record read the crossings
at 0 V. It is not carried over.

As a cross-check on the ring before that change, at ff_hot, two lone rings
with no shared node but ground (one with a 0.7 fF capacitor) gave 0.416% at
25 ps and 0.366% at 12.5 ps in one deck, and 0.366% at 12.5 ps when each ring
ran in its own deck, where the solver cannot couple them. With reltol 1e-4
and a 100 ps cap the same two rings locked (0.001%), so a tighter tolerance
does not replace the cap.

Pump charge in trim
-------------------

``benches/pump/trim_charge.sp`` drives both PFD inputs from one node in trim
mode and holds the pump output at 0.9 V, and prints the net charge a cycle at
each trim code. In the two mismatch samples run at ss_cold (``signoff sim
signoff/cunora.toml trim_charge --corner ss_cold --samples 2``) the null code
moved by 0.3 LSB from 100 ps to 50 ps and by at most 0.9 LSB from 50 ps to
25 ps, against 0.57 to 0.61 fC a code.

Mismatch draws of the model
---------------------------

``tools/draw_step.py`` runs the ``puf_model`` bench's draw decks of seed 101
(two ring pairs with mismatch, each over the nine points of the draw grid,
each point for its fixed simulated time) at 25, 20, 10 and 5 ps, and once
more at the bench's cap with twice the time a point, and prints the largest
change of a pair's df/f against the next finer cap. Schematic, ``make
draw_step`` in a fresh clone of commit 953e460 (19 minutes, exit 0), on the
ring with nmos 1.68/0.6. The first three rows are those of the earlier run
in the working tree before the bench's cap moved to 20 ps, to the digits
shown; that run took its longer run at 10 ps (0.0010, 0.0008 and 0.0008%).

.. list-table::
   :header-rows: 1

   * - Comparison
     - tt
     - ss_cold
     - ff_hot
   * - 25 ps against 20 ps
     - 0.0158%
     - 0.0101%
     - 0.0071%
   * - 20 ps against 10 ps
     - 0.0053%
     - 0.0044%
     - 0.0033%
   * - 10 ps against 5 ps
     - 0.0203%
     - 0.0271%
     - 0.0139%
   * - 20 ps, twice the time a point
     - 0.0049%
     - 0.0022%
     - 0.0027%

The 10 ps against 5 ps figure comes from one pair at the 1.62 V points, where
5 ps reads +0.015, -0.007 and -0.020% off a value on which 10 ps, 20 ps and
the longer run agree within 0.005%. Variants of the pair Monte Carlo deck,
run by hand on one sample and not committed, showed the same scatter at 5 ps
and 2.5 ps between three-period windows, while their twelve-period means at
2.5 ps fell on the 10 ps value within 0.003%, so the 5 ps row is read as the
scatter of a short window and not as convergence.
The draw decks run at 20 ps, within 0.0053% of 10 ps at every corner, which
halves their cost. The fixed time a point is 160 ns at 1.62 V, 125 ns at 1.8
V and 105 ns at 1.98 V, about 10% more than the five rises need at -40 C in
ss.

On the ring before (nmos 0.84/0.3, 65 MHz) 25 ps was 0.13 to 0.23% off 10
ps, because one pair at -40 C and 1.98 V read +0.12% where it held -0.008%,
and the decks ran at 10 ps. A lone ring's frequency changes by 0.1% between
these caps, well inside the model's 2% agreement row, so the ring deck keeps
25 ps.

Other benches
-------------

``osc_tc`` compares one ring's frequency at the row temperature with its
frequency at 25 C, so a step error common to both runs cancels. Its ring
runs cap the step at 25 ps. The run at every corner and at the four points
of the grid's extremes, ``signoff sim signoff/cunora.toml osc_tc --corner
tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,125`` in working trees of
commit 961e5c5 with the deck's cap set to 25 and to 12.5 ps, against the 20
ps figures of the CI run of commit 9767f68 (schematic):

.. list-table::
   :header-rows: 1

   * - Process, point
     - freq_error_pct at 25 ps
     - at 20 ps
     - at 12.5 ps
   * - tt, -40 C, 1.62 V
     - 5.090
     - 5.091
     - 5.095
   * - tt, -40 C, 1.98 V
     - 5.523
     - 5.517
     - 5.502
   * - tt, 125 C, 1.62 V
     - 6.632
     - 6.636
     - 6.640
   * - tt, 125 C, 1.98 V
     - 6.061
     - 6.052
     - 6.043
   * - ss, -40 C, 1.62 V
     - 3.317
     - 3.319
     - 3.323
   * - ss, -40 C, 1.98 V
     - 8.000
     - 7.989
     - 7.975
   * - ss, 125 C, 1.62 V
     - 3.679
     - 3.681
     - 3.684
   * - ss, 125 C, 1.98 V
     - 9.549
     - 9.541
     - 9.534
   * - ff, -40 C, 1.62 V
     - 5.587
     - 5.590
     - 5.593
   * - ff, -40 C, 1.98 V
     - 4.378
     - 4.369
     - 4.355
   * - ff, 125 C, 1.62 V
     - 7.272
     - 7.275
     - 7.280
   * - ff, 125 C, 1.98 V
     - 4.791
     - 4.782
     - 4.768

At 25 ps every figure lies within 0.03 points (0.5%) of its value at 12.5
ps.

``startup`` keeps its 20 ps cap. Its figure is the end of the last ring
period that lies more than 0.1% off the final one, so a step error moves it
by whole periods. The same runs at 25 and 12.5 ps (``signoff sim
signoff/cunora.toml startup --corner tt,ss_cold,ff_hot -j 1``, working trees
of commit 961e5c5, schematic) against the CI run of commit 9767f68 at 20 ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us at 25 ps
     - at 20 ps
     - at 12.5 ps
   * - tt
     - 0.2442
     - 0.2442
     - 0.2442
   * - ss_cold
     - 0.2986
     - 0.2494
     - 0.2494
   * - ff_hot
     - 0.1797
     - 0.1576
     - 0.1576

At 25 ps the figure moves by one period at ss_cold and ff_hot (20% and 14%),
while 20 ps gives the 12.5 ps figure at every corner.

``pair_mc`` compares the two rings of a
mismatched pair at three points, as the draw decks do, and runs at 10 ps,
half their cap. ``pfd_clear`` runs at
10 ps and again at 5 ps in every run, and prints the change of its charge
figures as ``step_change_pct`` (0.02% at tt).

Latch trip points of the model
------------------------------

The ``puf_model`` bench finds each latch's trip point by a bisection of 13
strobes over +-60 mV (one step is 15 uV), each strobe a 69 ns transient. The
same four mismatched latches and their macro loading (the decks that the clean-
clone CI run of b30f660 wrote at each corner) were run again with the strobe's
step capped at 10 and 20 ps instead of 5 ps, by editing the ``tran`` line of
each deck and running it with ngspice in its own folder. Extracted latch; trip
points in mV, latches 0 to 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 ps
     - 10 ps
     - 20 ps
     - CPU time, 10 / 20 ps
   * - tt
     - 13.147, 18.875, 19.534, 14.041
     - 13.147, 18.860, 19.534, 14.041
     - 13.132, 18.860, 19.519, 14.026
     - 92 / 57 s
   * - ss_cold
     - 9.060, 14.876, 15.139, 9.983
     - 9.075, 14.876, 15.139, 9.983
     - 9.075, 14.876, 15.139, 9.983
     - 120 / 80 s
   * - ff_hot
     - 17.688, 23.914, 24.924, 18.845
     - 17.688, 23.914, 24.924, 18.845
     - 17.673, 23.899, 24.910, 18.830
     - 94 / 50 s

Every trip point at 20 ps is within one bisection step of its value at 10
and at 5 ps, against a latch sigma near 3 mV, so the deck runs at 20 ps. At
5 ps the deck took 147 to 160 s. The model's tt figures from ``signoff sim
signoff/cunora.toml puf_model --corner tt --samples 0`` are unchanged but for
the latch sigma, 2.8335 mV at 5 ps and 2.8339 mV at 20 ps.

Pump trim with the held-set PFD
-------------------------------

In trim the PFD holds both pump sources on through the window, so the trim
transient no longer resolves edges and its step is set by the ring. The pump
bench runs it at a 100 ps cap. The run below repeats one sample a corner at
50 ps on the extracted core, with ``tools/pump_bench.py --step-cap 50p`` in
the environment of the sample's folder from ``signoff sim
signoff/cunora.toml pump --corner tt,ss_cold,ff_hot --samples 8 -j 3``. The
figures are vcp at the four strobes, MSB first.

.. list-table::
   :header-rows: 1

   * - Sample
     - 100 ps (V)
     - 50 ps (V)
     - Code
     - Trim CPU time, 100 / 50 ps
   * - tt, sample 2
     - 1.07617, 0.91142, 0.95252, 0.91783
     - 1.07586, 0.91124, 0.95192, 0.91721
     - 4 at both caps
     - 185 / 185 s
   * - ss_cold, sample 4
     - 1.03653, 1.09421, 0.98132, 0.86892
     - 1.03660, 1.09434, 0.98197, 0.86978
     - 1 at both caps
     - 133 / 146 s
   * - ff_hot, sample 1
     - 0.99736, 0.77680, 0.84221, 0.91919
     - 0.99741, 0.77664, 0.84213, 0.91924
     - 6 at both caps
     - 278 / 213 s

The largest change is 0.87 mV, and each strobe's vcp less vref is within
3.5% of its value at 50 ps. The CPU times come from a shared machine and
show that the ring, not the cap, sets the step. The dc sweeps add 10 to 40 s.

The bench starts awake, with pd low at the operating point and a
controller image whose wake lasts 2 clk, and stops 50 ns after the last
strobe. A run from power-down with the product's wake, to 5.9 us, is the
``pump_from_pd`` bench (``tools/pump_bench.py --from-power-down``). The
first comparison, on the pump whose trim legs were switched at their
sources, moved the first strobe of ss_cold sample 4 by 52 mV, because the
off legs were still running down 2.3 us after pd fell. With the legs
steered, ``signoff sim signoff/cunora.toml pump_from_pd --corner
tt,ss_cold --samples 2`` against the same samples of ``pump`` gives the same
codes and vcp at the four strobes, MSB first, as below (extracted core).

.. list-table::
   :header-rows: 1

   * - Sample
     - Awake (V)
     - From power-down (V)
     - Largest difference
   * - tt, sample 1
     - 1.10596, 0.85912, 0.99247, 0.92561
     - 1.10600, 0.85895, 0.99115, 0.92627
     - 1.33 mV
   * - tt, sample 2
     - 1.05103, 0.79671, 0.92923, 0.86230
     - 1.05066, 0.79674, 0.92931, 0.86242
     - 0.37 mV
   * - ss_cold, sample 1
     - 1.05494, 0.89005, 0.98024, 0.93540
     - 1.05489, 0.88960, 0.98003, 0.93511
     - 0.45 mV
   * - ss_cold, sample 2
     - 1.00994, 0.83881, 0.92908, 0.88335
     - 1.00996, 0.83811, 0.92924, 0.88306
     - 0.70 mV

The differences reach 1.33 mV, over the 0.1 mV aimed at, and they are of
the size of the step cap's own effect (up to 0.87 mV between 100 and 50 ps
above, on the pump before the legs were steered). One trim LSB moves vcp by
54 to 105 mV, so neither changes a decision. The 100 and 50 ps comparison was
not repeated on the steered legs, and the ff_hot samples of ``pump_from_pd``
were still running when this was written.

With ngspice's default sparse solver in place of KLU, tt sample 2 gave the
same code 4 and vcp within 0.34 mV (1.07642, 0.91145, 0.95256, 0.91749 V),
but the dc figures moved in the fourth digit (match_trimmed_pct 1.16102
against 1.16041), and the run took 223 s of trim and 191 s of dc sweeps
against 185 s and 27 s.
