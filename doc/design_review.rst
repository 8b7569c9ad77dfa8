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
     - ``pump`` prints the trimmed code beside the code of best DC match:
       1 and 4 LSB apart at tt and 1 and 5 at ss_cold in two samples, so
       ``cp_match_trimmed`` still misses 2% (open). ``pump_skew`` adds a
       6 fF bench capacitor at the PFD's a input (``signoff sim ... pump_skew
       --corner tt --samples 2``): it made 45 to 50 ps of skew rather than the
       10 ps aimed at, and moved each trimmed code by 1 LSB and the match by
       0.8%, so 10 ps is worth about 0.2%.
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
       noise. ``sim puf_model``: ber 4.44, 4.35 and 4.74% at tt, ss_cold and
       ff_hot (model), worst at 125 C and 1.98 V, where the nmos share of a
       pair's variance has grown from 17% to 30%.

Cases from the second reading
-----------------------------

These cases were numbered R1 to R3 when they were found; they are S1 to S3
here, since the review of the completed specification below uses R1 to R9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - S1
     - pd raised mid-evaluation with clk stopped leaves a synchronous reset
       unapplied, so a pair keeps running and the wake is skipped after
       release.
     - high
     - pd and rst_n assert the controller's reset asynchronously, and it is
       released on the second clk edge. The wake count restarts on every
       release.
     - The controller test raises pd at pair 20 with clk stopped and checks
       en_pair, pfd_en and ready at once, then a full wake.
   * - S2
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
   * - S3
     - Only addresses 0 and 1 run on transistors, so a miswired select in
       the mux trees passes every row.
     - medium
     - A transistor-level bench of the full array and mux trees enables one
       pair at a time and checks that only its rings reach a and b, ring A
       first (ring B is slowed by a bench capacitor).
     - ``array_address`` row on six addresses that set and clear every
       select bit (0 errors in the CI run of 484769a). ``make
       array_address_full`` on all 64 gave 0 errors in the first landing,
       60 quiet errors of 64 in a fresh clone of c227024 (cause not found),
       and 0 errors on the landed ring (fresh clone of d02998b).

Review of the first landing
---------------------------

The landed circuit was reviewed from its netlists, a clean-clone rerun of the
whole bench at tt, its saved waveforms, and a rerun of the ring sweep's deck at
the six process and supply points it had left out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - L1
     - In trim, b is a passed through the trim 2:1's second gate, so b lags a
       by 54 to 58 ps at tt, which the search nulls as a 1.1% current
       mismatch.
     - high
     - Both PFD inputs take tree A's root through one gate each, and each
       root drives one in0 and one in1, so the loads are equal.
     - ``pump`` prints ``trim_skew_ps``, now at the first and third ring
       edges of the first trim window: -36 to +14 ps at tt, -64 to +21 ps
       at ss_cold and -14 to +5 ps at ff_hot over 8 mismatch samples each
       (CI run of 484769a). The remaining skew is the mismatch of the two
       gate paths; it is not under 5 ps in every sample. With the held-set
       trim it moves charge once a window, at the first edge: 64 ps at
       7.5 uA is 0.5 fC against about 20 fC a code over the window.
   * - L2
     - The whole bench's coarse step locked its pair numerically (0.38%
       became 0.01%), so the bits were decided by start offsets.
     - high
     - A 25 ps step cap from the convergence record; the whole bench prints
       each pair's df/f and start offset, and a 20 fF bench capacitor on
       ring A0's enable gives pair 0 a start offset against its skew.
     - The step convergence record; ``whole`` at tt: +0.389% and -0.386%,
       start offsets -276 ps and -47 ps, 4.98 ns gathered; ss_cold and
       ff_hot in the README.
   * - L3
     - The pump bench's stand-in clock ran 42% slow at tt.
     - medium
     - The PFD is fed from ring A0 and its mux path in a reduced array.
     - ``pump`` at every corner in CI.
   * - L4
     - No forward-bias law of temperature alone meets the frequency-error
       row, since the ring's drift changes sign with supply.
     - high
     - The ring sweep over nine points and recorded ring attempts; see the
       design failures and the ring sweep record.
     - ``make ring_sweep``, ``osc_tc``. The row stays pending.
   * - L5
     - CI took 52 minutes against the 30-minute aim, and the step cap of L2
       makes the whole and pump runs dearer.
     - medium
     - The wake is cut from 500 to 100 clk (2 us), later to 50 clk (1 us)
       from the worst start-up figure of 0.45 us at every corner and
       crossing, and to 32 clk (0.64 us) from the landed ring's worst of
       0.28 us (``make crossings``); KLU is used in the
       whole and pump runs; the pump bench holds ring A0 alone as
       transistors. Each bench's CPU time is budgeted in the README.
     - The README's bench timings and the CI time.
   * - L6
     - The analog macro's 5.47 uA of power-down current leaves 4.5 uA for
       the controller's gates, not yet simulated.
     - medium
     - The controller's routed gate netlist from the stock flow, on the
       kit's cell SPICE, is in the powerdown deck. It draws 0.40 uA of the
       5.87 uA total at ff, 1.98 V, 125 C, once the flow keeps the delay
       cells out of hold repair.
     - ``signoff sim ... powerdown --corner ff_hot``; ``flow`` fails when the
       committed gate netlist differs from the flow's.
   * - L7
     - The pfd_clear bench could pass without setting a flip-flop.
     - medium
     - en starts low, so the PFD is cleared before the first edge, and an
       unset flip-flop counts in ``clear_errors``.
     - ``pfd_clear`` at every corner and at the four crossings: 0 errors.

Reading of the revised plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - P1
     - A diode-NMOS divider cannot give a forward-bias slope that follows
       the supply.
     - high
     - The recorded attempts aim at the ring's supply-temperature
       interaction instead of the divider.
     - Design failures, ring attempts.
   * - P2
     - More hot forward bias at 1.98 V breaks the sag, the window or the
       evaluating current.
     - high
     - Hot forward bias is held near 0.27 V or less in every attempt.
     - ``osc_tc`` prints ``fbb_v`` and ``well_ua``.
   * - P3
     - The matched trim gates recover about one of the five LSB missed at
       ss_cold.
     - high
     - ``trim_charge`` prints the net charge a cycle at each code with both
       PFD inputs on one node, at 100, 50 and 25 ps caps (the null moves by
       under 1 LSB). There the charge equals the DC currents times the up and
       down pulse widths, and the down pulse is about 100 ps wider. Wider
       steering switches changed nothing. The cause is a dead time of the
       steering pairs at opposite edges, set by the skew between each
       driver's pass-gate and inverter paths. A pass gate at l = 0.35 um
       brings the trim null within 0.5 LSB of the dc null at every corner
       on the extraction.
     - ``null_codes`` at tt, ss_cold and ff_hot (extracted pfd and cp);
       ``pump`` at every corner.
   * - P4
     - The start offset of a skewed pair always has the skew's sign.
     - high
     - Merged into L2.
     - ``whole`` prints ``start_pair0_ps``, against pair 0's skew.
   * - P5
     - The CI budget does not add up.
     - medium
     - Merged into L5.
     - The README's bench timings.

Review of the completed specification
-------------------------------------

This review was held after the specification's parts were all built. Its
cases were found by rerunning ``make demo`` and ``make pair_mc`` in a fresh
clone, profiling one pump run, a bound study over the ring sweep and one
reading of the netlists, benches, layout scripts and model. R1, R3 and R4
were closed by the work on response stability, read against the cases of the
third review below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - R1
     - The bit error row is met at the model's one seed of 32 instances
       (4.44 to 4.74%), but 64 instances or another seed give 5.2 to 5.5%,
       so its expected value is at the limit.
     - high
     - The row's figure is the expected rate over 1,024 instances, with its
       sampling spread printed (0.07 points) and jitter and flicker at each
       point. The ring's nmos went from 0.84/0.3 to 1.68/0.6, so the turn of
       a pair's mismatch direction fell from 9.4 to about 3 degrees. The rate
       is about 3% at every corner, inside the row; the 2.5% aimed for is
       missed after three recorded attempts (design failures), since the
       jitter of the slower ring now sets most of it.
     - ``puf_model`` (``ber_pct``, ``ber_spread_pct``, ``turn_worst_deg``);
       ``make pair_mc`` for the pair-by-pair agreement.
   * - R2
     - The latch saw equal 1 kohm sources in its benches, while in the macro
       its plus input floats on C_int and its minus input sits on 1 kohm and
       10 pF, so kickback moves the trip point by about 17 mV.
     - medium
     - The latch bench and the model's latch deck load the latch as the
       macro does, and the model adds the systematic offset to each
       instance's draw. The offset is about 0.2 trim LSB at every corner, so
       no circuit change is needed.
     - ``latch_tran`` in ``signoff/latch.toml`` (extracted): +16.5, +12.1 and
       +22.0 mV at tt, ss_cold and ff_hot, 3.8 to 3.9 mV sigma over 8
       samples.
   * - R3
     - The ring's stage nodes carry no wire estimate.
     - medium
     - Every stage node carries 0.5 fF, the estimate for 3 um of li1 and
       met1 at a 3 um stage pitch, until the ring is drawn.
     - ``make ring_sweep`` and ``osc_tc`` on the ring with the estimates.
   * - R4
     - The model trims every instance on one nominal pump, its offset
       equation leaves out the switch-edge charge, and C_int is the typical
       value at every corner.
     - medium
     - Each instance draws its own pump mismatch (spread from four pump
       draws at the corner) and takes the code that the binary search finds
       on it. The switch-edge charge is measured on the extracted pfd and cp
       and enters the offset equation, and C_int is measured at the corner.
       The model's description gives one figure for each term.
     - ``puf_model`` (``edge_charge_fc``, ``cint_pf``, ``pump_sigma_pct``,
       ``offset_edge_pct``).
   * - R5
     - ``make demo`` failed in a fresh clone for want of the drawn cells, and
       ``make pair_mc`` stopped on a deck that ignored the corner's supply.
     - high
     - Every make target that simulates builds the controller image and the
       drawn cells first. ``pair_mc`` takes its enrolment supply from the
       corner and runs with the supply held at 1.8 V, at the draw decks'
       10 ps cap.
     - Each make target of the README run once from a fresh clone, with its
       outcome in the README.
   * - R6
     - CI took 85 to 110 minutes against its 120-minute limit.
     - high
     - The lock orders its rows longest run first. The pump bench starts
       awake, stops after the last strobe and runs its trim at a 100 ps cap.
       The trim window is 16 clk, osc_tc and powerdown run on KLU, and the
       drawn cells' configurations run beside cunora's. The ring runs only
       the first 4 clk of each trim window, which halves the pump bench's
       trim transient; the array's wiring row has a configuration of its
       own, started beside cunora's; the whole bench's host starts two clk
       after ready. The pump's dc sweeps hold no co-simulation, after one
       of them deadlocked (design failures).
     - The clean-clone CI time and the bench timings in the README.
   * - R7
     - The frequency-error row is out of reach with a diode-nmos divider on
       the landed ring, because its drift changes sign with supply.
     - high
     - No fix within the specified generator. The bound is a script over
       the ring sweep record, and the datasheet states it with the slope
       that would meet the row (one that rises with supply). It was rerun on
       the ring with the larger nmos, and the row stays out of reach.
     - ``make freq_bound``: 8.07% for one law of temperature and 6.64% per
       process, 4.21% for a free law of temperature and supply (7.99%,
       6.08% and 3.53% on the ring before).
   * - R8
     - The trim nulled the net charge a cycle, so the trimmed code landed 3
       to 5 LSB from the best DC code at ss_cold.
     - high
     - In trim the PFD holds both flip-flops set, so the pump drifts by its
       DC mismatch. The reset pass gate is on low-threshold devices, since
       at ss_cold it left vcp 126 to 200 mV off vref after the clear, and
       the trim legs are steered instead of switched at their sources,
       since an off leg conducted for hundreds of ns.
     - ``pump`` prints the trimmed code, the best DC codes and their
       distance, and ``cp_match_trimmed`` at every corner, 8 samples
       (extracted core).
   * - R9
     - The VBulk trim was far from binary, pfd_clear measured no pump
       charge, idd_eval left out the controller's gates, and the cp's nmos
       source row was not common-centroid.
     - medium
     - Bypass switches scaled by bit, pfd_clear on vcp with the pump's
       reset released, the gates' current from a gate-level run in the
       whole bench, and the nmos sources and reference units in two
       fingers about the down pair's centre.
     - ``vbulk_trim_dnl`` (0.20 to 0.24 LSB), ``pfd_clear``, ``whole``
       (``idd_ctrl_ua``), ``signoff run signoff/cp.toml``.
   * - R10
     - The datasheet and README gave the residual term alone as the
       comparison offset after trim, about a tenth of the sum.
     - medium
     - Both give the sum of the four terms, 0.013 / 0.0095 / 0.0076%.
     - ``puf_model`` (offset terms).

Reading of the revised plan
---------------------------

One reading of the plan's last section against R1 to R9, by hand
calculation, before the ring was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test
   * - Q1
     - How the nmos area is spent decides the turn: a longer nmos alone
       halves it but loses pair spread.
     - high
     - The nmos went to 1.68/0.6, the same W/L at four times the area. The
       turn is 2.88 to 3.12 degrees at the corners, as the reading's study
       gave, and the pair spread stays at 0.42 to 0.44%. 2.52/0.9 turns by
       1.5 degrees but runs at 20 MHz, and its rate came out higher, because
       the window holds fewer cycles against the jitter.
     - ``puf_model`` (``turn_worst_deg``, ``nmos_share_hot_pct``,
       ``pair_sigma_pct``); design failures, ring attempts for stability.
   * - Q2
     - A 5% spread check cannot be shown with 30 pairs.
     - high
     - The model is checked pair by pair on the draws of ``make pair_mc``,
       which its fit never saw, and its device spreads against the kit's
       mismatch formula. The 30-pair figures are recorded with their 95%
       intervals.
     - ``make pair_mc`` (``tools/pair_stats.py``), recorded in the README.
   * - Q3
     - The out-of-reach record of the frequency-error row describes the
       ring that the change replaces.
     - high
     - The ring sweep and the bound were rerun on the new ring. The bound
       stays over 6% (8.07% for one law, 6.64% per process), so the row
       stays out of reach, and the pending list gives the new figures. The
       locked record itself still names the earlier ring's attempts.
     - ``make ring_sweep``, ``make freq_bound``.
   * - Q4
     - The CI budget does not add up after the ring change: benches that
       count ring periods grow with a slower ring.
     - medium
     - The draw decks run a fixed simulated time a point, osc_tc measures
       rises 2 to 6 in a fixed 400 ns, pair_mc runs fixed windows, and the
       startup run is 2 us. The whole bench keeps its 25 ps cap (50 ps is
       5.5% off at tt), so a longer evaluation window was not taken. The
       puf_model bench runs its decks side by side, the wake is 32 clk, and
       the whole runs and the big-deck chain take priority.
     - The clean-clone CI time (38.3 minutes for commit 008de65) and the
       bench timings in the README.
