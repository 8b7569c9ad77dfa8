* strongarm comparator with an sr output latch, precharged while clk is low

.subckt latch inp inn clk q vdd vss

* tail and input pair
xt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast, decides in 2 ns at ss_cold
xi1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ area for offset sigma under 10 mv
xi2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ twin of xi1

* cross-coupled pair
* om falls when inp wins
xn1 om op x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
xn2 op om x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xn1
xp1 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
xp2 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xp1

* precharge
xr1 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well inside the 20 ns low phase
xr2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well inside the 20 ns low phase
xr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well inside the 20 ns low phase
xr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well inside the 20 ns low phase

* isolating inverters
* the sr gates load om and op by state, which gave 5 mv of hysteresis when they sat on them directly
xb1 om s vdd vss latch_inv
xb2 op r vdd vss latch_inv

* sr latch, holds while both sides are precharged
xs1 r qb q vdd vss latch_nor2
xs2 s q qb vdd vss latch_nor2
.ends latch

.subckt latch_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for mobility
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends latch_inv

.subckt latch_nor2 a b y vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ 2x series stack, pmos mobility
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ 2x series stack, pmos mobility
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, single device
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, single device
.ends latch_nor2
