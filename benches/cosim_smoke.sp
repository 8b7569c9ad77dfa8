controller cosimulation smoke test

.param vlogic=1.8

* bench inputs, 100 ps edges
vclk clk 0 pulse(0 {vlogic} 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vlogic})
vpd pd 0 pwl(0 {vlogic} 50n {vlogic} 50.1n 0)
vstart start 0 pwl(0 0 10.3u 0 10.3001u {vlogic} 10.34u {vlogic} 10.3401u 0)
* dec high at the first trim strobe only, so the search lands at 0111
vdec dec 0 pwl(0 0 10.5u 0 10.5001u {vlogic} 11.5u {vlogic} 11.5001u 0)

* analog to digital, threshold at half supply
ain [clk rst_n pd start dec] [d_clk d_rst_n d_pd d_start d_dec] to_logic
.model to_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* controller
actrl [d_clk d_rst_n d_pd d_start d_dec]
+ [en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ s5 s4 s3 s2 s1 s0 trim_mode pfd_en t3 t2 t1 t0 cp_rst latch_clk
+ ready resp resp_valid done] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["build/rtl/ctrl_cosim.vvp"] delay=300p

* digital to analog, 100 ps edges
aout [ready trim_mode pfd_en cp_rst latch_clk en0 t3 t2 t1 t0 resp_valid done]
+ [a_ready a_trim_mode a_pfd_en a_cp_rst a_latch_clk a_en0 a_t3 a_t2 a_t1 a_t0 a_resp_valid a_done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save v(a_ready) v(a_trim_mode) v(a_pfd_en) v(a_cp_rst) v(a_latch_clk) v(a_en0)
+ v(a_t3) v(a_t2) v(a_t1) v(a_t0) v(a_resp_valid) v(a_done)
tran 1n 20u

let half = 0.9
meas tran ready_s when v(a_ready)=half rise=1
meas tran trim_start_s when v(a_trim_mode)=half rise=1
meas tran trim_end_s when v(a_trim_mode)=half fall=1
meas tran window_on_s when v(a_en0)=half rise=1
meas tran window_off_s when v(a_en0)=half fall=1
meas tran first_valid_s when v(a_resp_valid)=half rise=1
meas tran t3_end find v(a_t3) at=15u
meas tran t2_end find v(a_t2) at=15u
meas tran t1_end find v(a_t1) at=15u
meas tran t0_end find v(a_t0) at=15u

let ready_us = ready_s * 1e6
let trim_mode_us = trim_start_s * 1e6
let trim_done_us = trim_end_s * 1e6
let trim_window_ns = (window_off_s - window_on_s) * 1e9
let first_bit_us = first_valid_s * 1e6
let trim_code = (t3_end gt half) * 8 + (t2_end gt half) * 4 + (t1_end gt half) * 2 + (t0_end gt half)
echo "ready_us = $&ready_us"
echo "trim_mode_us = $&trim_mode_us"
echo "trim_window_ns = $&trim_window_ns"
echo "trim_done_us = $&trim_done_us"
echo "trim_code = $&trim_code"
echo "first_bit_us = $&first_bit_us"
.endc
.end
