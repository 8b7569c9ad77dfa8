* ring oscillator, 31 inverting stages and a two-stage buffer
* every pmos well sits on vbulk, so forward bias speeds the pull-up

.subckt ro en out vbulk vdd vss

* enable stage
xnp1 n0 en vdd vbulk sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ same as the inverters
xnp2 n0 n30 vdd vbulk sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnn1 n0 n30 nx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xnn2 nx en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.2436 as=0.4872 pd=1.97 ps=3.94

cw0 n0 vss 0.5f $ wire estimate as in ro_inv

* 30 inverters
xi1 n0 n1 vbulk vdd vss ro_inv
xi2 n1 n2 vbulk vdd vss ro_inv
xi3 n2 n3 vbulk vdd vss ro_inv
xi4 n3 n4 vbulk vdd vss ro_inv
xi5 n4 n5 vbulk vdd vss ro_inv
xi6 n5 n6 vbulk vdd vss ro_inv
xi7 n6 n7 vbulk vdd vss ro_inv
xi8 n7 n8 vbulk vdd vss ro_inv
xi9 n8 n9 vbulk vdd vss ro_inv
xi10 n9 n10 vbulk vdd vss ro_inv
xi11 n10 n11 vbulk vdd vss ro_inv
xi12 n11 n12 vbulk vdd vss ro_inv
xi13 n12 n13 vbulk vdd vss ro_inv
xi14 n13 n14 vbulk vdd vss ro_inv
xi15 n14 n15 vbulk vdd vss ro_inv
xi16 n15 n16 vbulk vdd vss ro_inv
xi17 n16 n17 vbulk vdd vss ro_inv
xi18 n17 n18 vbulk vdd vss ro_inv
xi19 n18 n19 vbulk vdd vss ro_inv
xi20 n19 n20 vbulk vdd vss ro_inv
xi21 n20 n21 vbulk vdd vss ro_inv
xi22 n21 n22 vbulk vdd vss ro_inv
xi23 n22 n23 vbulk vdd vss ro_inv
xi24 n23 n24 vbulk vdd vss ro_inv
xi25 n24 n25 vbulk vdd vss ro_inv
xi26 n25 n26 vbulk vdd vss ro_inv
xi27 n26 n27 vbulk vdd vss ro_inv
xi28 n27 n28 vbulk vdd vss ro_inv
xi29 n28 n29 vbulk vdd vss ro_inv
xi30 n29 n30 vbulk vdd vss ro_inv

* output buffer, drives the mux input and its wire
xbp1 b1 n30 vdd vbulk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 b1 n30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 out b1 vdd vbulk sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbn2 out b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ro

* The long, narrow pmos makes the pull-up most of each stage delay, so forward
* bias has leverage and the pmos carries most of the mismatch. With these lengths
* the native drift has a small spread from ss 1.62 V to ff 1.98 V (ring sweep).
.subckt ro_inv a y vbulk vdd vss
xp y a vdd vbulk sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ source shared with the next stage
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ four times the area of 0.84/0.3 at its w/l, so its share of a pair's mismatch stays small at every point
cw y vss 0.5f $ wire to the next stage, 3 um of li1 and met1 at a 3 um stage pitch
.ends ro_inv
