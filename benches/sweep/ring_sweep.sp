ring sweep: one ring in its pair context, vbulk forced
.lib {kitlib} {process}
.param vdd={vdd}
.include {ring}

xa en outa vbulk vdd 0 ro
xb en outb vbulk vdd 0 ro

* mux input loads: transmission-gate junctions
xla outa vdd muxa 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpa outa 0 muxa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb outb vdd muxb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpb outb 0 muxb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwa muxa 0 20f
cwb muxb 0 20f

vdd vdd 0 {vdd}
vb vbulk 0 {vdd}
ven en 0 pwl 0 0 1n 0 1.1n {vdd}

.control
set num_threads=1
option interp
save v(outa) i(vb) i(vdd)
foreach t {temps}
  option temp=$t
  foreach f 0 0.1 0.2 0.3 0.4
    let vbulk_v = {vdd} - $f
    alter vb dc = $&vbulk_v
    tran 20p {tstop}
    meas tran ta when v(outa)={half} rise=3
    meas tran tb when v(outa)={half} rise=11
    meas tran iw avg i(vb) from=ta to=tb
    meas tran id avg i(vdd) from=ta to=tb
    let f_mhz = 8/(tb-ta)/1e6
    let iw_na = iw*1e9/2
    let id_ua = -id*1e6/2
    echo "row $t $f $&f_mhz $&id_ua $&iw_na"
  end
end
.endc
.end
