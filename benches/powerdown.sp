power-down current, all 128 rings as transistors

.include $ROOT/spice/mux64.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/cunora.sp

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lib/ctrl_gates.sp

* controller gates held in reset by pd, clk held low by the host
xdut vdd 0 vref vbulk pd vb3 vb2 vb1 vb0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ s5 s4 s3 s2 s1 s0 trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk dec cunora
xctrl vdd_ctrl 0 clk rst_n pd start dec en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ s5 s4 s3 s2 s1 s0 trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk ready resp resp_valid done
+ ctrl_gates
vctrl vdd vdd_ctrl 0
cready ready 0 5f
cresp resp 0 5f
cvalid resp_valid 0 5f
cdone done 0 5f

* supply and pins ramp up together from zero, so no operating point is solved
* for the 9,000 devices, and every latch settles in a real transient
vdd vdd 0 pwl(0 0 20n {vdd})
vpdin pdin 0 pwl(0 0 20n {vdd})
rpd pdin pd 500
vrstin rstin 0 pwl(0 0 20n {vdd})
rrst rstin rst_n 500
vclk clkin 0 0
rclk clkin clk 500
vstart startin 0 0
rstart startin start 500
vvref vrefin 0 pwl(0 0 20n 0.9)
rvref vrefin vref 1k
vvb3 vb3in 0 pwl(0 0 20n {vdd})
rvb3 vb3in vb3 1k
vvb2 vb2 0 0
vvb1 vb1 0 0
vvb0 vb0 0 0

.control
set num_threads=1
option itl1=500
option klu
save i(vdd) i(vctrl) v(vbulk) v(vdd) v(cp_rst) v(en0) v(ready)
tran 1n 300n uic
meas tran i_pd avg i(vdd) from=200n to=300n
meas tran v_well avg v(vbulk) from=200n to=300n
let idd_ua = -i_pd*1e6
meas tran i_ctrl avg i(vctrl) from=200n to=300n
let idd_ctrl_ua = i_ctrl*1e6
meas tran v_cp_rst avg v(cp_rst) from=200n to=300n
meas tran v_en0 avg v(en0) from=200n to=300n
meas tran v_supply avg v(vdd) from=200n to=300n
let fbb_v = v_supply - v_well
echo "idd_ua = $&idd_ua"
echo "fbb_v = $&fbb_v"
echo "idd_ctrl_ua = $&idd_ctrl_ua"
echo "cp_rst_v = $&v_cp_rst"
echo "en0_v = $&v_en0"
.endc
.end
