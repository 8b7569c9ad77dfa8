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
the whole bench's skew capacitor (0.7 fF on ring B0's stage 15) and its
start-offset capacitor (20 fF on ring A0's enable), the mux paths, the PFD and
the pump, and runs the same 1.6 us transient at four caps. The figures are
the pair's frequency difference at the PFD inputs (ring A faster is positive)
and the start offset of b behind a. Schematic, ``signoff sim
signoff/cunora.toml step_pair --corner ss_cold`` and ``--corner ff_hot``.

.. list-table::
   :header-rows: 1

   * - Step cap
     - df/f, ss_cold
     - Start offset, ss_cold
     - df/f, ff_hot
     - Start offset, ff_hot
   * - 100 ps
     - 0.445%
     - -581 ps
     - 0.209%
     - -122 ps
   * - 50 ps
     - 0.400%
     - -500 ps
     - 0.457%
     - -200 ps
   * - 25 ps
     - 0.422%
     - -518 ps
     - 0.354%
     - -172 ps
   * - 12.5 ps
     - 0.423%
     - -519 ps
     - 0.365%
     - -171 ps

At 25 ps the frequency difference is within 0.2% (ss_cold) and 3.2% (ff_hot)
of its value at 12.5 ps, and at 50 ps it is 5.4% and 25% off. The whole bench
and the pump bench use a 25 ps cap. The tt run of this deck did not finish
its operating point and was stopped, so tt has no record here.

As a cross-check at ff_hot, two lone rings with no shared node but ground
(one with the 0.7 fF capacitor) gave 0.416% at 25 ps and 0.366% at 12.5 ps in
one deck, and 0.366% at 12.5 ps when each ring ran in its own deck, where the
solver cannot couple them. With reltol 1e-4 and a 100 ps cap the same two
rings locked (0.001%), so a tighter tolerance does not replace the cap.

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

``tools/draw_step.py`` runs the ``puf_model`` bench's draw deck of seed 101
(two ring pairs with mismatch, each over the nine points of the draw grid) at
25, 10 and 5 ps and prints the largest change of a pair's df/f against the
next finer cap. Schematic, ``make draw_step`` (``signoff sim
signoff/cunora.toml draw_step --corner tt,ss_cold,ff_hot``).

.. list-table::
   :header-rows: 1

   * - Step cap
     - tt
     - ss_cold
     - ff_hot
   * - 25 ps against 10 ps
     - 0.131%
     - 0.046%
     - 0.170%
   * - 10 ps against 5 ps
     - 0.0032%
     - 0.0018%
     - 0.0031%

The model's bit error rate turns on pairs whose df/f is near zero, so an
error of 0.1% in one pair at one point reads as drift. At 25 ps one pair at
-40 C and 1.98 V read +0.12% where it holds -0.008% at 10 ps and 5 ps. In
variants of the deck run by hand and not committed, the 25 ps reading stayed
with that pair alone, with each of its rings alone, and with 40 pF or 200 pF
on VBulk instead of 8 pF, so neither the other rings nor the bias couple it. The draw
decks therefore run at 10 ps, within 0.0032% of 5 ps. A lone ring's frequency
changes by 0.1% between these caps, well inside the model's 2% agreement
row, so the ring deck keeps 25 ps.

Other benches
-------------

``pair_mc`` and the ring runs of ``osc_tc`` and ``startup`` cap the step at
20 ps, below the 25 ps that the pair run supports. The drift figures of
``pair_mc`` were not rerun at 10 ps and can carry the error found above. ``pfd_clear`` runs at
10 ps and again at 5 ps in every run, and prints the change of its charge
figures as ``step_change_pct`` (0.02% at tt).
