pfd cleared between pairs: a flip-flop left set must not carry into the next bit

xpfd a b en 0 up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd 0 0 0 cp_rst 0 vref vcp vdd 0 cp
xlatch vcp vref 0 dec vdd 0 latch
vvref vrefin 0 0.9
rvref vrefin vref 1k
cvref vref 0 10p

vdd vdd 0 {vdd}

* up left set by a lone a edge, then cleared, then b leads by 1 ns
* dn left set by a lone b edge, then cleared, then a leads by 1 ns
va ain 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+ 81n 0 81.1n {vdd} 90n {vdd} 90.1n 0 101n 0 101.1n {vdd} 110n {vdd} 110.1n 0 121n 0 121.1n {vdd} 125n {vdd} 125.1n 0
+ 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 255n {vdd} 255.1n 0)
vb bin 0 pwl(0 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0
+ 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0
+ 211n 0 211.1n {vdd} 220n {vdd} 220.1n 0 231n 0 231.1n {vdd} 240n {vdd} 240.1n 0 251n 0 251.1n {vdd} 255n {vdd} 255.1n 0)
* en low until 10 ns clears both flip-flops before the first edge
ven enin 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd})
ra ain a 1k
rb bin b 1k
ren enin en 1k

* pump reset as the controller drives it
* held while the pfd is cleared and released as en rises, so a flip-flop left set would pump from the release on
vrst rstin 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 135n 0 135.1n {vdd} 190n {vdd} 190.1n 0)
rrst rstin cp_rst 1k

.control
set num_threads=1
save v(up) v(dn) v(vdd) v(vcp)

* the row's step cap, then half of it for the convergence figure
foreach cap 10p 5p
  tran 10p 270n 0 $cap
  let half = v(vdd)[0]/2

  * flip-flops set before the clear, empty after it
  meas tran up_set find v(up) at=35n
  meas tran up_clear find v(up) at=58n
  meas tran dn_set find v(dn) at=165n
  meas tran dn_clear find v(dn) at=188n

  * pump output from the reset level before each release to the end of its bit
  meas tran vcp_b0 find v(vcp) at=59n
  meas tran vcp_b1 find v(vcp) at=133n
  meas tran vcp_a0 find v(vcp) at=189n
  meas tran vcp_a1 find v(vcp) at=263n

  let b_lead_dvcp_mv = (vcp_b1 - vcp_b0)*1e3
  let a_lead_dvcp_mv = (vcp_a1 - vcp_a0)*1e3
  let set_errors = (up_set lt half) + (dn_set lt half)
  let clear_errors = set_errors + (up_clear gt half) + (dn_clear gt half) + (b_lead_dvcp_mv ge 0) + (a_lead_dvcp_mv le 0)
  echo "cap $cap set_errors $&set_errors clear_errors $&clear_errors b_lead_dvcp_mv $&b_lead_dvcp_mv a_lead_dvcp_mv $&a_lead_dvcp_mv"
  if $cap eq 10p
    set row_set = "$&set_errors"
    set row_clear = "$&clear_errors"
    set row_b = "$&b_lead_dvcp_mv"
    set row_a = "$&a_lead_dvcp_mv"
  else
    set half_b = "$&b_lead_dvcp_mv"
    set half_a = "$&a_lead_dvcp_mv"
  end
  destroy all
end

* a flip-flop that was never set counts against the row as well
let step_change_pct = 100*max(abs($half_b/$row_b - 1), abs($half_a/$row_a - 1))
echo "set_errors = $row_set"
echo "clear_errors = $row_clear"
echo "b_lead_dvcp_mv = $row_b"
echo "a_lead_dvcp_mv = $row_a"
echo "step_change_pct = $&step_change_pct"
.endc
.end
