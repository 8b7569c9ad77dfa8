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

* disabled ring levels, a start for the operating point
.nodeset v(xa.n0)=1.8 v(xa.n1)=0 v(xa.n2)=1.8 v(xa.n3)=0 v(xa.n4)=1.8 v(xa.n5)=0 v(xa.n6)=1.8 v(xa.n7)=0
.nodeset v(xa.n8)=1.8 v(xa.n9)=0 v(xa.n10)=1.8 v(xa.n11)=0 v(xa.n12)=1.8 v(xa.n13)=0 v(xa.n14)=1.8 v(xa.n15)=0
.nodeset v(xa.n16)=1.8 v(xa.n17)=0 v(xa.n18)=1.8 v(xa.n19)=0 v(xa.n20)=1.8 v(xa.n21)=0 v(xa.n22)=1.8 v(xa.n23)=0
.nodeset v(xa.n24)=1.8 v(xa.n25)=0 v(xa.n26)=1.8 v(xa.n27)=0 v(xa.n28)=1.8 v(xa.n29)=0 v(xa.n30)=1.8 v(xa.b1)=0
.nodeset v(xb.n0)=1.8 v(xb.n1)=0 v(xb.n2)=1.8 v(xb.n3)=0 v(xb.n4)=1.8 v(xb.n5)=0 v(xb.n6)=1.8 v(xb.n7)=0
.nodeset v(xb.n8)=1.8 v(xb.n9)=0 v(xb.n10)=1.8 v(xb.n11)=0 v(xb.n12)=1.8 v(xb.n13)=0 v(xb.n14)=1.8 v(xb.n15)=0
.nodeset v(xb.n16)=1.8 v(xb.n17)=0 v(xb.n18)=1.8 v(xb.n19)=0 v(xb.n20)=1.8 v(xb.n21)=0 v(xb.n22)=1.8 v(xb.n23)=0
.nodeset v(xb.n24)=1.8 v(xb.n25)=0 v(xb.n26)=1.8 v(xb.n27)=0 v(xb.n28)=1.8 v(xb.n29)=0 v(xb.n30)=1.8 v(xb.b1)=0

.control
set num_threads=1
option itl1=500
save v(outa) v(vbulk) v(vdd)
tran 0.1n 1.6u 0 20p
wrdata ring.txt v(outa)
meas tran vb_end find v(vbulk) at=1.6u
meas tran vdd_end find v(vdd) at=1.6u
let fbb_end = vdd_end - vb_end
echo "fbb_end_v = $&fbb_end"
.endc
.end
