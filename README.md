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

Figures are from the schematic unless a row says otherwise; no block is drawn
yet, so nothing is extracted. "CI run" is `signoff run signoff/cunora.toml` from
a clean clone (the run described under bench timings, whose finished benches
gave these figures); "sim" is `signoff sim signoff/cunora.toml BENCH` at the
named corners.

| row | limit | figure | where | run |
|---|---|---|---|---|
| osc_freq_error | 6% | **unmet**, worst 8.68%; at most 3.2% at 1.8 V | ff, 1.62 V, 125 C | sim osc_tc, every corner |
| vbulk_window | 0 to 0.4 V | 0.095 to 0.266 V | every row point | sim osc_tc, every corner |
| osc_startup | 10 us | 0.25 us (tt), 0.28 us (ss_cold), 0.16 us (ff_hot) | | CI run |
| cp_match_trimmed | 2% | **unmet** at ss_cold, worst 4.55% over 8 samples; at most 0.98% at tt and 1.82% at ff_hot | every corner, 8 samples | CI run |
| cp_match_untrimmed | reported | up to 6.1% over 8 samples | every corner | CI run |
| idd_pd | 10 uA | 5.47 uA (ff), 1.20 uA (tt), 0.42 uA (ss), controller not included | 1.98 V, 125 C | CI run |
| idd_eval | 600 uA | 138.7 uA, controller not included (73.8 uA at ss_cold, 247.9 uA at ff_hot) | tt | sim whole |
| function_tt, function | 0 errors | 0 at tt, ss_cold and ff_hot (bits 1 then 0; trim codes 7, 6 and 8) | every corner | sim whole |
| load_check (own) | 10% | 2.5% worst | ff_hot, 125 C | CI run |
| pfd_clear (own) | 0 errors | 0 | every corner | CI run |
| array_address (own) | 0 errors | 0 of 6 addresses; 0 of 64 in the full run | tt | sim array_address, array_address_full |
| offset_trimmed, ones, hd_inter, ber, ber_screened, model_freq_agree | | not built (real-number model) | | |
| logic_bench, logic_reset, flow rows | | not built | | |

The ring pair's mismatch spread at tt, 25 C and 1.8 V is 0.37% sigma over 30
samples (`make pair_mc`, schematic). One of the 30 pairs changes sign at 125 C
and 1.98 V and two at -40 C and 1.62 V, before noise.

Every open row is on `signoff/pending` with its reason, and `make test` prints
that list at the end.

## Setting up and running

The project needs the machine's EDA tools on PATH (ngspice 45 with XSPICE and
its Icarus link, Icarus Verilog 13), the kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which the project uses and does not change. Only
the verdict SIGNOFF PASS on the last line of `signoff run` is a sign-off; while
rows stand on the pending list the verdict is SIGNOFF OPEN. pytest comes from
PyPI and `.ci/run` installs it; `make plots` also needs matplotlib.

| command | what it does |
|---|---|
| `make demo` | builds the controller image and runs the whole circuit at the typical corner, printing the response bits, the trim code and the supply current |
| `make test` | unit tests of the measurement scripts, the controller test in Icarus, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make ring_sweep` | the ring sweep, recorded in `doc/ring_sweep.rst` |
| `make pair_mc` | 30 mismatch samples of a ring pair at tt (spread and drift of each pair) |
| `make array_address_full` | all 64 pair addresses on the full array at tt |
| `make plots` | the datasheet plots from the last signoff run |

`.ci/run` installs what it uses and runs `make test`.

## Bench timings

Each bench was timed once while designing (`signoff sim`, wall time of one
run, with other runs sharing the 8 cores).

| bench | runs in CI | tt | ff_hot | minutes |
|---|---|---|---|---|
| osc_tc | 36 | 65 s a point (12 points in 4.7 min on 4 cores) | 62 s a point (12 in 4.9 min on 4 cores) | 10 |
| load_check | 6 | 2 s for both temperatures | | 5 |
| startup | 3 | 3.4 min | 3.4 min | 20 |
| pump | 24 | 4.1 min | 3.4 min | 10 |
| whole | 3 | 33 min, with the other two corners and the address bench running | 35 min (ss_cold 25 min) | 90 |
| powerdown | 3, two at a time (8 GB each) | | 6.6 min | 30 |
| array_address | 1 | 9.8 min | (tt only) | 20 |
| pfd_clear | 3 | 10 s | | 5 |
| array_address_full (make target) | 0 | 73.5 min | | 100 |

signoff runs up to eight bench runs at once and starts the next bench as
slots free up. In the CI run from a clean clone the first bench started two
minutes in and the three whole runs 15 minutes in. The run was stopped at 38
minutes, when the whole bench showed a measurement fault, and by then osc_tc,
startup, pump, load_check, pfd_clear and powerdown had finished. From those
timings a full run takes about 50 to 60 minutes on 8 cores, over the 30-minute
aim, and most of it is the whole bench. The power-down and address decks hold all 128 rings and
need about 8 GB each, so at most two run at once.
