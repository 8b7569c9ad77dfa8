pump: controller trim search on pfd, cp and latch, then dc match of the same draw

.include {{HEADER}}
.include {{NETLIST}}
{{INCLUDES}}

.param start_time={{START_TIME}}

vdd vdd 0 {vdd}

* host: pd released, reset, one start once ready
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpdin pdin 0 {{PD_SOURCE}}
rpd pdin pd 500
vrst rst_n 0 pwl(0 0 {{RESET_RELEASE}} 0 {{{RESET_RELEASE}}+0.1n} {vdd})
vstart start 0 pwl(0 0 {start_time} 0 {start_time+0.1n} {vdd} {start_time+40n} {vdd}
+ {start_time+40.1n} 0)

* reference
vvref vrefin 0 0.9
rvref vrefin vref 1k
cvref vref 0 10p

* ring a0 and its mux path in the reduced array, ring b0 off in trim as in the product
xarray en0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trim_mode a b vbulk vdd 0 array_trim

* well bias at mid-scale code
xgen vdd 0 0 0 pd vbulk vdd 0 vbulk_gen
cwells vbulk 0 8p

* bench skew at the pfd's a input, zero in the rows' runs
cskew a 0 {{SKEW_CAP}}

* decision path
* the pump inputs hang on 1 ohm so the dc part can lift the pfd off
xpfd a b pfd_en trim_mode pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 pfd
rup pfd_up up 1
rupb pfd_upb upb 1
rdn pfd_dn dn 1
rdnb pfd_dnb dnb 1
xcp up upb dn dnb cp3 cp2 cp1 cp0 cp_rst pd vref vcp vdd 0 cp
xlatch vcp vref latch_clk dec vdd 0 latch
cdec dec 0 5f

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
adac [d_en0 d_trim_mode d_pfd_en d_cp3 d_cp2 d_cp1 d_cp0 d_cp_rst d_latch_clk d_ready]
+ [o_en0 o_trim_mode o_pfd_en o_cp3 o_cp2 o_cp1 o_cp0 o_cp_rst o_latch_clk ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* controller outputs behind the output resistance of a small cell driver
ren0 o_en0 en0 500
rtrim_mode o_trim_mode trim_mode 500
rpfd_en o_pfd_en pfd_en 500
rcp3 o_cp3 cp3 500
rcp2 o_cp2 cp2 500
rcp1 o_cp1 cp1 500
rcp0 o_cp0 cp0 500
rcp_rst o_cp_rst cp_rst 500
rlatch_clk o_latch_clk latch_clk 500

* dc forcing, off during the trim
vfup fup 0 dc 0
vfupb fupb 0 dc 0
vfdn fdn 0 dc 0
vfdnb fdnb 0 dc 0
vf3 f3 0 dc 0
vf2 f2 0 dc 0
vf1 f1 0 dc 0
vf0 f0 0 dc 0
vfrst frst 0 dc 0
vfpd fpd 0 dc 0
vfen fen 0 dc 0
vflc flc 0 dc 0
vftm ftm 0 dc 0
vfpe fpe 0 dc 0
vforce fvcp 0 dc 0.9
rfup fup up 1e12
rfupb fupb upb 1e12
rfdn fdn dn 1e12
rfdnb fdnb dnb 1e12
rf3 f3 cp3 1e12
rf2 f2 cp2 1e12
rf1 f1 cp1 1e12
rf0 f0 cp0 1e12
rfrst frst cp_rst 1e12
rfpd fpd pd 1e12
rfen fen en0 1e12
rflc flc latch_clk 1e12
rftm ftm trim_mode 1e12
rfpe fpe pfd_en 1e12
rforce fvcp vcp 1e12

.control
set num_threads=1
set wr_singlescale
{{SOLVER}}
save v(vcp) v(vref) v(dec) v(ready) v(trim_mode) v(pfd_en) v(latch_clk) v(cp3) v(cp2) v(cp1)
+ v(cp0) v(en0) v(a) v(b) v(xcp.vbp) i(vforce)

* trim search
tran 0.1n {{STOP_TIME}} 0 {{STEP_CAP}}
let half = {{HALF}}
meas tran t_ready when v(ready)=half rise=1
meas tran t_trim_on when v(trim_mode)=half rise=1
meas tran t_trim_off when v(trim_mode)=half fall=1
meas tran t_strobe1 when v(latch_clk)=half rise=1
meas tran t_strobe2 when v(latch_clk)=half rise=2
meas tran t_strobe3 when v(latch_clk)=half rise=3
meas tran t_strobe4 when v(latch_clk)=half rise=4
meas tran t_window_on when v(pfd_en)=half rise=1
meas tran t_window_off when v(pfd_en)=half fall=1
meas tran vcp1 find v(vcp) at=t_strobe1
meas tran vcp2 find v(vcp) at=t_strobe2
meas tran vcp3 find v(vcp) at=t_strobe3
meas tran vcp4 find v(vcp) at=t_strobe4
meas tran vref1 find v(vref) at=t_strobe1

* up source bias at each window start
meas tran t_window_on2 when v(pfd_en)=half rise=2
meas tran t_window_on3 when v(pfd_en)=half rise=3
meas tran t_window_on4 when v(pfd_en)=half rise=4
meas tran vbp1 find v(xcp.vbp) at=t_window_on
meas tran vbp2 find v(xcp.vbp) at=t_window_on2
meas tran vbp3 find v(xcp.vbp) at=t_window_on3
meas tran vbp4 find v(xcp.vbp) at=t_window_on4

* a-to-b skew at the pfd in trim, at the first rise (the one that sets the flip-flops) and the
* second of the first window; the ring runs the window's first 4 clk only, which at ss_cold
* launches its second rise but not its third
meas tran ta1 when v(a)=half rise=1 from=t_window_on
meas tran ta2 when v(a)=half rise=2 from=t_window_on
meas tran tb1 when v(b)=half rise=1 from=t_window_on
meas tran tb2 when v(b)=half rise=2 from=t_window_on
meas tran t_ring_on when v(en0)=half rise=1 from=t_window_on
meas tran t_ring_off when v(en0)=half fall=1 from=t_window_on
meas tran dec1 find v(dec) at=t_strobe1+15n
meas tran dec2 find v(dec) at=t_strobe2+15n
meas tran dec3 find v(dec) at=t_strobe3+15n
meas tran dec4 find v(dec) at=t_strobe4+15n
meas tran bit3 find v(cp3) at=t_trim_off+5n
meas tran bit2 find v(cp2) at=t_trim_off+5n
meas tran bit1 find v(cp1) at=t_trim_off+5n
meas tran bit0 find v(cp0) at=t_trim_off+5n
echo "pump: t_ready = $&t_ready"
echo "pump: t_trim_on = $&t_trim_on"
echo "pump: t_trim_off = $&t_trim_off"
echo "pump: t_strobe4 = $&t_strobe4"
echo "pump: t_window_on = $&t_window_on"
echo "pump: t_window_off = $&t_window_off"
echo "pump: t_window_on2 = $&t_window_on2"
echo "pump: t_window_on3 = $&t_window_on3"
echo "pump: t_window_on4 = $&t_window_on4"
echo "pump: vbp1 = $&vbp1"
echo "pump: vbp2 = $&vbp2"
echo "pump: vbp3 = $&vbp3"
echo "pump: vbp4 = $&vbp4"
echo "pump: ta1 = $&ta1"
echo "pump: ta2 = $&ta2"
echo "pump: tb1 = $&tb1"
echo "pump: tb2 = $&tb2"
echo "pump: t_ring_on = $&t_ring_on"
echo "pump: t_ring_off = $&t_ring_off"
echo "pump: vcp1 = $&vcp1"
echo "pump: vcp2 = $&vcp2"
echo "pump: vcp3 = $&vcp3"
echo "pump: vcp4 = $&vcp4"
echo "pump: vref1 = $&vref1"
echo "pump: dec1 = $&dec1"
echo "pump: dec2 = $&dec2"
echo "pump: dec3 = $&dec3"
echo "pump: dec4 = $&dec4"
echo "pump: bit3 = $&bit3"
echo "pump: bit2 = $&bit2"
echo "pump: bit1 = $&bit1"
echo "pump: bit0 = $&bit0"

* controller and pfd lifted off the pump, steering, trim, reset and pd forced
* the controller's outputs are forced low as well, since the co-simulation does not run in a dc
* analysis and half-rail levels on the latch and pfd left the operating point to a pseudo-transient
* that had not settled the pump bias at the first point
* a dc analysis takes each pwl source at its t=0 value, which would hold pd high
alter rup = 1e12
alter rupb = 1e12
alter rdn = 1e12
alter rdnb = 1e12
alter rcp3 = 1e12
alter rcp2 = 1e12
alter rcp1 = 1e12
alter rcp0 = 1e12
alter rcp_rst = 1e12
alter rpd = 1e12
alter ren0 = 1e12
alter rlatch_clk = 1e12
alter rtrim_mode = 1e12
alter rpfd_en = 1e12
alter rfup = 1
alter rfupb = 1
alter rfdn = 1
alter rfdnb = 1
alter rf3 = 1
alter rf2 = 1
alter rf1 = 1
alter rf0 = 1
alter rfrst = 1
alter rfpd = 1
alter rfen = 1
alter rflc = 1
alter rftm = 1
alter rfpe = 1
alter rforce = 1

{{SWEEPS}}
echo "pump: sweeps = 1"
.endc
.end
