cellname create pfd
load pfd
snap internal

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc label_on {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# device cells, one for each size and gate contact
proc device_cell {kind w l contact} {
    global device_cells
    set key $kind/$w/$l/$contact
    if {![info exists device_cells($key)]} {
        if {$kind eq "n"} {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        } else {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc $contact botc 0]
        }
    }
    return $device_cells($key)
}

proc half_width {l} {
    return [expr {$l / 2.0 + 0.29}]
}

# a tier is a row of nmos and pmos pairs on a common x, centred on x = 0
# each pair is {name l wn wp nmos-left nmos-gate nmos-right pmos-left pmos-gate pmos-right}
# nmos gates are contacted below the row. A pmos gate on the same net is reached by
# poly straight up from the nmos gate, and any other pmos gate is contacted above the row.
# terminals go to pins(TIER/CHANNEL,NET) as {x, offset from the row's diffusion, row}
set device_gap 0.34

proc plan_tier {tier pairs} {
    global pins device_gap plans halves
    set total 0.0
    foreach pair $pairs {
        set total [expr {$total + 2 * [half_width [lindex $pair 1]] + $device_gap}]
    }
    set halves($tier) [expr {($total - $device_gap) / 2.0}]
    set x [expr {-$halves($tier)}]
    set plan {}
    foreach pair $pairs {
        lassign $pair name l wn wp nleft ngate nright pleft pgate pright
        set x [expr {$x + [half_width $l]}]
        set bridge [expr {$ngate eq $pgate}]
        lappend plan [list $name $x $l $wn $wp $bridge]
        set offset [expr {$l / 2.0 + 0.145}]
        lappend pins($tier/nsd,$nleft) [list [expr {$x - $offset}] [expr {$wn / 2.0}] $tier/n]
        lappend pins($tier/nsd,$nright) [list [expr {$x + $offset}] [expr {$wn / 2.0}] $tier/n]
        lappend pins($tier/ng,$ngate) [list $x -0.275 $tier/n]
        lappend pins($tier/psd,$pleft) [list [expr {$x - $offset}] [expr {$wp / 2.0}] $tier/p]
        lappend pins($tier/psd,$pright) [list [expr {$x + $offset}] [expr {$wp / 2.0}] $tier/p]
        if {!$bridge} {
            lappend pins($tier/pg,$pgate) [list $x [expr {$wp + 0.32}] $tier/p]
        }
        set x [expr {$x + [half_width $l] + $device_gap}]
    }
    set plans($tier) $plan
}

proc draw_tier {tier} {
    global plans row_y
    set yn $row_y($tier/n)
    set yp $row_y($tier/p)
    foreach item $plans($tier) {
        lassign $item name x l wn wp bridge
        set cell [device_cell n $wn $l 1]
        box values [um $x] [um [expr {$yn - 0.155 + $wn / 2.0}]] [um $x] [um [expr {$yn - 0.155 + $wn / 2.0}]]
        getcell $cell child 0 0
        identify ${name}_n
        set cell [device_cell p $wp $l [expr {!$bridge}]]
        if {$bridge} {
            set origin [expr {$yp + $wp / 2.0}]
        } else {
            set origin [expr {$yp + 0.18 + $wp / 2.0}]
        }
        box values [um $x] [um $origin] [um $x] [um $origin]
        getcell $cell child 0 0
        identify ${name}_p
        if {$bridge} {
            set reach [expr {min($l, 0.4) / 2.0}]
            rect poly [expr {$x - $reach}] [expr {$yn + $wn}] [expr {$x + $reach}] $yp
        }
    }
}

# m3 columns sit on a 0.8 um grid. Each net takes the free slot nearest the mean of its
# terminals, the twins of a pair take mirrored slots, and each tier has its own slots.
proc mean_x {net} {
    global pins
    set sum 0.0
    set count 0
    foreach key [array names pins *,$net] {
        foreach pin $pins($key) {
            set sum [expr {$sum + [lindex $pin 0]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no terminals on $net"
    }
    return [expr {$sum / $count}]
}

proc slot_free {tiers_used k} {
    global slots
    foreach name $tiers_used {
        if {[info exists slots($name,$k)]} {
            return 0
        }
    }
    return 1
}

proc take_slots {net tiers_used ks} {
    global slots columns
    foreach k $ks {
        foreach name $tiers_used {
            set slots($name,$k) $net
        }
        lappend columns($net) [expr {$k * 0.8}]
    }
}

proc place_column {net tiers_used} {
    set want [expr {round([mean_x $net] / 0.8)}]
    for {set step 0} {$step < 200} {incr step} {
        foreach k [list [expr {$want + $step}] [expr {$want - $step}]] {
            if {[slot_free $tiers_used $k]} {
                take_slots $net $tiers_used [list $k]
                return
            }
        }
    }
    error "no column for $net"
}

proc place_twin_columns {left right tiers_used} {
    set want [expr {abs(round([mean_x $right] / 0.8))}]
    for {set step 0} {$step < 200} {incr step} {
        foreach k [list [expr {$want + $step}] [expr {$want - $step}]] {
            if {$k > 0 && [slot_free $tiers_used $k] && [slot_free $tiers_used -$k]} {
                take_slots $left $tiers_used [list -$k]
                take_slots $right $tiers_used [list $k]
                return
            }
        }
    }
    error "no columns for $left and $right"
}

# each net's track spans its terminals and columns, and twins share one track on mirrored
# spans. Nets whose spans are apart share a track, the lowest free one first.
proc net_span {channel net} {
    global pins columns
    set xs {}
    foreach pin $pins($channel,$net) {
        lappend xs [lindex $pin 0]
    }
    if {[info exists columns($net)]} {
        lappend xs {*}$columns($net)
    }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc pack_channel {channel} {
    global pins twins assigned
    set items {}
    set done {}
    foreach key [lsort [array names pins $channel,*]] {
        set net [lindex [split $key ,] 1]
        if {[lsearch -exact $done $net] >= 0} {
            continue
        }
        set nets [list $net]
        if {[dict exists $twins $net] && [info exists pins($channel,[dict get $twins $net])]} {
            lappend nets [dict get $twins $net]
        }
        set spans {}
        foreach name $nets {
            lappend spans [net_span $channel $name]
            lappend done $name
        }
        set left [lindex [lsort -real [lmap span $spans {lindex $span 0}]] 0]
        lappend items [list $left $nets $spans]
    }
    set tracks {}
    foreach item [lsort -real -index 0 $items] {
        lassign $item left nets spans
        set k 0
        while 1 {
            if {$k == [llength $tracks]} {
                lappend tracks {}
            }
            set free 1
            foreach span $spans {
                foreach used [lindex $tracks $k] {
                    if {[lindex $span 0] < [lindex $used 1] + 0.6 && [lindex $used 0] < [lindex $span 1] + 0.6} {
                        set free 0
                    }
                }
            }
            if {$free} {
                break
            }
            incr k
        }
        lset tracks $k [concat [lindex $tracks $k] $spans]
        foreach net $nets {
            set assigned($channel,$net) $k
        }
    }
    return [llength $tracks]
}

# m2 tracks, m1 stubs from the terminals to them, vias to the m3 columns
set track_pitch 0.56

proc route_channel {channel base} {
    global pins columns track_pitch track_y assigned row_y
    foreach key [array names assigned $channel,*] {
        set net [lindex [split $key ,] 1]
        set y [expr {$base + 0.28 + $assigned($key) * $track_pitch}]
        set track_y($key) $y
        foreach pin $pins($key) {
            lassign $pin x dy row
            set ystart [expr {$row_y($row) + $dy}]
            rect m1 [expr {$x - 0.115}] [expr {min($y, $ystart)}] [expr {$x + 0.115}] [expr {max($y, $ystart)}]
            via1 $x $y
        }
        if {[info exists columns($net)]} {
            foreach x $columns($net) {
                via2 $x $y
            }
        }
        lassign [net_span $channel $net] x1 x2
        rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
    }
}

# a column on one track only is stretched to the minimum m3 area
proc draw_columns {} {
    global columns track_y
    foreach net [array names columns] {
        set ys {}
        foreach key [array names track_y *,$net] {
            lappend ys $track_y($key)
        }
        set ys [lsort -real $ys]
        set bottom [expr {min([lindex $ys 0] - 0.17, [lindex $ys end] - 0.4)}]
        set top [expr {max([lindex $ys end] + 0.17, [lindex $ys 0] + 0.4)}]
        foreach x $columns($net) {
            rect m3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
        }
    }
}

# tap strip with its m1 rail, joined to the net's m3 columns at the edges
proc rail {key net y x1 x2} {
    global columns track_y
    if {$net eq "vss"} {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    } else {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    }
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    foreach x $columns($net) {
        via1 $x $y
        via2 $x $y
    }
    set track_y($key,$net) $y
}

# a tier from the bottom up holds vss taps, the nmos gate channel, the nmos row, the nmos
# and pmos source-drain channels, the pmos row, the pmos gate channel and vdd taps
proc build_tier {tier base edge} {
    global plans row_y track_pitch rails
    set wn 0.0
    set wp 0.0
    foreach item $plans($tier) {
        set wn [expr {max($wn, [lindex $item 3])}]
        set wp [expr {max($wp, [lindex $item 4])}]
    }
    set y $base
    rail $tier/rail vss $y -$edge $edge
    set y [expr {$y + 0.6}]
    set ng_base $y
    set y [expr {$y + [pack_channel $tier/ng] * $track_pitch + 0.6}]
    set row_y($tier/n) $y
    set y [expr {$y + $wn + 0.5}]
    set nsd_base $y
    set y [expr {$y + [pack_channel $tier/nsd] * $track_pitch + 0.2}]
    set psd_base $y
    set y [expr {$y + [pack_channel $tier/psd] * $track_pitch + 0.6}]
    set row_y($tier/p) $y
    set well_y [expr {$y - 0.4}]
    set y [expr {$y + $wp + 0.32 + 0.6}]
    set pg_base $y
    set y [expr {$y + [pack_channel $tier/pg] * $track_pitch + 0.6}]
    rail $tier/rail vdd $y -$edge $edge
    set rails($tier) [list $base $y]
    rect nwell [expr {-$edge - 0.3}] $well_y [expr {$edge + 0.3}] [expr {$y + 0.6}]
    draw_tier $tier
    route_channel $tier/ng $ng_base
    route_channel $tier/nsd $nsd_base
    route_channel $tier/psd $psd_base
    route_channel $tier/pg $pg_base
    return [expr {$y + 0.6}]
}

# every terminal must have reached a track
proc check_routed {} {
    global pins track_y
    foreach key [array names pins] {
        if {![info exists track_y($key)]} {
            error "no track for $key"
        }
    }
}

# one side of the mirrored pair, listed from the axis outwards as the right-hand side
# % takes the side's suffix and IN, Q, OUT and OUTB its ports. The left-hand side is
# reversed with its terminals swapped.
proc side {pairs suffix names left_side} {
    set placed {}
    foreach pair $pairs {
        lassign $pair name l wn wp nleft ngate nright pleft pgate pright
        set nets {}
        foreach net [list $nleft $ngate $nright $pleft $pgate $pright] {
            lappend nets [string map [concat [list % $suffix] $names] $net]
        }
        lassign $nets nleft ngate nright pleft pgate pright
        if {$left_side} {
            set placed [linsert $placed 0 [list $name$suffix $l $wn $wp $nright $ngate $nleft $pright $pgate $pleft]]
        } else {
            lappend placed [list $name$suffix $l $wn $wp $nleft $ngate $nright $pleft $pgate $pright]
        }
    }
    return $placed
}

# static set-only flip-flop, d tied high
set dff {
    {c1 0.15 0.42 0.84 vss IN ckb% vdd IN ckb%}
    {c2 0.15 0.42 0.84 vss ckb% ck% vdd ckb% ck%}
    {a1 0.15 0.84 1.68 n1% ck% m% vdd ck% pa%}
    {a2 0.15 0.84 1.68 vss mb% n1% pa% mb% vdd}
    {ab 0.15 0.42 1.68 m% rst vss pa% rst m%}
    {m2 0.15 0.42 0.84 vss m% mb% vdd m% mb%}
    {t 0.15 0.42 0.84 mb% ck% x% mb% ckb% x%}
    {k2 0.5 0.42 0.42 x% ckb% kn% x% ck% kp%}
    {k1 0.5 0.42 0.42 kn% Q vss kp% Q vdd}
    {na 0.15 0.42 1.68 vss x% Q vdd x% pn%}
    {nb 0.15 0.42 1.68 Q rst vss pn% rst Q}
}

# output driver, the pass gate matching the first inverter
set drive {
    {d1 0.15 0.42 0.84 vss Q dn1% vdd Q dn1%}
    {dt 0.35 0.42 0.84 Q vdd dn2% Q vss dn2%}
    {d2 0.15 0.84 1.68 vss dn1% OUT vdd dn1% OUT}
    {d3 0.15 0.84 1.68 vss dn2% OUTB vdd dn2% OUTB}
}

# reset nand on the axis, six equal pairs each side so the drivers sit mirrored about it.
# The trim hold and the reset gate are to its left, the short chain to its right.
set reset {
    {xtm 0.15 0.42 0.84 vss trim_mode tmb vdd trim_mode tmb}
    {xsel_b 0.15 0.84 0.84 vss tmb sn1 vdd tmb rsel}
    {xsel_a 0.15 0.84 0.84 sn1 rshortb rsel rsel rshortb vdd}
    {xrs_b 0.15 0.84 0.84 vss rsel rsn vdd rsel rst}
    {xrs_a 0.15 0.84 0.84 rsn en rst rst en vdd}
    {xrn_a 0.15 0.84 0.84 r0 qa rn1 vdd qa r0}
    {xrn_b 0.15 0.84 0.84 rn1 qb vss r0 qb vdd}
    {xr1 0.15 0.42 0.84 vss r0 r1 vdd r0 r1}
    {xr2 0.15 0.42 0.84 vss r1 r2 vdd r1 r2}
    {xr3 0.15 0.42 0.84 vss r2 r3 vdd r2 r3}
    {xr4 0.15 0.42 0.84 vss r3 rshort vdd r3 rshort}
    {xrb 0.15 0.42 0.84 vss rshort rshortb vdd rshort rshortb}
}

set side_a {IN a Q qa OUTB upb OUT up}
set side_b {IN b Q qb OUTB dnb OUT dn}
set twins {}
foreach net {ckb ck n1 m mb x kn pa kp pn dn1 dn2} {
    dict set twins ${net}_a ${net}_b
    dict set twins ${net}_b ${net}_a
}
foreach {left right} {a b qa qb up dn upb dnb} {
    dict set twins $left $right
    dict set twins $right $left
}

# flip-flops below, drivers and reset logic above
plan_tier ff [concat [side $dff _a $side_a 1] [side $dff _b $side_b 0]]
plan_tier out [concat [side $drive _a $side_a 1] $reset [side $drive _b $side_b 0]]

# columns for the shared reset and the twins first, then for the reset logic
take_slots rst {ff out} 0
place_twin_columns qa qb {ff out}
foreach {left right} {ckb_a ckb_b ck_a ck_b mb_a mb_b m_a m_b x_a x_b a b} {
    place_twin_columns $left $right ff
}
foreach {left right} {dn1_a dn1_b dn2_a dn2_b up dn upb dnb} {
    place_twin_columns $left $right out
}
foreach net {r0 r1 r2 r3 rshort rshortb trim_mode tmb rsel en} {
    place_column $net out
}
set half [expr {max($halves(ff), $halves(out))}]
foreach key [array names columns] {
    foreach x $columns($key) {
        set half [expr {max($half, abs($x) + 0.4)}]
    }
}
set edge [expr {$half + 0.7}]
set columns(vdd) [list [expr {-$edge - 0.8}] [expr {$edge + 0.8}]]
set columns(vss) [list [expr {-$edge - 1.6}] [expr {$edge + 1.6}]]
set edge [expr {$edge + 2.0}]

set top [build_tier ff 0.0 $edge]
build_tier out [expr {$top + 0.6}] $edge
draw_columns
check_routed

# ports, in the schematic's order
foreach {net channel} {a ff/ng b ff/ng en out/ng trim_mode out/ng up out/nsd upb out/nsd dn out/nsd dnb out/nsd} {
    label_on $net m3 [lindex $columns($net) 0] $track_y($channel,$net)
}
label_on vdd m1 0.0 [lindex $rails(out) 1]
label_on vss m1 0.0 [lindex $rails(ff) 0]

select top cell
gds write pfd
quit -noprompt
