ring frequency after power-down release, vbulk settling

.include spice/cunora.sp

* selected pair, the other 126 rings as a bank of loads
xa en outa vbulk vdd 0 ro
xb en outb vbulk vdd 0 ro
xloads outl vbulk vdd 0 ro_load rings=126
xma outa outl 0 a vdd 0 mux2
xmb outb outl 0 b vdd 0 mux2

* well bias and decision path, trim code 8, pump and latch idle
xcore vdd 0 vref vbulk pd vb3 vb2 vb1 vb0 a b 0 0 0 0 0 0 vdd 0 dec cunora_core
vvref vrefin 0 0.9
rvref vrefin vref 1k
cvref vref 0 10p
vvb3 vb3in 0 {vdd}
rvb3 vb3in vb3 1k
vvb2 vb2 0 0
vvb1 vb1 0 0
vvb0 vb0 0 0

* power-down released at 100 ns, the ring enabled with it
vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pdin pd 500
ven enin 0 pwl(0 0 100n 0 100.1n {vdd})
ren enin en 500

.include benches/lib/pair_nodeset.sp

.control
set num_threads=1
option itl1=500
save v(outa) v(vbulk) v(vdd)
tran 0.1n 2u 0 20p
wrdata ring.txt v(outa)
meas tran vb_end find v(vbulk) at=2u
meas tran vdd_end find v(vdd) at=2u
let fbb_end = vdd_end - vb_end
echo "fbb_end_v = $&fbb_end"
.endc
.end
