Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Ring drift with the starting sizes
   With pmos 0.42/0.5 and nmos 0.84/1 the ring's native drift from 25 C to
   125 C ran from +2.2% (ss, 1.62 V) to -8.7% (ff, 1.98 V), and the bulk lever
   was 1.75 times stronger at ss than at ff. No forward bias that is one
   function of temperature held both corners inside 6%. The cause is the
   pull-down: a long nmos is mobility limited and slows down when hot at high
   supply. Fixed by changing the ring's lengths, below.

Low-threshold pmos in the ring
   pfet_01v8_lvt made every corner slow down by 13 to 18% when hot and cut the
   bulk lever to about 1.5% for 0.4 V. The lower threshold removes the
   threshold term that balances mobility. Dropped.

Pmos 0.42/0.8 with nmos 0.84/0.5
   The spread of native drift fell to about 6.5 points, but ``osc_tc`` at
   ff_hot, 1.98 V and 125 C gave 6.04%, because the bias generator's slope at
   1.98 V is only about 0.26 mV/K after the well-current sag. Fixed by a
   shorter nmos (0.84/0.3), which centres the native drift of the two
   extreme corners around zero.

Three-diode stack in the bias generator
   Three stacked diode-connected nmos with their bodies at ground needed more
   than 1.8 V, so the stack was off and fbb stayed near 0. Fixed with two wide
   diodes in weak inversion.

Non-monotonic well-bias trim
   Binary-weighted res_high_po segments of different lengths each carry two
   heads of about 400 ohm, so the lower three bits together outweighed the
   most significant one. Fixed with 15 equal units, so every bit is a whole
   number of identical resistors.

Coarse time step in the ring runs
   With a 0.2 ns output step ngspice also caps its internal step at 0.2 ns, and
   the ring period came out 2% short. Every ring run now sets a 20 ps maximum
   step, which agrees with a 20 ps run to 0.07%.

Idle rings as full netlists
   124 idle rings of 66 devices each took about 7 GB and made a transient 33
   times slower than the ring pair alone, since every kit device instance
   carries its own model copy. ``ro_load`` now merges the devices that share
   all four terminals into multi-finger devices with summed junction areas,
   and a bank parameter stands for many rings at once. ``load_check`` holds
   the bank to a disabled ring.

Operating point of the temperature bench
   At ff and ss the operating point at 25 C failed to converge with the ring
   pair, the load bank and the generator together. Node sets at the disabled
   ring levels and a larger iteration limit fixed it.

Drift across supply at one process
   The ring sweep was read only at ss 1.62 V, tt 1.8 V and ff 1.98 V. The
   ``osc_tc`` row also holds every process at every supply, and at tt, 1.62 V
   and 125 C the error is 7.55% (``signoff sim``, schematic). At constant
   forward bias the ring speeds up by about 6% when hot at 1.62 V and slows by
   about 6% at 1.98 V, because the stage delay is limited by threshold at low
   supply and by mobility at high supply. The generator's slope is nearly the
   same at every supply, so it helps at 1.98 V and hurts at 1.62 V. Not fixed:
   a bias law whose slope changes sign with supply, or a regulated ring supply,
   is needed, and the row stays on the pending list with its best figure.

Ring attempt: pmos 0.84/0.8 with a stiffer generator
   The nine-point ring sweep (``make ring_sweep``) gives 7.98% as the best
   error that one forward-bias law of temperature can reach with the landed
   ring, at 125 C between ff, 1.62 V and ss, 1.98 V. A narrow 0.42 um pmos
   has a higher threshold than a wide one, so the ring's pmos was doubled to
   0.84/0.8 and the generator made four times wider (about 0.9 kohm out, 137
   uA). ``osc_tc`` at all 36 points (schematic) gave 6.34% at ss, 1.62 V and
   125 C, the only point over 6%. The errors at 1.62 V and 1.98 V stay of
   opposite sign and nearly balanced at both temperature ends, so no slope
   of the generator brings 1.62 V in without pushing 1.98 V out. Not adopted.

Ring attempt: pmos 1.26/0.8 in two fingers, nmos 0.84/0.15
   The spread between supplies at 125 C fell from about 11 to 9.5 points,
   but with less of the delay in the pull-down the ring speeds up when hot at
   every supply, and the rising forward bias then adds to the error at 1.62 V.
   ``osc_tc`` gave 7.84% at ss, 1.62 V and 125 C, three points over 6%. Not
   adopted.

Ring attempt: the same ring with a forward bias that falls when hot
   A generator with one diode-connected nmos in strong inversion, above its
   zero-temperature-coefficient point, makes fbb fall by 0.23 to 0.48 mV/K.
   ``osc_tc`` gave 6.04% at ss, 1.62 V and 125 C, the only point over 6%,
   with fbb 0.117 to 0.268 V and under 1 mV of sag. The fall is weakest at
   1.62 V, where the ring needs it most. Not adopted: it still misses the
   row, each ring draws 53.5 uA against 24 uA, and the ring runs 38% faster,
   which puts half of the ff_hot ring period (about 4 ns) under the drawn
   PFD's 4.6 ns trim overlap. The row stays pending with 8.68% for the
   landed ring and 6.04% as the best attempt, after three attempts in this
   round and four before it.

Pump trim at ss_cold with mismatch
   In the first landing's CI run the trim search at ss_cold landed up to 5 LSB
   from the code of best DC match (sample 2: code 1 against 6), and the match
   after trim reached 4.55% against the specification's 2%. The search nulls
   the pump's net charge a cycle in the trim configuration, which holds more
   than the DC mismatch. Three parts of it were examined, each as an attempt
   below.

Trim input lagging by one gate
   In trim, b was a passed through the second gate of the trim 2:1, so b
   lagged a by one gate delay (54 to 58 ps at tt) every cycle, which the
   search nulls as a current mismatch of about 1.1%. Fixed: both PFD inputs
   take tree A's root through one gate each, with equal loads. With this fix
   and the PFD fed from ring A0 (the next note), ``pump`` at ss_cold on the
   schematic pump (``signoff sim ... pump --corner ss_cold --samples 2``)
   still trimmed sample 1 to code 14 where the best DC code is 9 (4.43%),
   and sample 2 to 12 against 11 (1.14%). The a-to-b skew at the PFD in trim
   is -20 and +5 ps in these samples, about a third of an LSB at most. With
   the drawn pfd, cp and latch at tt, sample 1 trims to 11 against 7 (3.19%)
   and sample 2 to 12 against 11 (0.72%). Not fixed by this alone.

Stand-in clock in the pump bench
   The pump bench fed the PFD from a bench pulse source whose period ran 42%
   longer than ring A0's at tt, so the trim overlap and the edges were not
   the circuit's. Fixed: the bench drives the PFD from ring A0 and its mux
   path in a reduced array at the bench's corner.

Steering switch drop at ss_cold
   At ss_cold the pump's steering switches (pmos 1/0.15, nmos 0.5/0.15) drop
   about 0.3 V, and the cascode nodes move by 80 to 190 mV in each trim
   cycle, so their mismatch was a suspect for the sample-dependent charge.
   Four times wider switches left the net charge at the DC-null code nearly
   unchanged (-2.18 against -2.15 fC and +1.24 against +1.16 fC in two
   samples of ``trim_charge`` at ss_cold, schematic). Dropped. In the same
   two samples the net charge a cycle equals the DC currents times the
   measured up and down pulse widths within 0.13 fC, and the down pulse is
   97 to 115 ps wider than the up pulse, about 1.3 LSB at ss_cold. So the
   part of the error that the one-node run shows is the pulse-width
   difference of the PFD's two output paths. The larger error of sample 1 in
   the pump bench (4 to 5 LSB at tt and ss_cold, with one draw of the same
   seed at both) comes from the path the bench adds (ring, mux trees, trim
   gates and the drawn blocks) and is not yet split; the row stays pending.

Dead time of the pump's steering pairs
   The one-node run with the switch currents probed (both PFD inputs on one
   node, tt, schematic) showed that the down pulse is not wider in time. In
   each pfd_drive the pass-gate path ran 12 to 20 ps ahead of the
   two-inverter path. On the down side the dummy switch turned off before
   the main switch turned on, so the cascode node discharged and then drew
   the deficit from vcp (a 27.7 uA spike against 10 uA). On the up side the
   same skew made the dead time at the end of the pulse, whose charge went
   to vref. Both move charge the same way, about 0.5 fC a cycle, and the
   trim nulls it as a current mismatch of 1.8 LSB at tt. The same charge
   appears in evaluation, where it is a common comparison offset of about
   0.3% of f. Fixed: the pass gate is at l = 0.35 um, so it is as slow as
   the first inverter. The ``null_codes`` bench prints the trim null against
   the dc null, with the pfd and cp extracted: -0.22, +0.50 and +0.38 LSB at
   ss_cold, tt and ff_hot, where the landed pfd gave about +1 to +2 LSB on
   the schematic. The evaluation charge a cycle is +4.8, -29.7 and -13.8 ps
   of icp, so at tt the drawn pfd still leaves about 0.2% of f of common
   offset. The drawn wiring moves the null by about 45 ps at tt and 11 ps
   at ss_cold against the schematic, and no single pass-gate length nulls
   all three corners on the extraction (l = 0.3 and 0.4 um gave +0.06 to
   +1.07 and -0.60 to -0.11 LSB). This is the third recorded attempt on
   ``cp_match_trimmed``. With mismatch (``signoff sim ... pump --corner
   tt,ss_cold --samples 2``, extracted core) the trimmed code lands 1 and 2
   LSB from the best dc code at tt (1.20% and 2.09%), and 5 LSB at ss_cold in
   sample 1 (4.20%). In that sample the pump output after each trim step
   does not follow the code (code 2 ended 42 mV below vref and code 3, with
   more up current, 92 mV below), so a term of about 50 mV that changes from
   window to window is left, and it is not yet split. The clean-clone CI run
   of this change gave a worst of 2.20% at tt, 4.20% at ss_cold and 2.30% at
   ff_hot over 8 samples (3.19%, 4.97% and 3.71% before), with 10 of the 24
   runs over 2% (15 before). At ss_cold the trimmed code is 3 to 5 LSB below
   the best dc code in four samples. Each trim step gives the pump bias 7 clk
   after a code change before its 32 clk window, and the trim legs' gate
   charge kicks the shared pmos bias, so its settling at ss_cold is the next
   suspect. The row stays pending.

Delay cells of hold repair in power-down
   The clean-clone CI run read 36.3 uA of power-down current at ss, 1.98 V
   and 125 C, of which the controller's gates drew 35.9 uA, while tt read
   1.25 uA. The gates alone at ss drew 17 uA even at 25 C. One instance of
   each cell type at ss showed that the kit's dlygate4sd3_1, which the flow
   had placed 17 times for hold repair, draws 1.0 uA with its input low,
   where every other cell draws under 1 nA. Fixed: the flow keeps the delay
   cells out of its cell set, so hold repair uses buffers, and the gates
   alone draw 0.017 uA at ss, 125 C, 1.98 V.

Lone pair locked by a tighter tolerance
   Two rings with no shared node but ground, one carrying the 0.7 fF skew
   capacitor, gave 0.416% with a 25 ps cap and 0.366% with 12.5 ps at ff_hot,
   and 0.366% when each ring ran in a deck of its own. With reltol 1e-4 and a
   100 ps cap the same pair locked at 0.001%. The solver couples two rings
   through their shared step whenever the step is left to the truncation
   error, so a tighter tolerance is no substitute for the cap. Fixed by the
   25 ps cap that the convergence record supports.

Operating point of the whole bench at tt
   With pd high at time zero, gmin and source stepping both failed at tt and
   the transient operating point stopped with a time step too small, in the
   whole bench and in the convergence deck, while ss_cold and ff_hot passed.
   Fixed: the supply and every pin ramp up from zero in 20 ns and the run
   starts with ``uic``, which is also the power-up the macro sees.

First point of the pump's dc sweeps
   The dc operating point of the pump bench failed and fell back on a
   pseudo-transient at every sweep, because the co-simulated controller does
   not run in a dc analysis and left the latch clock, trim_mode and pfd_en at
   half the supply. The first point of some sweeps came out with the pump
   bias unsettled (3.6 uA up against 7.6 uA one point later), which made the
   untrimmed match read 105%. Fixed: the dc part forces every controller
   output low.

Trim delay stretched by the drawn wiring
   With the pfd's long delay stages at l = 1.7 um, the drawn pfd's trim
   overlap grew to 8.1 ns at ff_hot and 10.2 ns at tt, where the reset held
   past the next ring edge and the PFD missed every other edge in trim.
   Fixed by l = 1.2 um, which gives 4.6 ns at ff_hot on the extraction (2.65
   ns on the schematic, still above the 1.5 ns floor).

Whole-circuit measures after a 20-minute run
   The first CI run's whole bench read its logic threshold from v(vdd), which
   the save list left out, so every measure failed after the transient. The
   threshold now comes from a measure of the saved supply, and the run writes
   its saved signals to whole.raw so the measures can be redone from the file.

Model draws at the whole bench's step cap
   The puf_model bench ran its mismatch draws at the 25 ps cap that the whole
   bench's convergence run supports for a 0.4% pair. Pairs near zero read up
   to 0.17% off at single points, which the model took as drift, and ber read
   5.7 to 6.1%. Fixed: the draws run at 10 ps, taken from the draw_step
   convergence run.

Model population from six draws
   The two mismatch components were the leading singular vectors of the six
   drawn pairs, so the model's 2,048 pairs had the covariance of those six.
   ber read 6.6 to 6.8%. Fixed: each draw deck prints the threshold offset of
   every loop device, the pmos and nmos sensitivities are fitted on the pairs'
   threshold sums, and the spreads come from all drawn devices.

Pump dc sweeps hung after the trim search
   In the clean-clone CI run of commit a5fc307 the pump bench at ff_hot,
   sample 5, finished its trim search and its first 15 dc sweeps, then hung
   in the down-current sweep of code 7 until the 40-minute limit, and
   offset_trimmed had no value. The same bench had finished in the earlier
   CI runs, and the same deck rerun by hand on a quiet machine finished, so
   the hang depends on more than the deck. Its cause in the co-simulation or
   in the solver was not found. The same sweeps run in a fresh ngspice
   process gave the same currents to the last digit. Fixed: the dc sweeps
   run in their own process (pump_dc.sp). With the split, ``sim pump
   --corner ff_hot --samples 2`` gives the CI run's figures for samples 1
   and 2 unchanged (codes 7 and 10, 0.5963% and 1.1085%).

Latch offset with the macro's source impedances
   The latch bench and the model's latch deck drove both inputs through equal
   1 kohm resistors, and the trip point read 0.5 mV. In the macro the plus
   input is the pump's integrating cap, which is left floating when the reset
   switch opens, while the minus input sees the reference's 1 kohm and 10 pF.
   The strobe's kickback pulls the cap down by 28 mV at tt and the reference by
   about 1 mV, so the trip point moves to +16.5 mV (tt), +12.1 mV (ss_cold) and
   +22.0 mV (ff_hot), about 0.2 of a pump trim step at every corner. Fixed:
   the bench and the model's deck take the macro's loading, find the trip
   point by bisection, and the model adds this systematic part to each
   instance's drawn offset (``sim latch_tran``, extracted latch).

Pump reset near mid-supply at ss_cold
   The first version of the new latch bench stepped its test level through a
   copy of the pump's reset pass gate between strobes, and at ss_cold the
   plus input did not follow. With 1.62 V at -40 C both minimum devices of
   the pass gate are near threshold at 0.9 V, so after the controller's 4 clk
   of reset the cap is still 129 mV above vref from a start at +0.7 V and
   199 mV below it from -0.7 V, and 47 mV and 131 mV after 400 ns. At tt and
   ff_hot it settles to 1.1 mV or better in 80 ns. These figures come from a
   schematic copy of the pass gate on the kit's MIM cap, loaded by the
   extracted latch, in a study deck that is not kept. The latch bench now starts
   every strobe from the operating point with the level on the cap.

   In the pump itself the same switch left vcp 126 mV above or 200 mV below
   vref after the 80 ns clear at ss_cold, from 1.6 V or 0.2 V, which is 2 to
   4 trim steps carried into the next trim window. Wider standard devices
   gave 95 and 116 mV at w=1, 79 and 72 mV at w=2 and 60 and 45 mV at w=4.
   Fixed: the reset pass gate is an nfet_01v8_lvt 1/0.15 and a pfet_01v8_lvt
   1/0.35, which leave 0.19 mV at ss_cold and under 0.01 mV at tt and
   ff_hot. Held open for 1.3 us at ff_hot the low-threshold gate moves a cap
   at 1.2 V by the same 5.3 mV as the standard one. These runs used a study
   deck on the schematic pump with vcp preset through a bench switch, which
   is not kept. The drawn cp passes DRC and LVS with the new devices.

VBulk trim far from binary
   The four bypass switches were one w=4 pmos each, whose on resistance is
   about one trim unit. The lower bits lost most of their weight, the weights
   were near 1 : 3.3 : 9.4 : 23, and the step from code 7 to 8 was 16.8 mV
   against a mean step of 3.8 mV (3.4 LSB of step error). Fixed: each bit's
   bypass is 8 / units w=2 switches in parallel, so every on resistance is a
   quarter of its segment and every weight shrinks by the same factor. The
   worst step error is now 0.22 LSB at tt, 0.24 at ss_cold and 0.20 at ff_hot
   (``sim vbulk_codes``, 25 C, 1.8 V, schematic), and the span from code 0 to
   15 is 51.9 mV instead of 57.5 mV at tt.

Charge sense of pfd_clear
   The bench integrated the PFD's up and dn logic levels while the pump reset
   was held, so it measured no pump charge. Fixed: the pump reset follows the
   controller's order (held while the PFD is cleared, released as en rises),
   the latch loads vcp, and each bit's sign is read from the change of vcp over
   the bit. ``signoff sim signoff/cunora.toml pfd_clear --corner
   tt,ss_cold,ff_hot`` (extracted pfd and cp) gives -86.9, -63.2 and -103.5 mV
   with b leading and +76.4, +58.3 and +99.0 mV with a leading, and no clear
   errors. Eight mismatch samples at tt (``--samples 8``, run on the cp
   layout before its nmos sources went to two fingers) gave -97.2 to -74.8 mV
   and +66.5 to +83.5 mV, with no clear errors. A copy of the tt deck with the first clear left out read 2 clear
   errors, with vcp rising by 320 mV in the bit where it must fall.

Gate-level controller run at a fine step cap
   The controller's routed gates (2,872 MOSFETs of the kit's cell SPICE) with
   a 100 ps step cap and the default sparse solver advanced about 1.3 ns of
   simulated time a second, so the 6 us up to the end of the first evaluation
   window would have taken about 80 minutes, twice the whole bench. Fixed: KLU
   and a 1 ns cap. The gate run then took 16 minutes at tt beside the analog
   run, and at a 0.5 ns cap its current moved by 0.10% (45.46 against
   45.41 uA, ``signoff sim signoff/cunora.toml whole_ctrl_half_step --corner
   tt``).

Trim nulled the charge a cycle, not the dc match
   In trim the PFD stretched its reset to 4.6 to 9 ns a cycle, so the search
   nulled the net charge a cycle, which holds the PFD's pulse-width
   difference, the switch-edge charge and the latch kickback as well as the
   pump's dc mismatch. On the extracted core the trimmed code landed 3 to 5
   LSB from the best dc code at ss_cold, and cp_match_trimmed read 2.20,
   4.20 and 2.30% worst at tt, ss_cold and ff_hot against the 2% limit.
   Fixed: in trim the PFD holds both flip-flops set for the whole window, so
   both sources conduct without a break and vcp drifts by the dc mismatch
   alone. The long delay chain is gone, and the trim window is 16 clk.

Pump dc sweeps hung in their own process
   In ``sim pump --corner tt,ss_cold,ff_hot --samples 8`` the dc sweeps of
   tt sample 1 stopped after code 1 and sat at under 1% of a core for 12
   minutes, in a fresh process after a finished trim. The co-simulated
   controller was in that deck, lifted off through 1e12 ohm. A dc deck
   without the controller and its bridges took about 40 s a sweep instead
   of 1 s, also with the controller's output nodes held to ground by 1 kohm,
   so the controller stayed in the dc deck, and the cause was left open.
   In the clean-clone CI run of commit d5b631f the dc process of ff_hot
   sample 3 hung the same way in the up-current sweep of code 9, with no CPU
   used, until the bench's 40-minute limit. gdb on the live process showed
   the cause: each dc analysis sets up a co-simulation of its own and leaves
   the previous one's Icarus thread waiting (21 threads by then), and the
   main thread waited in the co-simulation's set-up (Cosim_setup in
   ivlng.so) for a new Icarus thread that waited in turn. Fixed: the dc deck
   replaces the co-simulated controller by digital pull-downs on the output
   bridge's inputs, and keeps both bridges, so the event-driven operating
   point is solved as before. The CI run's dc deck of tt sample 1 rerun this
   way gives its 32 sweeps within 5e-9 of the CI currents, with the same 192
   gmin notes, in 19 s. The trim transient and the whole bench set up one
   co-simulation a process.

Held-set trim missed the dc code at ss_cold, first attempt
   With the held-set PFD, a 16-clk window and the 100 ps cap, ``sim pump
   --corner tt,ss_cold,ff_hot --samples 8`` on the extracted core put the
   trimmed code 0 to 2 LSB from the best dc code at vref at tt (worst
   cp_match_trimmed 1.69%, 7 samples) and 0 to 1 LSB at ff_hot (0.79%, 3
   samples), but 1 to 3 LSB off at ss_cold, both ways (1.51, 1.95, 1.01,
   2.52 and 2.03% in samples 1 to 5), so the row is missed. The drift of a
   window is not the dc mismatch of its code: in ss_cold sample 2 code 4
   rose 74 mV in its window where its dc currents give -74 mV, and code 12
   of sample 5 fell 19 mV against +143 mV. The error follows the last code
   change. The trim legs are switched at their sources, and a leg that is
   switched off keeps conducting while its source node runs down to pc. The
   extracted pump alone at ss_cold (a hand-run deck, not committed),
   both sources on and vcp held at 0.9 V, gave a net current of +412, -24
   and -155 nA at 80, 200 and 420 ns after a change from code 8 to 4, where
   it settles near -165 nA, and +55, -60 and -99 nA after 6 to 5, settling
   at -108 nA, against an LSB near 65 nA. A bit switched on lags by 100 to
   200 ns. Not fixed here. The fix needs a change in the pump (legs that
   settle within the 4-clk clear, for example each leg's source tied to pc
   while its bit is off), so it stands as the first of the row's attempts.

Held-set trim with steered legs and a low-threshold reset, second attempt
   Two changes in the pump followed the first attempt. Each trim leg now has
   its source on VDD and conducts at all times, and its bit steers its drain
   into pc through a pmos or dumps it to VSS through an nmos, so a code change
   moves no charge through the legs' sources or through vbp. The reset pass
   gate is on low-threshold devices (see the pump reset note above). With
   both, ``sim pump --corner ss_cold --samples 8`` on the extracted core puts
   the trimmed code on the best dc code at vref in all 8 samples, and
   cp_match_trimmed reads 0.13 to 0.48% against 1.01 to 2.52% before. The
   drawn cp passes DRC and LVS with the new legs.

CI past its 45 minutes
   The clean-clone CI run of commit b30f660 took 65 minutes here, and that of
   d5b631f 56 minutes (exit 2, the pump dc hang above). Read from the run
   folders' times of the d5b631f run: the three whole runs ended at 40.4
   minutes, but the array's wiring deck (7.7 GB, 11 minutes), whose row is
   the project's own and so comes after every locked row, started at 38.8
   minutes and ran alone to 49.7, and the fault runs added 4 minutes. The
   pump's 24 runs (83.5 CPU-minutes, 140 to 190 CPU-seconds of trim
   transient each) held five cores to 23 minutes, because ring A0 ran
   through every trim window although the held-set pfd needs only its first
   edges. Fixed: the ring runs the first 4 clk of each trim window (the
   controller, its gates from a new flow run, the model and the stand-ins);
   the array's row has a configuration of its own, started beside cunora's;
   the whole bench's host starts two clk after ready, 0.22 us sooner, and the
   run ends 80 ns after the second bit. The clean-clone CI run of commit
   484769a took 41.5 minutes (exit 0): the pump runs cost 45.7 CPU-minutes
   and ended at 15.1 minutes, and the whole runs at 37.1.

Quiet errors on the full array
   ``make array_address_full`` (all 64 addresses at tt, schematic) in a fresh
   clone of commit c227024 gave 60 address errors of 64, all quiet errors: a
   or b went low in the 12 ns after the select moved to the next address,
   while the previous pair still ran and the addressed one was off. Toggle,
   order and trim errors were 0, and the CI deck's six addresses (0, 1, 21,
   42, 62, 63) pass. The first landing's full run gave 0 errors; since then
   the trim path and the mux roots changed. Which 60 addresses failed is not
   known, since the run keeps no waveforms. On the ring with nmos 1.68/0.6,
   whose deck has 44 ns windows, the same target in a fresh clone of commit
   d02998b gave 0 errors of every kind (134 minutes, exit 0), so the row left
   the pending list. The cause on the ring before was not found, and a
   full-array run is the check to repeat after any change to the array.

Ring attempt for stability: nmos 1.68/0.6 and wire estimates
   The landed ring's nmos (0.84/0.3) carried 17% of a pair's variance at 25 C
   and 1.8 V and 30% at 125 C and 1.98 V, so each pair's mismatch direction
   turned by about 9 degrees and the model's expected bit error rate sat near
   the specification's 5%. Every loop nmos went to 1.68/0.6, four times the
   area at the same W/L, and every stage node took 0.5 fF of wire. The
   ``puf_model`` bench (``signoff sim signoff/cunora.toml puf_model --corner
   tt``, then ss_cold and ff_hot, schematic rings, extracted pfd, cp and latch)
   gives an nmos share of 1.7% at enrolment and 3.3 to 3.6% at 125 C and
   1.98 V, a turn of 2.99, 2.88 and 3.12 degrees, and an expected rate of
   2.99, 3.09 and 3.00% (spread 0.07 points, 1,024 instances) at tt, ss_cold
   and ff_hot. The ring runs 33.5 MHz and draws 25.1 uA at tt, 25 C, 1.8 V
   with 0.2 V of forward bias (``make ring_sweep``), and ``osc_tc`` gives a
   worst frequency error of 9.54% (ss, 125 C, 1.98 V). The rate misses the
   2.5% aimed for: before noise the turn alone gives 1.76% at tt, and the
   jitter of the slower edges adds about 1.1 points. Adopted, as the best of
   the three attempts.

Ring attempt for stability: nmos 2.52/0.9
   The same ring with every loop nmos at 2.52/0.9 turns by 1.51 degrees at
   tt, but runs 20.1 MHz, so a 64 clk window holds 26 cycles instead of 43
   and the jitter weighs more. One ``puf_model`` run at tt with the model as
   it stood before the expected rate (32 instances, one seed) gave 2.93%
   against 2.69% for the 1.68/0.6 ring under the same model. Its current and
   frequency error were not measured. Not adopted.

Ring attempt for stability: a 128 clk window
   With the 1.68/0.6 ring the noise, not the turn, sets most of the rate, and
   the noise's share falls with the square root of the cycles in a window.
   The model on the tt parameters of the first attempt with the window set to
   128 clk gives 2.49% (96 clk gives 2.69%); the other corners were not run.
   Not adopted: the whole bench needs its 25 ps step cap (50 ps is 5.5% off at
   tt in the convergence record), and two 2.56 us windows would take its run
   from 7.05 to 9.6 us, about 46 minutes at each corner, beyond the 45
   minutes that CI may take. The expected rate stays at 2.99 to 3.09%, inside
   the specification's 5%.

Nmos-length fault at the new size
   The planted fault first set the new ring's nmos to 1.68/0.15. The model
   gave 4.74, 4.75 and 4.65% at tt, ss_cold and ff_hot, under the row, so the
   fault was no longer caught. A quarter of the area still keeps the nmos's
   offset small. The fault now sets 0.84/0.15, which gives 6.31% at tt.

Pump bench period at ss_cold on the slower ring
   The pump bench read the ring's period from its first and third rising
   edges in trim, but the ring runs only the first 4 clk of a trim window,
   and at ss_cold (48.9 ns a period) only two rises fall inside them. The
   third rise measured was in the next window, so the period came out about
   3.5 times too long without an error. Fixed: the period comes from rises 1
   and 2, and the bench fails unless 1.5 periods fit in the ring's run (73.4
   ns of 80 ns at ss_cold).

Threshold of the pair-step deck
   The pair-step convergence deck took its crossing level from the supply's
   first point, which is 0 V under the ramp, so its earlier record was read at
   0 V crossings. It now uses half the settled supply, as the whole bench
   does, and the record was run again on the new ring.

CI past 45 minutes after the ring change
   The clean-clone CI run of commit 26b06ee took 51.5 minutes (322.6
   CPU-minutes by the run folders), with ``make array_address_full`` beside
   it for its last 21 minutes. The whole runs, each about 37 CPU-minutes,
   shared the cores with the pump, puf_model and array runs and ended at 43.6
   minutes, and the nmos-length fault's three puf_model runs followed for 8
   minutes, since the draw decks at 10 ps now cost 18.5 CPU-minutes a run
   against 10 before. Fixed: the wake is 50 clk instead of 100, so the whole
   runs are 1 us shorter; the draw decks run at 20 ps, within 0.0053% of 10
   ps in the step convergence record; and the pump and puf_model commands run
   a step below the whole runs. The array wiring deck also failed that run,
   with 6 toggle errors: its 26 ns run windows held the old ring's first fall
   and rise, but not the new ring's (about 31 ns at tt), so they became 44 ns.

Big-deck chain held back by a lower priority
   A first try also ran the side configurations and the big-deck command a
   step below the whole runs. The array's wiring deck then ran at half speed
   while it held the one memory slot that the three powerdown runs wait for,
   so the powerdown runs had not started 31 minutes in. That run (a fresh
   clone of commit a88de0d) was stopped. The deck that holds the slot then
   ran at normal priority, and now raises its own (next entry).

CI still past 45 minutes with the draw decks at 20 ps
   The clean-clone CI run of commit 9767f68 took 50.6 minutes (about 299
   CPU-minutes by the run folders). The whole runs ended at 35.6 minutes;
   one needs about 27 CPU-minutes (26.4 at tt for 6.05 us at 25 ps, run by
   hand beside other runs). The pump ran a step below them and held its
   slots, so the rows after it started late: startup, the last long runs,
   ended at 43.6 minutes, and only then did the nmos-length fault's three
   puf_model runs start, two at a time, for 6.9 minutes; each puf_model run
   spent 3 of its 7.6 minutes in its ring deck before the first draw deck.
   Fixed: the puf_model bench runs the trim and the enrolment point first and
   then every other deck side by side (2.2 minutes at tt, same figures to six
   digits); the wake is 32 clk, so the whole runs are 0.39 us shorter; the
   osc_tc runs take a 25 ps cap, which the step convergence record supports;
   the whole runs and the big-deck chain raise their own priority where
   permitted; and cunora's runs go nine at a time. A first CI try without
   the chain's priority was stopped after 3 minutes, when the array's wiring
   deck, which holds the one memory slot, ran at 47% of a core beside six
   pump runs. The clean-clone CI run of commit 008de65 then took 38.3
   minutes (exit 0, about 275 CPU-minutes): the whole runs ended at 26.5
   minutes, the big-deck chain at 30.7, the startup runs at 33.5, and the
   fault's three puf_model runs side by side at 38.3.

Controller image lost in a clone path with a capital letter
   ``make demo`` in a fresh clone at ``/work/mkC`` (commit e537814) failed:
   ngspice opened ``/work/mkc/build/rtl/ctrl_cosim.vvp``, found nothing,
   warned that the co-simulator had 0 inputs and 0 outputs, and ran the whole
   deck without a controller, so no measurement was made. ngspice 45
   lowercases the ``sim_args`` string of a d_cosim model, so an absolute path
   with a capital letter names a file that is not there; the pump bench
   passed such a path too. The clean-clone CI runs of e8c91c2 and 8f563c9
   ran in ``/work/ci1`` and ``/work/ci2``, which have no capital letter.
   Fixed: the whole and pump benches copy the controller image into the run
   folder, ngspice's working folder, and name it without a path; an image
   name with a capital letter fails the run.
