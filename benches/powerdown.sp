power-down current, all 128 rings as transistors

.include $ROOT/spice/mux64.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/cunora.sp

* controller held in reset by pd: pair enables, selects and strobes low, pump reset high
xdut vdd 0 vref vbulk pd vb3 vb2 vb1 vb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 cp_rst 0 dec cunora

vdd vdd 0 {vdd}
vpdin pdin 0 {vdd}
rpd pdin pd 500
vrstin rstin 0 {vdd}
rrst rstin cp_rst 500
vvref vrefin 0 0.9
rvref vrefin vref 1k
vvb3 vb3in 0 {vdd}
rvb3 vb3in vb3 1k
vvb2 vb2 0 0
vvb1 vb1 0 0
vvb0 vb0 0 0
cdec dec 0 5f

.control
set num_threads=1
option itl1=500
save i(vdd) v(vbulk)
tran 1n 300n
meas tran i_pd avg i(vdd) from=200n to=300n
meas tran v_well avg v(vbulk) from=200n to=300n
let idd_ua = -i_pd*1e6
let fbb_v = v(vdd)[0] - v_well
echo "idd_ua = $&idd_ua"
echo "fbb_v = $&fbb_v"
.endc
.end
