* phase-frequency detector: two static set-only flip-flops, and-reset with delay
* static flip-flops rather than tspc, so the state holds through long en=0 spells and 125 c leakage

.subckt pfd a b en trim_mode up upb dn dnb vdd vss

* flip-flops, mirrored
xfa a rst qa vdd vss pfd_dff
xfb b rst qb vdd vss pfd_dff

* output drivers
xua qa up upb vdd vss pfd_drive
xdb qb dn dnb vdd vss pfd_drive

* reset detect and short delay
xrn qa qb r0 vdd vss pfd_nand2
xr1 r0 r1 vdd vss pfd_inv
xr2 r1 r2 vdd vss pfd_inv
xr3 r2 r3 vdd vss pfd_inv
xr4 r3 rshort vdd vss pfd_inv

* trim holds the reset off, so both flip-flops stay set through the window
xtm trim_mode tmb vdd vss pfd_inv
xrb rshort rshortb vdd vss pfd_inv
xsel rshortb tmb rsel vdd vss pfd_nand2

* reset, also held while en=0
xrs en rsel rst vdd vss pfd_nand2
.ends pfd

* d tied high: q set by the rising clk edge, cleared by rst
.subckt pfd_dff clk rst q vdd vss
xc1 clk ckb vdd vss pfd_inv
xc2 ckb ck vdd vss pfd_inv

* master
xm1 ck mb rst m vdd vss pfd_aoi21
xm2 m mb vdd vss pfd_inv

* slave
xtn mb ck x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, overdrives the keeper
xtp mb ckb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for mobility
xs1 x rst q vdd vss pfd_nor2

* slave keeper, weak so the transfer gate wins
xkp1 kp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
xkp2 x ck kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
xkn2 x ckb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
xkn1 kn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
.ends pfd_dff

* complementary outputs, the pass gate matches one inverter delay
* a faster pass gate leaves the pump's switch pairs a dead time at opposite edges, which
* dumps the source node's charge into vcp on the down side and into vref on the up side
.subckt pfd_drive q out outb vdd vss
xi1 q n1 vdd vss pfd_inv
xi2 n1 out vdd vss pfd_inv wn=0.84 wp=1.68 $ drives the pump switch gates
xtn q vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the pass gate is as slow as the first inverter
xtp q vss n2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, so the pass gate is as slow as the first inverter
xi3 n2 outb vdd vss pfd_inv wn=0.84 wp=1.68 $ drives the pump switch gates
.ends pfd_drive

.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the nmos by default
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum by default
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ parallel pull-up, as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ parallel pull-up, as the inverter
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ 2x for the series stack
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ 2x for the series stack
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ 2x series stack, pmos mobility
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ 2x series stack, pmos mobility
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, single device
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, single device
.ends pfd_nor2

* y = not(a1 and a2 or b)
.subckt pfd_aoi21 a1 a2 b y vdd vss
xpa1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ 2x series stack, pmos mobility
xpa2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ 2x series stack, pmos mobility
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ 2x series stack, pmos mobility
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ 2x for the series stack
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ 2x for the series stack
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, single device
.ends pfd_aoi21
