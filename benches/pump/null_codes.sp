null codes: the trim null against the dc null, and the net charge a cycle in evaluation

.param code=8
.param per=25n
.param trim=1

xpfd a a en tm up upb dn dnb vdd 0 pfd
xcp up upb dn dnb t3 t2 t1 t0 0 0 vref vcp vdd 0 cp

* twin pumps held up-only and down-only for the dc currents at the same code
xcpup vdd 0 0 vdd t3 t2 t1 t0 0 0 vref vcpup vdd 0 cp
xcpdn 0 vdd vdd 0 t3 t2 t1 t0 0 0 vref vcpdn vdd 0 cp
vdd vdd 0 {vdd}

* one edge source on both pfd inputs
va sa 0 pulse(0 {vdd} 5n 150p 150p {per/2-150p} {per})
ra sa a 1k
ven sen 0 pwl(0 0 20n 0 20.1n {vdd})
ren sen en 1k
vtm stm 0 {vdd*trim}
rtm stm tm 1k

* trim code behind 1 kohm
vt3 st3 0 {vdd*floor(code/8)}
vt2 st2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 st1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 st0 0 {vdd*(code-2*floor(code/2))}
rt3 st3 t3 1k
rt2 st2 t2 1k
rt1 st1 t1 1k
rt0 st0 t0 1k

* reference, and every output held at it
vref sref 0 0.9
rref sref vref 1k
vforce vcp 0 0.9
vforceup vcpup 0 0.9
vforcedn vcpdn 0 0.9

.control
set num_threads=1
save i(vforce) i(vforceup) i(vforcedn)
foreach mode 1 0
  alterparam trim=$mode
  foreach k 5 6 7 8 9 10 11
    alterparam code=$k
    reset
    tran 0.1n 230n 0 25p
    meas tran q avg i(vforce) from=130n to=230n
    meas tran iup avg i(vforceup) from=130n to=230n
    meas tran idn avg i(vforcedn) from=130n to=230n
    let q_fc = q*25n*1e15
    let iup_na = iup*1e9
    let idn_na = -idn*1e9
    echo "null_row $mode $k $&q_fc $&iup_na $&idn_na" >> rows.txt
    destroy all
  end
end
.endc
.end
