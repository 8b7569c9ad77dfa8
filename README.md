# Cunora

Cunora is a SKY130 hard macro: a 64-bit ring-oscillator physical unclonable
function (PUF) for device authentication in automotive controllers, for a
1.62 to 1.98 V supply and -40 to 125 C. Its 128 rings sit in 64 fixed pairs,
one pair a response bit, and share one n-well bias, VBulk. The forward bias
VDD - VBulk rises with temperature and counters the rings' common drift. A
phase-frequency detector (PFD), a trimmed cascode charge pump and a StrongARM
latch decide each bit, and a SystemVerilog controller trims the pump and sends
the response serially.

```
 vb_trim[3:0]                                        vbulk (monitor)
      |                                                  ^
 [ vbulk_gen: res_high_po divider, 4-bit trim, 2 diode nmos, pd tie ]
                         | VBulk, all ring n-wells
 en_pair[63:0] --> [ array: 64 pairs of ro, two 64:1 TG trees, trim 2:1 ] <-- sel[5:0], trim_mode
                         | a                 | b
                   [ pfd: two flip-flops, delayed reset, long delay in trim ] <-- pfd_en
                         | up, dn
                   [ cp: cascode sources, steering, 4-bit balance trim, 0.34 pF ] <-- cp_trim, cp_rst
                         | vcp
          vref --> [ latch: StrongARM and SR ] <-- latch_clk
                         | dec
 clk, pd, rst_n, start --> [ ctrl ] --> resp, resp_valid, ready, done
```

The datasheet is `doc/datasheet.rst`. The design review is tracked in
`doc/design_review.rst`, and design failures met on the way in
`doc/failures.rst`.

## Results

RESULTS_TABLE

## Setting up and running

The project needs the machine's EDA tools on PATH (ngspice 45 with XSPICE
and its Icarus link, Icarus Verilog 13, Yosys), the kit under `$PDK_ROOT`, and
the sign-off command `signoff`. Only the verdict SIGNOFF PASS on the last line
of `signoff run` is a sign-off. pytest and matplotlib come from PyPI; `.ci/run`
installs them.

| command | what it does |
|---|---|
| `make demo` | builds the controller image and runs the whole circuit at the typical corner, printing the response bits, the trim code and the supply current |
| `make test` | unit tests of the measurement scripts, the controller test in Icarus, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make ring_sweep` | the ring sweep, recorded in `doc/ring_sweep.rst` |
| `make pair_mc` | 30 mismatch samples of a ring pair at tt (spread and drift of each pair) |
| `make array_address_full` | all 64 pair addresses on the full array at tt |

`.ci/run` installs what it uses and runs `make test`.

## Bench timings

TIMINGS_TABLE
