vbulk codes: forward bias at every trim code, wells loaded by the array

xgen t3 t2 t1 t0 pd vbulk vdd 0 vbulk_gen
xloads outl vbulk vdd 0 ro_load rings=128

* supply, pins behind 1 kohm
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
v3 t3in 0 0
v2 t2in 0 0
v1 t1in 0 0
v0 t0in 0 0
r3 t3in t3 1k
r2 t2in t2 1k
r1 t1in t1 1k
r0 t0in t0 1k

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code / 8)
  let b2 = floor(($code - 8 * b3) / 4)
  let b1 = floor(($code - 8 * b3 - 4 * b2) / 2)
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  alter v3 dc = b3 * $high
  alter v2 dc = b2 * $high
  alter v1 dc = b1 * $high
  alter v0 dc = b0 * $high
  op
  let fbb = v(vdd) - v(vbulk)
  echo "fbb$code = $&fbb"
  destroy all
end
.endc
.end
