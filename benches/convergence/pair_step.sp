step convergence: pair 0 of the reduced array into the pfd and pump, at four step caps

.include spice/mux64.sp
.include spice/array.sp
.include spice/cunora.sp
.include benches/lib/array_pair01.sp

xarray en0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 a b vbulk vdd 0 array_pair01
xcore vdd 0 vref vbulk pd vdd 0 0 0 a b 0 pfd_en 0 0 0 0 cp_rst latch_clk dec cunora_core

* the whole bench's skew on ring b0 and its opposing start offset on ring a0's enable
cskew xarray.xring_b0.n15 0 {cskew}
cstart xarray.en_a0 0 {cstart}
.param cskew = 1.6f
.param cstart = 20f

* supply and pins ramp up from zero, so every latch settles in a real transient
vdd vdd 0 pwl(0 0 20n {vdd})
vvref vrefin 0 pwl(0 0 20n 0.9)
rvref vrefin vref 1k
cvref vref 0 10p

* pd released at 20 ns, pump reset until 280 ns, pair and pfd on at 300 ns
vpd pdin 0 pwl(0 0 20n {vdd} 60n {vdd} 60.1n 0)
rpd pdin pd 500
vrst rstin 0 pwl(0 0 20n {vdd} 280n {vdd} 280.1n 0)
rrst rstin cp_rst 500
ven enin 0 pwl(0 0 300n 0 300.1n {vdd})
ren enin en0 500
vpfd pfdin 0 pwl(0 0 300n 0 300.1n {vdd})
rpfd pfdin pfd_en 500
vlatch latch_clk 0 0

.control
set num_threads=1
option itl1=500
option klu
save v(a) v(b) v(xcore.vcp) v(vref) v(vdd)
foreach cap 100p 50p 25p 12.5p
  tran 0.1n 1.6u 0 $cap uic
  meas tran vdd_avg avg v(vdd) from=100n to=200n
  let half = vdd_avg/2
  set half = "$&half"
  meas tran ta0 when v(a)=$half rise=1 from=300n
  meas tran tb0 when v(b)=$half rise=1 from=300n
  meas tran ta1 when v(a)=$half rise=3 from=300n
  meas tran ta2 when v(a)=$half rise=19 from=300n
  meas tran tb1 when v(b)=$half rise=3 from=300n
  meas tran tb2 when v(b)=$half rise=19 from=300n
  meas tran vcp_end find v(xcore.vcp) at=1.58u
  meas tran vref_end find v(vref) at=1.58u
  let df_pct = 100*((tb2 - tb1)/(ta2 - ta1) - 1)
  let start_ps = (tb0 - ta0)*1e12
  let gathered_ps = df_pct/100*1.28e-6*1e12
  let dvcp_mv = (vcp_end - vref_end)*1e3
  echo "cap $cap df_pct $&df_pct start_ps $&start_ps gathered_ps $&gathered_ps dvcp_mv $&dvcp_mv"
  destroy all
end
.endc
.end
