Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was
worked through the plan and the specification by reading only. Each case below
is tracked to the run or test that shows it fixed or still open. Severity is
high where a row or the main function fails, medium where a check would miss a
fault.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - DR1
     - With ring A on both PFD inputs the pump sources overlap only for the
       reset pulse, so the search nulls skew, injection and latch offset
       instead of the DC current mismatch.
     - high
     - ``trim_mode`` switches a long reset delay into the PFD (overlap
       1.5 ns or more, under half the ff_hot period), C_int is 0.34 pF and
       N_trim is 32 clk.
     - ``pump`` prints the trimmed code beside the code of best DC match.
   * - DR2
     - The kit's inverters speed up when hot at low supply and slow down at
       high supply, so a forward bias that rises with temperature can add
       error instead of cancelling it.
     - high
     - The ring sweep was run first. Ring lengths were chosen so the native
       drift is small and of opposite sign at the two extremes (see
       the ring sweep record), and fbb rises with temperature.
     - ``make ring_sweep`` (recorded), ``osc_tc`` at every row point.
   * - DR3
     - Forward bias speeds only the pull-up half of each stage, so the lever is
       small.
     - high
     - A pmos-dominated stage (pmos 0.42/0.8, nmos 0.84/0.3). The sweep shows
       6 to 9% of frequency for 0.4 V of forward bias.
     - ``make ring_sweep``, ``osc_tc``.
   * - DR4
     - Forward-biased well current at 125 C sags VBulk by tens of mV that
       the 25 C trim cannot see.
     - high
     - fbb stays near 0.25 V hot, where the well current is a few uA for the
       whole array, and the divider output resistance is about 2.5 kohm.
     - ``osc_tc`` at ff_hot, 125 C, 1.98 V prints ``well_ua`` and ``fbb_v``.
   * - DR5
     - A diode load under-models the pfet junction's hot current, and the
       load check compared loads only in power-down.
     - medium
     - ``ro_load`` is made of off pfet_01v8 and nfet_01v8 devices with the
       ring's junctions and static drain levels.
     - ``load_check`` row at 125 C and -40 C, wells at VDD - 0.3 V and
       VDD - 0.4 V.
   * - DR6
     - The controller was missing from both supply budgets, and a running
       clock in power-down adds about 100 uA.
     - high
     - The response leaves serially (33 flops), pd resets the controller
       asynchronously and the host holds clk low in power-down.
     - ``powerdown`` row without the controller's gates, which stay on the
       pending list with their 3 uA budget.
   * - DR7
     - The longest runs overran CI.
     - high
     - One ``whole`` run a corner with both signs, a reduced array with only
       the selected mux path, the 124 idle rings as one load bank, and
       serial runs of the 8 GB power-down deck.
     - Bench timings in the README.
   * - DR8
     - The pair spread leaves no room for common offset and pair drift.
     - high
     - The pmos carries most of the delay and of the mismatch. Common offset
       is budgeted at 0.01% of f.
     - ``make pair_mc`` (recorded); the model's statistics are not built
       yet.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - R1
     - pd raised mid-evaluation with clk stopped leaves a synchronous reset
       unapplied, so a pair keeps running and the wake is skipped after
       release.
     - high
     - pd and rst_n assert the controller's reset asynchronously, and it is
       released on the second clk edge. The wake count restarts on every
       release.
     - The controller test raises pd at pair 20 with clk stopped and checks
       en_pair, pfd_en and ready at once, then a full wake.
   * - R2
     - Nothing clears the PFD between pairs, so a flip-flop left set by one
       bit corrupts the next.
     - high
     - ``pfd_en`` from the controller holds both flip-flops cleared while
       sel, trim_mode or en_pair change and while vcp is reset.
     - The controller test checks the order of pfd_en against sel and
       en_pair on every clk. ``whole`` runs one bit transition (1 then 0) on
       transistors. The opposite transition is not run on transistors yet.
   * - R3
     - Only addresses 0 and 1 run on transistors, so a miswired select in
       the mux trees passes every row.
     - medium
     - A transistor-level bench of the full array steps through all 64
       addresses.
     - ``array_address`` (see the README for where it runs).
