power-down current, all 128 rings as transistors

.include $ROOT/spice/mux64.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/cunora.sp

* controller held in reset by pd: pair enables, selects and strobes low, pump reset high
xdut vdd 0 vref vbulk pd vb3 vb2 vb1 vb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 cp_rst 0 dec cunora

* supply and pins ramp up together from zero, so no operating point is solved
* for the 9,000 devices, and every latch settles in a real transient
vdd vdd 0 pwl(0 0 20n {vdd})
vpdin pdin 0 pwl(0 0 20n {vdd})
rpd pdin pd 500
vrstin rstin 0 pwl(0 0 20n {vdd})
rrst rstin cp_rst 500
vvref vrefin 0 pwl(0 0 20n 0.9)
rvref vrefin vref 1k
vvb3 vb3in 0 pwl(0 0 20n {vdd})
rvb3 vb3in vb3 1k
vvb2 vb2 0 0
vvb1 vb1 0 0
vvb0 vb0 0 0
cdec dec 0 5f

.control
set num_threads=1
option itl1=500
save i(vdd) v(vbulk) v(vdd)
tran 1n 300n uic
meas tran i_pd avg i(vdd) from=200n to=300n
meas tran v_well avg v(vbulk) from=200n to=300n
let idd_ua = -i_pd*1e6
meas tran v_supply avg v(vdd) from=200n to=300n
let fbb_v = v_supply - v_well
echo "idd_ua = $&idd_ua"
echo "fbb_v = $&fbb_v"
.endc
.end
