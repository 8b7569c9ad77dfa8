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

Pump trim at ss_cold with mismatch
   In the CI run the trim search at ss_cold lands up to 5 LSB from the code of
   best DC match (sample 2: code 1 against 6), and the match after trim reaches
   4.55% against the specification's 2%. At tt the search is within 1 LSB and
   at ff_hot within 2 LSB. The search nulls the pump's net charge a cycle in
   the trim configuration, which holds more than the DC mismatch (switch
   charge and the two paths' edge skew), and at ss_cold that part is several
   LSB in some mismatch samples. The cause is not yet split between the PFD
   and the pump; not fixed, and the row is pending.

Whole-circuit measures after a 20-minute run
   The first CI run's whole bench read its logic threshold from v(vdd), which
   the save list left out, so every measure failed after the transient. The
   threshold now comes from a measure of the saved supply, and the run writes
   its saved signals to whole.raw so the measures can be redone from the file.
