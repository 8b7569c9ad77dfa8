trim charge: net pump charge a cycle at each code, both pfd inputs on one node, at two step caps

.param code=0
.param per=25n

xpfd a a en tm up upb dn dnb vdd 0 pfd
xcp up upb dn dnb t3 t2 t1 t0 0 0 vref vcp vdd 0 cp
vdd vdd 0 {vdd}

* one edge source on both inputs, trim delay in
va sa 0 pulse(0 {vdd} 5n 150p 150p {per/2-150p} {per})
ra sa a 1k
ven sen 0 pwl(0 0 20n 0 20.1n {vdd})
ren sen en 1k
vtm stm 0 {vdd}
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

* reference, and the output held at it
vref sref 0 0.9
rref sref vref 1k
vforce vcp 0 0.9

.control
set num_threads=1
save i(vforce)
foreach cap 100p 50p 25p
  set codes = ""
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code=$k
    reset
    tran 0.1n 330n 0 $cap
    meas tran q avg i(vforce) from=130n to=330n
    let q_fc = q*25n*1e15
    echo "cap $cap code $k charge_fc $&q_fc"
    destroy all
  end
end
.endc
.end
