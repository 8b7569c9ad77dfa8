Design review
=============

The Cunora architecture was reviewed before any circuit existed, and a second
set of cases was worked through the architecture and the specification by
reading only. Each case below is tracked to the run or test that shows it
fixed or still open. Severity is high where a row or the main function fails,
medium where a check would miss a fault.

Review of the architecture
--------------------------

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
       Within 1 LSB at tt over 8 samples, up to 2 LSB at ff_hot, and up to
       5 LSB at ss_cold, where ``cp_match_trimmed`` misses 2% (still open).
   * - DR2
     - The kit's inverters speed up when hot at low supply and slow down at
       high supply, so a forward bias that rises with temperature can add
       error instead of cancelling it.
     - high
     - The ring sweep was run first and the ring lengths were changed
       (pmos 0.42/0.8, nmos 0.84/0.3), and fbb rises with temperature. Still
       open: at one process the drift changes sign with supply, so
       ``osc_freq_error`` misses 6% at 1.62 V and 1.98 V when hot (worst
       8.68%).
     - ``make ring_sweep`` (recorded), ``osc_tc`` at every row point.
   * - DR3
     - Forward bias speeds only the pull-up half of each stage, so the lever is
       small.
     - high
     - A pmos-dominated stage (pmos 0.42/0.8, nmos 0.84/0.3). The sweep shows
       11 to 17% of frequency for 0.4 V of forward bias.
     - ``make ring_sweep``, ``osc_tc``.
   * - DR4
     - Forward-biased well current at 125 C sags VBulk by tens of mV that
       the 25 C trim cannot see.
     - high
     - fbb stays at 0.25 V or less hot, where the well current of the whole
       array is 5.4 uA at ff, 125 C and 1.98 V, and the divider output
       resistance is about 2.5 kohm, so VBulk sags by an estimated 14 mV there,
       over the 10 mV of the architecture's budgets.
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
     - ``make pair_mc`` at tt: 0.37% sigma over 30 samples, one pair in 30
       changes sign at 125 C and 1.98 V and two at -40 C and 1.62 V, before
       noise. The model's statistics are not built yet.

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
       en_pair on every clk. The ``pfd_clear`` row leaves up set, then dn
       set, clears the PFD and checks the sign of the next bit's charge on
       the transistor PFD and pump. ``whole`` runs one transition (1 then 0)
       on the whole circuit.
   * - R3
     - Only addresses 0 and 1 run on transistors, so a miswired select in
       the mux trees passes every row.
     - medium
     - A transistor-level bench of the full array and mux trees enables one
       pair at a time and checks that only its rings reach a and b, ring A
       first (ring B is slowed by a bench capacitor).
     - ``array_address`` row on six addresses that set and clear every
       select bit; ``make array_address_full`` on all 64 (0 errors at tt).
