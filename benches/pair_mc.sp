ring pair mismatch: each pair's difference at enrolment and at the corners of use

* ring pair under test, its mux paths and the other 126 rings as one bank of loads
xa ena outa vbulk vdd 0 ro
xb enb outb vbulk vdd 0 ro
xma outa outl 0 muxa vdd 0 mux2
xmb outb outl 0 muxb vdd 0 mux2
cmuxa muxa 0 5f
cmuxb muxb 0 5f
xloads outl vbulk vdd 0 ro_load rings=126

* well bias, trim pins and power-down behind 1 kohm
xgen t3 t2 t1 t0 pd vbulk vdd 0 vbulk_gen
cwells vbulk 0 8p
vpd pdin 0 0
rpd pdin pd 1k
v3 t3in 0 0
v2 t2in 0 0
v1 t1in 0 0
v0 t0in 0 0
r3 t3in t3 1k
r2 t2in t2 1k
r1 t1in t1 1k
r0 t0in t0 1k

* supply, ring enables with a 100 ps edge
vdd vdd 0 {vdd}
vena enain 0 pwl(0 0 1n 0 1.1n {vdd})
rena enain ena 500
venb enbin 0 pwl(0 0 1n 0 1.1n {vdd})
renb enbin enb 500

.include benches/lib/pair_nodeset.sp

.control
set num_threads=1
option itl1=500
* klu: every printed figure as with the default solver (ss_cold, two samples), 7% faster
option klu
save v(muxa) v(muxb) v(vbulk) v(vdd)
op
let enrol_vdd = v(vdd)
set enrol_vdd = "$&enrol_vdd"
echo "enrol_vdd = $&enrol_vdd"
destroy all

* production trim at 25 c and 1.8 v, rings idle
option temp=25
alter vdd dc = 1.8
set best = 99
set best_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  alter v3 dc = b3*1.8
  alter v2 dc = b2*1.8
  alter v1 dc = b1*1.8
  alter v0 dc = b0*1.8
  op
  let miss = abs(1.8 - v(vbulk) - 0.18)
  if miss < $best
    set best = "$&miss"
    set best_code = $code
  end
  destroy all
end
let trim_code = $best_code
echo "trim_code = $&trim_code"
let b3 = floor($best_code/8)
let b2 = floor(($best_code - 8*b3)/4)
let b1 = floor(($best_code - 8*b3 - 4*b2)/2)
let b0 = $best_code - 8*b3 - 4*b2 - 2*b1
set b3 = "$&b3"
set b2 = "$&b2"
set b1 = "$&b1"
set b0 = "$&b0"

* each point runs a fixed time that holds the fifth rise at ss_cold with the slowest code (0),
* and is measured from the second rise to the fifth
* the 10 ps cap reads one ss_cold pair at -40 c and 1.62 v as a 2.5 ps run does (-0.4782%)
* finer caps scatter by up to 0.04% between three-period windows, so the cap stays at 10 ps

* enrolment, at the supply that make pair_mc holds at 1.8 v
option temp=25
alter vdd dc = $enrol_vdd
alter vena pwl = [ 0 0 1n 0 1.1n $enrol_vdd ]
alter venb pwl = [ 0 0 1n 0 1.1n $enrol_vdd ]
alter v3 dc = $b3*$enrol_vdd
alter v2 dc = $b2*$enrol_vdd
alter v1 dc = $b1*$enrol_vdd
alter v0 dc = $b0*$enrol_vdd
tran 0.1n 200n 0 10p
let half = $enrol_vdd/2
set half = "$&half"
meas tran ta2 when v(muxa)=$half rise=2
meas tran ta5 when v(muxa)=$half rise=5
meas tran tb2 when v(muxb)=$half rise=2
meas tran tb5 when v(muxb)=$half rise=5
meas tran vb avg v(vbulk) from=ta2 to=ta5
let enrol_pct = 100*((tb5 - tb2)/(ta5 - ta2) - 1)
let fbb_enrol_v = $enrol_vdd - vb
let period_enrol_ns = 1e9*(ta5 - ta2)/3
set enrol_pct = "$&enrol_pct"
echo "fbb_enrol_v = $&fbb_enrol_v"
echo "period_enrol_ns = $&period_enrol_ns"
destroy all

* hot
option temp=125
alter vdd dc = 1.98
alter vena pwl = [ 0 0 1n 0 1.1n 1.98 ]
alter venb pwl = [ 0 0 1n 0 1.1n 1.98 ]
alter v3 dc = $b3*1.98
alter v2 dc = $b2*1.98
alter v1 dc = $b1*1.98
alter v0 dc = $b0*1.98
tran 0.1n 175n 0 10p
let half = 1.98/2
set half = "$&half"
meas tran ta2 when v(muxa)=$half rise=2
meas tran ta5 when v(muxa)=$half rise=5
meas tran tb2 when v(muxb)=$half rise=2
meas tran tb5 when v(muxb)=$half rise=5
meas tran vb avg v(vbulk) from=ta2 to=ta5
let hot_pct = 100*((tb5 - tb2)/(ta5 - ta2) - 1)
let fbb_hot_v = 1.98 - vb
let period_hot_ns = 1e9*(ta5 - ta2)/3
set hot_pct = "$&hot_pct"
echo "fbb_hot_v = $&fbb_hot_v"
echo "period_hot_ns = $&period_hot_ns"
destroy all

* cold
option temp=-40
alter vdd dc = 1.62
alter vena pwl = [ 0 0 1n 0 1.1n 1.62 ]
alter venb pwl = [ 0 0 1n 0 1.1n 1.62 ]
alter v3 dc = $b3*1.62
alter v2 dc = $b2*1.62
alter v1 dc = $b1*1.62
alter v0 dc = $b0*1.62
tran 0.1n 280n 0 10p
let half = 1.62/2
set half = "$&half"
meas tran ta2 when v(muxa)=$half rise=2
meas tran ta5 when v(muxa)=$half rise=5
meas tran tb2 when v(muxb)=$half rise=2
meas tran tb5 when v(muxb)=$half rise=5
meas tran vb avg v(vbulk) from=ta2 to=ta5
let cold_pct = 100*((tb5 - tb2)/(ta5 - ta2) - 1)
let fbb_cold_v = 1.62 - vb
let period_cold_ns = 1e9*(ta5 - ta2)/3
set cold_pct = "$&cold_pct"
echo "fbb_cold_v = $&fbb_cold_v"
echo "period_cold_ns = $&period_cold_ns"
destroy all

* pair differences and drifts
let pair_pct = $enrol_pct
let hot_pct = $hot_pct
let cold_pct = $cold_pct
let drift_hot_pct = hot_pct - pair_pct
let drift_cold_pct = cold_pct - pair_pct
echo "pair_pct = $&pair_pct"
echo "hot_pct = $&hot_pct"
echo "cold_pct = $&cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "drift_cold_pct = $&drift_cold_pct"

* threshold offsets that the kit drew for every loop device
let vt_a_p_xnp2 = @m.xa.xnp2.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xnp2 = $&vt_a_p_xnp2"
let vt_a_n_xnn1 = @m.xa.xnn1.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xnn1 = $&vt_a_n_xnn1"
let vt_a_p_xi1_xp = @m.xa.xi1.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi1_xp = $&vt_a_p_xi1_xp"
let vt_a_n_xi1_xn = @m.xa.xi1.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi1_xn = $&vt_a_n_xi1_xn"
let vt_a_p_xi2_xp = @m.xa.xi2.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi2_xp = $&vt_a_p_xi2_xp"
let vt_a_n_xi2_xn = @m.xa.xi2.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi2_xn = $&vt_a_n_xi2_xn"
let vt_a_p_xi3_xp = @m.xa.xi3.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi3_xp = $&vt_a_p_xi3_xp"
let vt_a_n_xi3_xn = @m.xa.xi3.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi3_xn = $&vt_a_n_xi3_xn"
let vt_a_p_xi4_xp = @m.xa.xi4.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi4_xp = $&vt_a_p_xi4_xp"
let vt_a_n_xi4_xn = @m.xa.xi4.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi4_xn = $&vt_a_n_xi4_xn"
let vt_a_p_xi5_xp = @m.xa.xi5.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi5_xp = $&vt_a_p_xi5_xp"
let vt_a_n_xi5_xn = @m.xa.xi5.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi5_xn = $&vt_a_n_xi5_xn"
let vt_a_p_xi6_xp = @m.xa.xi6.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi6_xp = $&vt_a_p_xi6_xp"
let vt_a_n_xi6_xn = @m.xa.xi6.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi6_xn = $&vt_a_n_xi6_xn"
let vt_a_p_xi7_xp = @m.xa.xi7.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi7_xp = $&vt_a_p_xi7_xp"
let vt_a_n_xi7_xn = @m.xa.xi7.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi7_xn = $&vt_a_n_xi7_xn"
let vt_a_p_xi8_xp = @m.xa.xi8.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi8_xp = $&vt_a_p_xi8_xp"
let vt_a_n_xi8_xn = @m.xa.xi8.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi8_xn = $&vt_a_n_xi8_xn"
let vt_a_p_xi9_xp = @m.xa.xi9.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi9_xp = $&vt_a_p_xi9_xp"
let vt_a_n_xi9_xn = @m.xa.xi9.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi9_xn = $&vt_a_n_xi9_xn"
let vt_a_p_xi10_xp = @m.xa.xi10.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi10_xp = $&vt_a_p_xi10_xp"
let vt_a_n_xi10_xn = @m.xa.xi10.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi10_xn = $&vt_a_n_xi10_xn"
let vt_a_p_xi11_xp = @m.xa.xi11.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi11_xp = $&vt_a_p_xi11_xp"
let vt_a_n_xi11_xn = @m.xa.xi11.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi11_xn = $&vt_a_n_xi11_xn"
let vt_a_p_xi12_xp = @m.xa.xi12.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi12_xp = $&vt_a_p_xi12_xp"
let vt_a_n_xi12_xn = @m.xa.xi12.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi12_xn = $&vt_a_n_xi12_xn"
let vt_a_p_xi13_xp = @m.xa.xi13.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi13_xp = $&vt_a_p_xi13_xp"
let vt_a_n_xi13_xn = @m.xa.xi13.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi13_xn = $&vt_a_n_xi13_xn"
let vt_a_p_xi14_xp = @m.xa.xi14.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi14_xp = $&vt_a_p_xi14_xp"
let vt_a_n_xi14_xn = @m.xa.xi14.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi14_xn = $&vt_a_n_xi14_xn"
let vt_a_p_xi15_xp = @m.xa.xi15.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi15_xp = $&vt_a_p_xi15_xp"
let vt_a_n_xi15_xn = @m.xa.xi15.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi15_xn = $&vt_a_n_xi15_xn"
let vt_a_p_xi16_xp = @m.xa.xi16.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi16_xp = $&vt_a_p_xi16_xp"
let vt_a_n_xi16_xn = @m.xa.xi16.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi16_xn = $&vt_a_n_xi16_xn"
let vt_a_p_xi17_xp = @m.xa.xi17.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi17_xp = $&vt_a_p_xi17_xp"
let vt_a_n_xi17_xn = @m.xa.xi17.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi17_xn = $&vt_a_n_xi17_xn"
let vt_a_p_xi18_xp = @m.xa.xi18.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi18_xp = $&vt_a_p_xi18_xp"
let vt_a_n_xi18_xn = @m.xa.xi18.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi18_xn = $&vt_a_n_xi18_xn"
let vt_a_p_xi19_xp = @m.xa.xi19.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi19_xp = $&vt_a_p_xi19_xp"
let vt_a_n_xi19_xn = @m.xa.xi19.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi19_xn = $&vt_a_n_xi19_xn"
let vt_a_p_xi20_xp = @m.xa.xi20.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi20_xp = $&vt_a_p_xi20_xp"
let vt_a_n_xi20_xn = @m.xa.xi20.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi20_xn = $&vt_a_n_xi20_xn"
let vt_a_p_xi21_xp = @m.xa.xi21.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi21_xp = $&vt_a_p_xi21_xp"
let vt_a_n_xi21_xn = @m.xa.xi21.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi21_xn = $&vt_a_n_xi21_xn"
let vt_a_p_xi22_xp = @m.xa.xi22.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi22_xp = $&vt_a_p_xi22_xp"
let vt_a_n_xi22_xn = @m.xa.xi22.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi22_xn = $&vt_a_n_xi22_xn"
let vt_a_p_xi23_xp = @m.xa.xi23.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi23_xp = $&vt_a_p_xi23_xp"
let vt_a_n_xi23_xn = @m.xa.xi23.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi23_xn = $&vt_a_n_xi23_xn"
let vt_a_p_xi24_xp = @m.xa.xi24.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi24_xp = $&vt_a_p_xi24_xp"
let vt_a_n_xi24_xn = @m.xa.xi24.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi24_xn = $&vt_a_n_xi24_xn"
let vt_a_p_xi25_xp = @m.xa.xi25.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi25_xp = $&vt_a_p_xi25_xp"
let vt_a_n_xi25_xn = @m.xa.xi25.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi25_xn = $&vt_a_n_xi25_xn"
let vt_a_p_xi26_xp = @m.xa.xi26.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi26_xp = $&vt_a_p_xi26_xp"
let vt_a_n_xi26_xn = @m.xa.xi26.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi26_xn = $&vt_a_n_xi26_xn"
let vt_a_p_xi27_xp = @m.xa.xi27.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi27_xp = $&vt_a_p_xi27_xp"
let vt_a_n_xi27_xn = @m.xa.xi27.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi27_xn = $&vt_a_n_xi27_xn"
let vt_a_p_xi28_xp = @m.xa.xi28.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi28_xp = $&vt_a_p_xi28_xp"
let vt_a_n_xi28_xn = @m.xa.xi28.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi28_xn = $&vt_a_n_xi28_xn"
let vt_a_p_xi29_xp = @m.xa.xi29.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi29_xp = $&vt_a_p_xi29_xp"
let vt_a_n_xi29_xn = @m.xa.xi29.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi29_xn = $&vt_a_n_xi29_xn"
let vt_a_p_xi30_xp = @m.xa.xi30.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_a_p_xi30_xp = $&vt_a_p_xi30_xp"
let vt_a_n_xi30_xn = @m.xa.xi30.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_a_n_xi30_xn = $&vt_a_n_xi30_xn"
let vt_b_p_xnp2 = @m.xb.xnp2.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xnp2 = $&vt_b_p_xnp2"
let vt_b_n_xnn1 = @m.xb.xnn1.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xnn1 = $&vt_b_n_xnn1"
let vt_b_p_xi1_xp = @m.xb.xi1.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi1_xp = $&vt_b_p_xi1_xp"
let vt_b_n_xi1_xn = @m.xb.xi1.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi1_xn = $&vt_b_n_xi1_xn"
let vt_b_p_xi2_xp = @m.xb.xi2.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi2_xp = $&vt_b_p_xi2_xp"
let vt_b_n_xi2_xn = @m.xb.xi2.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi2_xn = $&vt_b_n_xi2_xn"
let vt_b_p_xi3_xp = @m.xb.xi3.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi3_xp = $&vt_b_p_xi3_xp"
let vt_b_n_xi3_xn = @m.xb.xi3.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi3_xn = $&vt_b_n_xi3_xn"
let vt_b_p_xi4_xp = @m.xb.xi4.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi4_xp = $&vt_b_p_xi4_xp"
let vt_b_n_xi4_xn = @m.xb.xi4.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi4_xn = $&vt_b_n_xi4_xn"
let vt_b_p_xi5_xp = @m.xb.xi5.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi5_xp = $&vt_b_p_xi5_xp"
let vt_b_n_xi5_xn = @m.xb.xi5.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi5_xn = $&vt_b_n_xi5_xn"
let vt_b_p_xi6_xp = @m.xb.xi6.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi6_xp = $&vt_b_p_xi6_xp"
let vt_b_n_xi6_xn = @m.xb.xi6.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi6_xn = $&vt_b_n_xi6_xn"
let vt_b_p_xi7_xp = @m.xb.xi7.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi7_xp = $&vt_b_p_xi7_xp"
let vt_b_n_xi7_xn = @m.xb.xi7.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi7_xn = $&vt_b_n_xi7_xn"
let vt_b_p_xi8_xp = @m.xb.xi8.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi8_xp = $&vt_b_p_xi8_xp"
let vt_b_n_xi8_xn = @m.xb.xi8.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi8_xn = $&vt_b_n_xi8_xn"
let vt_b_p_xi9_xp = @m.xb.xi9.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi9_xp = $&vt_b_p_xi9_xp"
let vt_b_n_xi9_xn = @m.xb.xi9.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi9_xn = $&vt_b_n_xi9_xn"
let vt_b_p_xi10_xp = @m.xb.xi10.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi10_xp = $&vt_b_p_xi10_xp"
let vt_b_n_xi10_xn = @m.xb.xi10.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi10_xn = $&vt_b_n_xi10_xn"
let vt_b_p_xi11_xp = @m.xb.xi11.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi11_xp = $&vt_b_p_xi11_xp"
let vt_b_n_xi11_xn = @m.xb.xi11.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi11_xn = $&vt_b_n_xi11_xn"
let vt_b_p_xi12_xp = @m.xb.xi12.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi12_xp = $&vt_b_p_xi12_xp"
let vt_b_n_xi12_xn = @m.xb.xi12.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi12_xn = $&vt_b_n_xi12_xn"
let vt_b_p_xi13_xp = @m.xb.xi13.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi13_xp = $&vt_b_p_xi13_xp"
let vt_b_n_xi13_xn = @m.xb.xi13.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi13_xn = $&vt_b_n_xi13_xn"
let vt_b_p_xi14_xp = @m.xb.xi14.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi14_xp = $&vt_b_p_xi14_xp"
let vt_b_n_xi14_xn = @m.xb.xi14.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi14_xn = $&vt_b_n_xi14_xn"
let vt_b_p_xi15_xp = @m.xb.xi15.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi15_xp = $&vt_b_p_xi15_xp"
let vt_b_n_xi15_xn = @m.xb.xi15.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi15_xn = $&vt_b_n_xi15_xn"
let vt_b_p_xi16_xp = @m.xb.xi16.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi16_xp = $&vt_b_p_xi16_xp"
let vt_b_n_xi16_xn = @m.xb.xi16.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi16_xn = $&vt_b_n_xi16_xn"
let vt_b_p_xi17_xp = @m.xb.xi17.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi17_xp = $&vt_b_p_xi17_xp"
let vt_b_n_xi17_xn = @m.xb.xi17.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi17_xn = $&vt_b_n_xi17_xn"
let vt_b_p_xi18_xp = @m.xb.xi18.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi18_xp = $&vt_b_p_xi18_xp"
let vt_b_n_xi18_xn = @m.xb.xi18.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi18_xn = $&vt_b_n_xi18_xn"
let vt_b_p_xi19_xp = @m.xb.xi19.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi19_xp = $&vt_b_p_xi19_xp"
let vt_b_n_xi19_xn = @m.xb.xi19.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi19_xn = $&vt_b_n_xi19_xn"
let vt_b_p_xi20_xp = @m.xb.xi20.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi20_xp = $&vt_b_p_xi20_xp"
let vt_b_n_xi20_xn = @m.xb.xi20.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi20_xn = $&vt_b_n_xi20_xn"
let vt_b_p_xi21_xp = @m.xb.xi21.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi21_xp = $&vt_b_p_xi21_xp"
let vt_b_n_xi21_xn = @m.xb.xi21.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi21_xn = $&vt_b_n_xi21_xn"
let vt_b_p_xi22_xp = @m.xb.xi22.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi22_xp = $&vt_b_p_xi22_xp"
let vt_b_n_xi22_xn = @m.xb.xi22.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi22_xn = $&vt_b_n_xi22_xn"
let vt_b_p_xi23_xp = @m.xb.xi23.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi23_xp = $&vt_b_p_xi23_xp"
let vt_b_n_xi23_xn = @m.xb.xi23.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi23_xn = $&vt_b_n_xi23_xn"
let vt_b_p_xi24_xp = @m.xb.xi24.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi24_xp = $&vt_b_p_xi24_xp"
let vt_b_n_xi24_xn = @m.xb.xi24.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi24_xn = $&vt_b_n_xi24_xn"
let vt_b_p_xi25_xp = @m.xb.xi25.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi25_xp = $&vt_b_p_xi25_xp"
let vt_b_n_xi25_xn = @m.xb.xi25.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi25_xn = $&vt_b_n_xi25_xn"
let vt_b_p_xi26_xp = @m.xb.xi26.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi26_xp = $&vt_b_p_xi26_xp"
let vt_b_n_xi26_xn = @m.xb.xi26.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi26_xn = $&vt_b_n_xi26_xn"
let vt_b_p_xi27_xp = @m.xb.xi27.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi27_xp = $&vt_b_p_xi27_xp"
let vt_b_n_xi27_xn = @m.xb.xi27.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi27_xn = $&vt_b_n_xi27_xn"
let vt_b_p_xi28_xp = @m.xb.xi28.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi28_xp = $&vt_b_p_xi28_xp"
let vt_b_n_xi28_xn = @m.xb.xi28.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi28_xn = $&vt_b_n_xi28_xn"
let vt_b_p_xi29_xp = @m.xb.xi29.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi29_xp = $&vt_b_p_xi29_xp"
let vt_b_n_xi29_xn = @m.xb.xi29.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi29_xn = $&vt_b_n_xi29_xn"
let vt_b_p_xi30_xp = @m.xb.xi30.xp.msky130_fd_pr__pfet_01v8[delvto]
echo "draw: vt_b_p_xi30_xp = $&vt_b_p_xi30_xp"
let vt_b_n_xi30_xn = @m.xb.xi30.xn.msky130_fd_pr__nfet_01v8[delvto]
echo "draw: vt_b_n_xi30_xn = $&vt_b_n_xi30_xn"
.endc
.end
