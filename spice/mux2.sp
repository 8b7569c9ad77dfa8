* transmission-gate 2:1, s=0 selects in0
* the output diffusion is shared by the two gates of each type, so it takes half the area

.subckt mux2 in0 in1 s out vdd vss

* local select inverter
xsp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xsn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* in0 gate
xn0 out sb in0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, little junction on the tree
xp0 out s in0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, passes the high level

* in1 gate
xn1 out s in1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, little junction on the tree
xp1 out sb in1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, passes the high level
.ends mux2
