* well bias for the ring array
* fbb = vdd - vbulk is a share of vdd less a diode stack, so it rises with temperature

.subckt vbulk_gen t3 t2 t1 t0 pd vbulk vdd vss

* power-down control
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie vbulk pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wells to vdd in power-down

* top resistor
xrtop vdd r1 vss sky130_fd_pr__res_high_po w=0.69 l=4 $ sets fbb near 0.14 v at code 0

* trim, 15 equal units so heads do not spoil the binary weights
xu8a r1 u81 vss vbulk_unit
xu8b u81 u82 vss vbulk_unit
xu8c u82 u83 vss vbulk_unit
xu8d u83 u84 vss vbulk_unit
xu8e u84 u85 vss vbulk_unit
xu8f u85 u86 vss vbulk_unit
xu8g u86 u87 vss vbulk_unit
xu8h u87 r2 vss vbulk_unit
xu4a r2 u41 vss vbulk_unit
xu4b u41 u42 vss vbulk_unit
xu4c u42 u43 vss vbulk_unit
xu4d u43 r3 vss vbulk_unit
xu2a r3 u21 vss vbulk_unit
xu2b u21 r4 vss vbulk_unit
xu1a r4 vbulk vss vbulk_unit

* bypass switches, a high trim bit opens its switch and raises fbb
* A bit's bypass is 8 / units switches of w=2 in parallel, so each on resistance is a quarter
* of its segment and every weight shrinks by the same fifth, which keeps the steps binary.
xs8 r1 t3 r2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 740 ohm, a quarter of 8 units
xs4a r2 t2 r3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4b r2 t2 r3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2a r3 t1 r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b r3 t1 r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2c r3 t1 r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2d r3 t1 r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1a r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1c r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1d r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1e r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1f r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1g r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1h r4 t0 vbulk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom resistor and diode stack
xrbot vbulk d2 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ divider share near 0.3
xd2a d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ wide and long: weak inversion, steep tc
xd2b d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd2c d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd2d d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd1a d1 d1 foot vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd1b d1 d1 foot vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd1c d1 d1 foot vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xd1d d1 d1 foot vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfoot foot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling
xcd vbulk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vbulk_gen

.subckt vbulk_unit a b sub
xr a b sub sky130_fd_pr__res_high_po w=2.85 l=1.2 $ about 370 ohm with heads
.ends vbulk_unit
