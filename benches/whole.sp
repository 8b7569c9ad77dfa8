whole circuit from power-down: wake, trim, and pairs 0 and 1 with opposite skews

.include $ROOT/spice/mux64.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/cunora.sp
.include $ROOT/benches/lib/array_pair01.sp

* macro with pairs 0 and 1 as rings
xarray en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38
+ en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57
+ en58 en59 en60 en61 en62 en63 s5 s4 s3 s2 s1 s0 trim_mode a b vbulk vdd 0 array_pair01
xcore vdd 0 vref vbulk pd vb3 vb2 vb1 vb0 a b trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk dec
+ cunora_core

* bench skews, ring b of pair 0 and ring a of pair 1
* ring a0's enable is slowed as well, so pair 0 starts against its own skew
cskew0 xarray.xring_b0.n15 0 {cskew}
cskew1 xarray.xring_a1.n15 0 {cskew}
cstart0 xarray.en_a0 0 {cstart}
.param cskew = 1.6f
.param cstart = 20f

* supply, reference and pins
* supply and pins ramp up from zero, so every latch settles in a real transient
vdd vdd 0 pwl(0 0 20n {vdd})
vvref vrefin 0 pwl(0 0 20n 0.9)
rvref vrefin vref 1k
cvref vref 0 10p
vvb3 vb3in 0 pwl(0 0 20n {vdd})
vvb2 vb2in 0 0
vvb1 vb1in 0 0
vvb0 vb0in 0 0
rvb3 vb3in vb3 1k
rvb2 vb2in vb2 1k
rvb1 vb1in vb1 1k
rvb0 vb0in vb0 1k

* host: pd released at 0.2 us, reset, one start two clk after ready (0.87 us), between clk edges
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpdin pdin 0 pwl(0 0 20n {vdd} 200n {vdd} 200.1n 0)
rpd pdin pd 500
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start 0 pwl(0 0 0.92u 0 0.9201u {vdd} 0.96u {vdd} 0.9601u 0)

* the controller image is copied into the run folder and named bare, as ngspice lowercases sim_args
* controller
aadc [clk rst_n pd start dec] [d_clk d_rst_n d_pd d_start d_dec] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_pd d_start d_dec] [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8
+ d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22
+ d_en23 d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31 d_en32 d_en33 d_en34 d_en35 d_en36
+ d_en37 d_en38 d_en39 d_en40 d_en41 d_en42 d_en43 d_en44 d_en45 d_en46 d_en47 d_en48 d_en49 d_en50
+ d_en51 d_en52 d_en53 d_en54 d_en55 d_en56 d_en57 d_en58 d_en59 d_en60 d_en61 d_en62 d_en63 d_s5
+ d_s4 d_s3 d_s2 d_s1 d_s0 d_trim_mode d_pfd_en d_cp3 d_cp2 d_cp1 d_cp0 d_cp_rst d_latch_clk d_ready
+ d_resp d_resp_valid d_done] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["{{COSIM}}"] delay=300p
adac [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14
+ d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23 d_en24 d_en25 d_en26 d_en27 d_en28
+ d_en29 d_en30 d_en31 d_en32 d_en33 d_en34 d_en35 d_en36 d_en37 d_en38 d_en39 d_en40 d_en41 d_en42
+ d_en43 d_en44 d_en45 d_en46 d_en47 d_en48 d_en49 d_en50 d_en51 d_en52 d_en53 d_en54 d_en55 d_en56
+ d_en57 d_en58 d_en59 d_en60 d_en61 d_en62 d_en63 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_trim_mode
+ d_pfd_en d_cp3 d_cp2 d_cp1 d_cp0 d_cp_rst d_latch_clk d_ready d_resp d_resp_valid d_done] [o_en0
+ o_en1 o_en2 o_en3 o_en4 o_en5 o_en6 o_en7 o_en8 o_en9 o_en10 o_en11 o_en12 o_en13 o_en14 o_en15
+ o_en16 o_en17 o_en18 o_en19 o_en20 o_en21 o_en22 o_en23 o_en24 o_en25 o_en26 o_en27 o_en28 o_en29
+ o_en30 o_en31 o_en32 o_en33 o_en34 o_en35 o_en36 o_en37 o_en38 o_en39 o_en40 o_en41 o_en42 o_en43
+ o_en44 o_en45 o_en46 o_en47 o_en48 o_en49 o_en50 o_en51 o_en52 o_en53 o_en54 o_en55 o_en56 o_en57
+ o_en58 o_en59 o_en60 o_en61 o_en62 o_en63 o_s5 o_s4 o_s3 o_s2 o_s1 o_s0 o_trim_mode o_pfd_en o_cp3
+ o_cp2 o_cp1 o_cp0 o_cp_rst o_latch_clk ready resp resp_valid done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* controller outputs behind the output resistance of a small cell driver
ren0 o_en0 en0 500
ren1 o_en1 en1 500
ren2 o_en2 en2 500
ren3 o_en3 en3 500
ren4 o_en4 en4 500
ren5 o_en5 en5 500
ren6 o_en6 en6 500
ren7 o_en7 en7 500
ren8 o_en8 en8 500
ren9 o_en9 en9 500
ren10 o_en10 en10 500
ren11 o_en11 en11 500
ren12 o_en12 en12 500
ren13 o_en13 en13 500
ren14 o_en14 en14 500
ren15 o_en15 en15 500
ren16 o_en16 en16 500
ren17 o_en17 en17 500
ren18 o_en18 en18 500
ren19 o_en19 en19 500
ren20 o_en20 en20 500
ren21 o_en21 en21 500
ren22 o_en22 en22 500
ren23 o_en23 en23 500
ren24 o_en24 en24 500
ren25 o_en25 en25 500
ren26 o_en26 en26 500
ren27 o_en27 en27 500
ren28 o_en28 en28 500
ren29 o_en29 en29 500
ren30 o_en30 en30 500
ren31 o_en31 en31 500
ren32 o_en32 en32 500
ren33 o_en33 en33 500
ren34 o_en34 en34 500
ren35 o_en35 en35 500
ren36 o_en36 en36 500
ren37 o_en37 en37 500
ren38 o_en38 en38 500
ren39 o_en39 en39 500
ren40 o_en40 en40 500
ren41 o_en41 en41 500
ren42 o_en42 en42 500
ren43 o_en43 en43 500
ren44 o_en44 en44 500
ren45 o_en45 en45 500
ren46 o_en46 en46 500
ren47 o_en47 en47 500
ren48 o_en48 en48 500
ren49 o_en49 en49 500
ren50 o_en50 en50 500
ren51 o_en51 en51 500
ren52 o_en52 en52 500
ren53 o_en53 en53 500
ren54 o_en54 en54 500
ren55 o_en55 en55 500
ren56 o_en56 en56 500
ren57 o_en57 en57 500
ren58 o_en58 en58 500
ren59 o_en59 en59 500
ren60 o_en60 en60 500
ren61 o_en61 en61 500
ren62 o_en62 en62 500
ren63 o_en63 en63 500
rs5 o_s5 s5 500
rs4 o_s4 s4 500
rs3 o_s3 s3 500
rs2 o_s2 s2 500
rs1 o_s1 s1 500
rs0 o_s0 s0 500
rtrim_mode o_trim_mode trim_mode 500
rpfd_en o_pfd_en pfd_en 500
rcp3 o_cp3 cp3 500
rcp2 o_cp2 cp2 500
rcp1 o_cp1 cp1 500
rcp0 o_cp0 cp0 500
rcp_rst o_cp_rst cp_rst 500
rlatch_clk o_latch_clk latch_clk 500

.control
set num_threads=1
option itl1=500
save v(xcore.vcp) v(dec) v(resp) v(resp_valid) v(latch_clk) v(en0) v(en1) v(trim_mode)
+ v(cp3) v(cp2) v(cp1) v(cp0) v(ready) i(vdd) v(vdd) v(a) v(b)
option klu
* the second bit leaves near 5.61 us, and is read 10 ns later
tran 1n 5.66u 0 25p uic
write whole.raw

meas tran vdd_avg avg v(vdd) from=50n to=100n
let half = vdd_avg/2
set half = "$&half"
meas tran t_ready when v(ready)=$half rise=1
meas tran t_v1 when v(resp_valid)=$half rise=1
meas tran t_v2 when v(resp_valid)=$half rise=2
let t_r1 = t_v1 + 10n
let t_r2 = t_v2 + 10n
set t_r1 = "$&t_r1"
set t_r2 = "$&t_r2"
meas tran r1 find v(resp) at=$t_r1
meas tran r2 find v(resp) at=$t_r2
meas tran t_on when v(en0)=$half rise=5
meas tran t_off when v(en0)=$half fall=5
meas tran i_eval avg i(vdd) from=t_on to=t_off
meas tran t_strobe1 when v(latch_clk)=$half rise=1
meas tran t_strobe2 when v(latch_clk)=$half rise=2
meas tran t_strobe3 when v(latch_clk)=$half rise=3
meas tran t_strobe4 when v(latch_clk)=$half rise=4
meas tran t_strobe5 when v(latch_clk)=$half rise=5
meas tran t_strobe6 when v(latch_clk)=$half rise=6
meas tran vcp1 find v(xcore.vcp) at=t_strobe1
meas tran vcp2 find v(xcore.vcp) at=t_strobe2
meas tran vcp3 find v(xcore.vcp) at=t_strobe3
meas tran vcp4 find v(xcore.vcp) at=t_strobe4
meas tran vcp5 find v(xcore.vcp) at=t_strobe5
meas tran vcp6 find v(xcore.vcp) at=t_strobe6
meas tran c3 find v(cp3) at=t_on
meas tran c2 find v(cp2) at=t_on
meas tran c1 find v(cp1) at=t_on
meas tran c0 find v(cp0) at=t_on

* each pair at the pfd: start offset of b behind a, and frequency difference
meas tran t_on1 when v(en1)=$half rise=1
meas tran a0_first when v(a)=$half fall=1 from=t_on
meas tran b0_first when v(b)=$half fall=1 from=t_on
meas tran a0_3 when v(a)=$half rise=3 from=t_on
meas tran a0_19 when v(a)=$half rise=19 from=t_on
meas tran b0_3 when v(b)=$half rise=3 from=t_on
meas tran b0_19 when v(b)=$half rise=19 from=t_on
meas tran a1_first when v(a)=$half fall=1 from=t_on1
meas tran b1_first when v(b)=$half fall=1 from=t_on1
meas tran a1_3 when v(a)=$half rise=3 from=t_on1
meas tran a1_19 when v(a)=$half rise=19 from=t_on1
meas tran b1_3 when v(b)=$half rise=3 from=t_on1
meas tran b1_19 when v(b)=$half rise=19 from=t_on1
meas tran t_off1 when v(en1)=$half fall=1

let bit0 = r1 gt $half
let bit1 = r2 gt $half
let bit_errors = (bit0 ne 1) + (bit1 ne 0)
let idd_analog_ua = -i_eval*1e6
let eval_start_us = t_on*1e6
let eval_stop_us = t_off*1e6
let trim_code = 8*(c3 gt $half) + 4*(c2 gt $half) + 2*(c1 gt $half) + (c0 gt $half)
let ready_us = t_ready*1e6

* positive df means ring a faster, and a positive start offset favours a as well
let df_pair0_pct = 100*((b0_19 - b0_3)/(a0_19 - a0_3) - 1)
let df_pair1_pct = 100*((b1_19 - b1_3)/(a1_19 - a1_3) - 1)
let start_pair0_ps = (b0_first - a0_first)*1e12
let start_pair1_ps = (b1_first - a1_first)*1e12
* the 19th rises must fall inside their own window, or the edges are the next pair's
let last0 = t_off - (a0_19 + b0_19 + abs(a0_19 - b0_19))/2
let last1 = t_off1 - (a1_19 + b1_19 + abs(a1_19 - b1_19))/2
let edge_margin_ns = (last0 + last1 - abs(last0 - last1))/2*1e9
let gathered_pair0_ps = df_pair0_pct/100*1.28e-6*1e12
let gathered_pair1_ps = df_pair1_pct/100*1.28e-6*1e12
echo "bit_errors = $&bit_errors"
echo "idd_analog_ua = $&idd_analog_ua"
echo "trim_code = $&trim_code"
echo "bit_pair0 = $&bit0"
echo "bit_pair1 = $&bit1"
echo "ready_us = $&ready_us"
echo "df_pair0_pct = $&df_pair0_pct"
echo "df_pair1_pct = $&df_pair1_pct"
echo "start_pair0_ps = $&start_pair0_ps"
echo "start_pair1_ps = $&start_pair1_ps"
echo "gathered_pair0_ps = $&gathered_pair0_ps"
echo "gathered_pair1_ps = $&gathered_pair1_ps"
echo "edge_margin_ns = $&edge_margin_ns"
echo "vcp_trim3 = $&vcp1"
echo "vcp_trim2 = $&vcp2"
echo "vcp_trim1 = $&vcp3"
echo "vcp_trim0 = $&vcp4"
echo "vcp_pair0 = $&vcp5"
echo "vcp_pair1 = $&vcp6"
echo "eval_start_us = $&eval_start_us"
echo "eval_stop_us = $&eval_stop_us"
.endc
.end
