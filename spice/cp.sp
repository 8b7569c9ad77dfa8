* charge pump: cascode up and down sources steered between vcp and a dummy branch on vref
* the unit source is 5 ua, the pump sources are two units each

.subckt cp up upb dn dnb trim3 trim2 trim1 trim0 rst pd vref vcp vdd vss

* control inverters
xipd pd pdb vdd vss cp_inv
xirs rst rstb vdd vss cp_inv
xit3 trim3 tb3 vdd vss cp_inv
xit2 trim2 tb2 vdd vss cp_inv
xit1 trim1 tb1 vdd vss cp_inv
xit0 trim0 tb0 vdd vss cp_inv

* reference: resistor into a cascoded nmos diode
* the tap sets the cascode gate about 0.2 v above vbn, so every source keeps 0.2 v across it
xpsw rtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias switch, a few mv of drop
* the 172 um resistor is drawn as four series bars of 43 um, whose three extra heads add about 1%
xra1 rtop ra1 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ a quarter of the 172 um that sets iref near 5 ua
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ a quarter of the 172 um that sets iref near 5 ua
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ a quarter of the 172 um that sets iref near 5 ua
xra4 ra3 vbnc vss sky130_fd_pr__res_high_po w=0.35 l=43 $ a quarter of the 172 um that sets iref near 5 ua
xrb vbnc vbn vss sky130_fd_pr__res_high_po w=0.35 l=40 $ cascode tap, 0.2 v
xnrc vbn vbnc nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xnrs nr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, vov near 0.15 v, area for 1% matching

* pmos reference, fed by one nmos unit
xnpc vbpc vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xnps np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xrp vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=30 $ cascode tap, 0.15 v for the top headroom
xppc vbp vbpc pr vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
xpps pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source unit, low vsat for vcp 1.2 v at 1.62 v

* bias off in power-down
xnpd1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp
xnpd2 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp
xppd1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp
xppd2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp

* up source
* the fixed part is 8 lsb short of the down source, so mid-scale trim balances it
xpu1 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source unit
xpu2 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.8 l=2 ad=4.002 as=4.002 pd=28.18 ps=28.18 $ 0.86 unit
xpuc1 px vbpc pc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
xpuc2 px vbpc pc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* balance trim, binary weighted on the up source
* every leg conducts at all times and its bit steers it into pc or dumps it to vss, so a code
* change moves no charge through the legs' sources or vbp. switched sources had left an off leg
* conducting for hundreds of ns while its source ran down
* repeated units, since narrow-width effects keep wider legs far from binary
* the unit is 1 um wide because narrower legs lost their ratio to the sources over corners
xtd3_0 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_1 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_2 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_3 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_4 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_5 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_6 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd3_7 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xton3 pc tb3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers into pc, under 1 mv drop
xtoff3 d3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps to vss, the leg stays saturated
xtd2_0 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd2_1 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd2_2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd2_3 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xton2 pc tb2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers into pc, under 1 mv drop
xtoff2 d2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps to vss, the leg stays saturated
xtd1_0 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xtd1_1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit
xton1 pc tb1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers into pc, under 1 mv drop
xtoff1 d1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps to vss, the leg stays saturated
xtd0_0 d0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lsb unit, near 0.9% of icp
xton0 pc tb0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers into pc, under 1 mv drop
xtoff0 d0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps to vss, the leg stays saturated

* down source
xnd1 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xnd2 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xndc1 nx vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xndc2 nx vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* steering switches and dummy branch
* the dummy side dumps into vref, which sits where vcp starts, so the source nodes barely move
xsu vcp upb px vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mv drop at 10 ua
xsud vref up px vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xsu
xsd vcp dn nx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 20 mv drop at 10 ua
xsdd vref dnb nx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twin of xsd

* reset to vref
* low-threshold devices, since at ss and -40 c both standard ones sit near threshold at 0.9 v
* and left vcp 126 mv high or 200 mv low after the 80 ns clear, even at w=4
xrsn vcp rst vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 mv left after 80 ns at ss_cold
xrsp vcp rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the lvt pmos's minimum length

* integrating capacitor
xcint vcp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pf, near 29 mv per 1% of icp over the trim window at ss_cold

.ends cp

.subckt cp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for mobility
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends cp_inv
