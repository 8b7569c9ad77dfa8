Crossings
=========

Each block's shortest bench was run once, outside CI, at four corners where the
specification's ranges cross: slow and cold at high supply, fast and hot at low
supply, and the resistors and capacitors against the transistors. The corners
are in ``benches/crossings/crossings.toml`` and the run is ``make crossings``
(``signoff sim benches/crossings/crossings.toml ...``), on the schematic of
every block. No block stopped working and no figure crossed the bound that the
plan sets for it, so no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_hv
     - ss, 1.98 V, -40 C, res and cap high
   * - ff_hot_lv
     - ff, 1.62 V, 125 C, res and cap low
   * - ff_hot_rhigh
     - ff, 1.98 V, 125 C, res and cap high
   * - ss_cold_rlow
     - ss, 1.62 V, -40 C, res and cap low

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Bound
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rhigh
     - ss_cold_rlow
   * - startup, settle_us
     - 10 us (osc_startup), and the 0.64 us wake
     - 0.28
     - 0.20
     - 0.20
     - 0.20
   * - startup, fbb at the end (V)
     - 0 to 0.4
     - 0.202
     - 0.171
     - 0.258
     - 0.088
   * - load_check, well_error_pct
     - 10
     - 0.05
     - 2.15
     - 2.46
     - 0.23
   * - pfd_tran, reset_ns
     - under 10% of the ring period
     - 0.41
     - 0.38
     - 0.30
     - 0.61
   * - pfd_tran, trim_set_errors and trim_clear_errors (flip-flops held set in trim, cleared after)
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - pfd_tran, held_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cp_dc, least current over 0.6 to 1.2 V (uA, up / down)
     - about 10
     - 10.6 / 10.5
     - 9.4 / 9.5
     - 10.0 / 9.9
     - 9.7 / 9.9
   * - cp_dc, match_pct at code 8
     - reported
     - 1.00
     - 1.25
     - 1.14
     - 1.65
   * - cp_dc, idd_pd_na
     - part of the 10 uA power-down budget
     - 0.08
     - 340
     - 618
     - 0.04
   * - latch_tran, offset_mv (systematic, macro's inputs)
     - reported
     - 14.9
     - 19.8
     - 17.2
     - 17.4
   * - latch_tran, t_decide_ns
     - 2
     - 0.53
     - 0.46
     - 0.38
     - 0.68
   * - pfd_clear, clear_errors
     - 0
     - 0
     - 0
     - 0
     - 0

The start-up at ss_cold_hv (0.28 us) is the longest seen at these corners
and at the three CI corners, and the controller's wake of 32 clk (0.64 us)
is 2.3 times it. The pump's power-down leakage at fast and hot corners (0.62
uA at most) is its largest share of the power-down budget. The latch offset
in these runs is the systematic one with the macro's source impedances,
without mismatch; its spread is in the datasheet. These figures come from
``make crossings`` in a fresh clone of commit 961e5c5 (13 minutes, exit 0),
on the ring with nmos 1.68/0.6 and wire estimates. Against the run on the
ring before it (commit c227024) only the start-up moved in the digits shown
(0.27 us there).
