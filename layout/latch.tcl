cellname create latch
load latch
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

# device cells, one for each size and gate side
proc device_cell {kind w l} {
    global device_cells
    set key $kind/$w/$l
    if {![info exists device_cells($key)]} {
        if {$kind eq "n"} {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        } else {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
        }
    }
    return $device_cells($key)
}

proc half_width {l} {
    return [expr {$l / 2.0 + 0.29}]
}

proc row_half {devices gap} {
    set total 0.0
    foreach item $devices {
        set total [expr {$total + 2 * [half_width [lindex $item 2]] + $gap}]
    }
    return [expr {($total - $gap) / 2.0}]
}

proc max_width {devices} {
    set widest 0.0
    foreach item $devices {
        set widest [expr {max($widest, [lindex $item 1])}]
    }
    return $widest
}

# one row of single-finger devices, centred on x = 0, diffusion bottoms on y0
# nmos gates are contacted below the row and pmos gates above it
# each terminal goes to pins(TIER/CHANNEL,NET) as its x and the y where its stub starts
proc place_row {tier kind y0 devices gap} {
    global pins
    set x [expr {-[row_half $devices $gap]}]
    foreach item $devices {
        lassign $item name w l left gate right
        set x [expr {$x + [half_width $l]}]
        if {$kind eq "n"} {
            set origin [expr {$y0 - 0.155 + $w / 2.0}]
            set gate_y [expr {$y0 - 0.275}]
            set sd_channel $tier/nsd
            set gate_channel $tier/ng
        } else {
            set origin [expr {$y0 + 0.18 + $w / 2.0}]
            set gate_y [expr {$y0 + $w + 0.32}]
            set sd_channel $tier/psd
            set gate_channel $tier/pg
        }
        # make the cell before setting the box, as the generator moves the box
        set cell [device_cell $kind $w $l]
        box values [um $x] [um $origin] [um $x] [um $origin]
        getcell $cell child 0 0
        identify $name
        set offset [expr {$l / 2.0 + 0.145}]
        set mid [expr {$y0 + $w / 2.0}]
        lappend pins($sd_channel,$left) [list [expr {$x - $offset}] $mid]
        lappend pins($sd_channel,$right) [list [expr {$x + $offset}] $mid]
        lappend pins($gate_channel,$gate) [list $x $gate_y]
        set x [expr {$x + [half_width $l] + $gap}]
    }
}

# a tier from the bottom up holds vss taps, the nmos gate channel, the nmos row, two
# source-drain channels, the pmos row, the pmos gate channel and vdd taps
# each channel lists its tracks from the bottom, and nets in one entry share a track on separate spans
set track_pitch 0.56
set device_gap 0.34

proc tier {name base nmos pmos ng nsd psd pg} {
    global track_pitch device_gap tiers
    set y $base
    dict set tiers $name vss_y $y
    set y [expr {$y + 0.6}]
    dict set tiers $name ng [list $y $ng]
    set y [expr {$y + [llength $ng] * $track_pitch + 0.6}]
    place_row $name n $y $nmos $device_gap
    set y [expr {$y + [max_width $nmos] + 0.5}]
    dict set tiers $name nsd [list $y $nsd]
    set y [expr {$y + [llength $nsd] * $track_pitch + 0.2}]
    dict set tiers $name psd [list $y $psd]
    set y [expr {$y + [llength $psd] * $track_pitch + 0.6}]
    dict set tiers $name well_y [expr {$y - 0.4}]
    place_row $name p $y $pmos $device_gap
    set y [expr {$y + [max_width $pmos] + 0.32 + 0.6}]
    dict set tiers $name pg [list $y $pg]
    set y [expr {$y + [llength $pg] * $track_pitch + 0.6}]
    dict set tiers $name vdd_y $y
    dict set tiers $name half [expr {max([row_half $nmos $device_gap], [row_half $pmos $device_gap])}]
    return [expr {$y + 0.6}]
}

# m2 tracks, m1 stubs from the terminals to them, vias to the m3 columns
# a shield track is tied to vss at both edges
# the twins of a balanced pair get tracks of the same span and columns of the same height
proc net_xs {channel net} {
    global pins columns
    set xs {}
    if {[info exists pins($channel,$net)]} {
        foreach pin $pins($channel,$net) {
            lappend xs [lindex $pin 0]
        }
    }
    if {[info exists columns($net)]} {
        lappend xs {*}$columns($net)
    }
    return $xs
}

proc twin {net} {
    global balanced
    foreach pair $balanced {
        set k [lsearch -exact $pair $net]
        if {$k >= 0} {
            return [lindex $pair [expr {1 - $k}]]
        }
    }
    return ""
}

proc route_channel {channel base entries} {
    global pins columns track_pitch track_y
    set y [expr {$base + 0.28}]
    foreach entry $entries {
        if {$entry eq "shield"} {
            foreach x $columns(vss) {
                via2 $x $y
            }
            track $columns(vss) $y
            set y [expr {$y + $track_pitch}]
            continue
        }
        foreach net $entry {
            set track_y($channel,$net) $y
            if {[info exists pins($channel,$net)]} {
                foreach pin $pins($channel,$net) {
                    lassign $pin x ystart
                    rect m1 [expr {$x - 0.115}] [expr {min($y, $ystart)}] [expr {$x + 0.115}] [expr {max($y, $ystart)}]
                    via1 $x $y
                }
            }
            if {[info exists columns($net)]} {
                foreach x $columns($net) {
                    via2 $x $y
                }
            }
            set xs [net_xs $channel $net]
            set other [twin $net]
            if {$other ne "" && [lsearch -exact $entries $other] >= 0} {
                set reach 0.0
                foreach x [concat $xs [net_xs $channel $other]] {
                    set reach [expr {max($reach, abs($x))}]
                }
                set xs [list -$reach $reach]
            }
            track $xs $y
        }
        set y [expr {$y + $track_pitch}]
    }
}

proc track {xs y} {
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
}

proc column_span {net} {
    global track_y
    set ys {}
    foreach key [array names track_y *,$net] {
        lappend ys $track_y($key)
    }
    return $ys
}

proc draw_columns {} {
    global columns
    foreach net [array names columns] {
        set ys [column_span $net]
        set other [twin $net]
        if {$other ne ""} {
            lappend ys {*}[column_span $other]
        }
        set ys [lsort -real $ys]
        foreach x $columns($net) {
            rect m3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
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

proc route_tier {name edge} {
    global tiers
    set info [dict get $tiers $name]
    foreach channel {ng nsd psd pg} {
        route_channel $name/$channel {*}[dict get $info $channel]
    }
    rail $name/rail vss [dict get $info vss_y] -$edge $edge
    rail $name/rail vdd [dict get $info vdd_y] -$edge $edge
    rect nwell [expr {-$edge - 0.3}] [dict get $info well_y] [expr {$edge + 0.3}] [expr {[dict get $info vdd_y] + 0.6}]
}

# core: the input pair, cross-coupled pair and tail each have fingers at mirror positions
# x1 faces x2 in each pair, and dummies keep om and op off the tail
set core_nmos {
    {dn_l 1 0.3 vss vss vss}
    {xn1_a 1 0.3 om op x1}
    {xn2_a 1 0.3 x2 om op}
    {dn_ml 1 0.3 vss vss vss}
    {xi1_a 3 0.5 tail inp x1}
    {xi2_a 3 0.5 x2 inn tail}
    {xt_a 2 0.15 tail clk vss}
    {xt_b 2 0.15 vss clk tail}
    {xi2_b 3 0.5 tail inn x2}
    {xi1_b 3 0.5 x1 inp tail}
    {dn_mr 1 0.3 vss vss vss}
    {xn2_b 1 0.3 op om x2}
    {xn1_b 1 0.3 x1 op om}
    {dn_r 1 0.3 vss vss vss}
}

set core_pmos {
    {dp_l 1 0.3 vdd vdd vdd}
    {xr1 0.84 0.15 vdd clk om}
    {xr3 0.84 0.15 vdd clk x1}
    {xp1_a 1 0.3 vdd op om}
    {xp2_a 1 0.3 op om vdd}
    {xp2_b 1 0.3 vdd om op}
    {xp1_b 1 0.3 om op vdd}
    {xr4 0.84 0.15 x2 clk vdd}
    {xr2 0.84 0.15 op clk vdd}
    {dp_r 1 0.3 vdd vdd vdd}
}

# isolating inverters and sr latch above the core, om's side on the left
set latch_nmos {
    {xs2_nb 0.42 0.15 vss q qb}
    {xs2_na 0.42 0.15 qb s vss}
    {xb1_n 0.42 0.15 vss om s}
    {xb2_n 0.42 0.15 r op vss}
    {xs1_na 0.42 0.15 vss r q}
    {xs1_nb 0.42 0.15 q qb vss}
}

set latch_pmos {
    {xs2_pa 1.68 0.15 vdd s ps2}
    {xs2_pb 1.68 0.15 ps2 q qb}
    {xb1_p 0.84 0.15 s om vdd}
    {xb2_p 0.84 0.15 vdd op r}
    {xs1_pb 1.68 0.15 q qb ps1}
    {xs1_pa 1.68 0.15 ps1 r vdd}
}

set top [tier core 0.0 $core_nmos $core_pmos \
    {clk inp inn vss om shield op shield} \
    {tail vss x1 x2 shield om shield op shield} \
    {vdd om shield op shield {x1 x2}} \
    {clk vdd om shield op shield}]
tier latch [expr {$top + 0.6}] $latch_nmos $latch_pmos \
    {{om op} {s r} q qb} {vss {s r} q qb} {vdd {ps2 ps1} {s r} q qb} {{om op} {s r} q qb}

# m3 columns by hand, mirrored about the axis, om and op kept apart
set balanced {{om op} {x1 x2}}
array set columns {
    x1 -0.4 x2 0.4 s -0.4 r 0.4
    clk {-1.2 1.2} qb -1.2 q 1.2
    om -2.0 op 2.0
}
set edge [expr {max([dict get $tiers core half], 2.2) + 0.7}]
set columns(vdd) [list [expr {-$edge - 0.8}] [expr {$edge + 0.8}]]
set columns(vss) [list [expr {-$edge - 1.6}] [expr {$edge + 1.6}]]
set edge [expr {$edge + 2.0}]

route_tier core $edge
route_tier latch $edge
draw_columns

# ports, in the schematic's order
foreach net {inp inn} {
    set xs [lsort -real [lmap pin $pins(core/ng,$net) {lindex $pin 0}]]
    label_on $net m2 [lindex $xs 0] $track_y(core/ng,$net)
}
label_on clk m3 [lindex $columns(clk) 0] $track_y(core/pg,clk)
label_on q m3 $columns(q) $track_y(latch/pg,q)
label_on vdd m1 0.0 [dict get $tiers latch vdd_y]
label_on vss m1 0.0 [dict get $tiers core vss_y]

select top cell
gds write latch
quit -noprompt
