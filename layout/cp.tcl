drc off

set top cp
set celldir cp_cells
file mkdir $celldir

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# box in internal units of 5 nm, set without the report that "box" prints
proc setbox {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200.0)}] [expr {round($y1 * 200.0)}] \
        [expr {round($x2 * 200.0)}] [expr {round($y2 * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# rectangles of a saved cell, in um, by layer
proc mag_rects {path} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set f [open $path]
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $f
    return $rects
}

proc turn {r} {
    lassign $r x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

proc grow {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc pad {x y} {
    return [list [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]]
}

# kit cell for one device, saved so that its geometry can be read back
set cellcache [dict create]
proc kitcell {kind w l gate} {
    global cellcache celldir
    set key "$kind $w $l $gate"
    if {[dict exists $cellcache $key]} { return [dict get $cellcache $key] }
    if {$kind eq "r"} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w 0.35 l $l guard 0]
    } elseif {$kind eq "cap"} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    } else {
        set type [dict get {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt} $kind]
        set topc [expr {$gate eq "d" ? 0 : 1}]
        set c [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
            w $w l $l nf 1 guard 0 topc $topc botc [expr {1 - $topc}]]
    }
    load $c
    set here [pwd]
    cd $celldir
    save $c
    cd $here
    set rects [mag_rects $celldir/$c.mag]
    dict set cellcache $key [list $c $rects]
    return [list $c $rects]
}

# device geometry in its own frame: terminals {net dir x y}, extra metal1, taps, extent
proc device {spec} {
    lassign $spec name kind w l orient nets dirs
    lassign $nets nl nr ng
    lassign $dirs dl dr dg
    lassign [kitcell $kind $w $l $dg] cell rects
    set terms {}
    set metal {}
    set taps {}
    set shapes {}
    dict for {layer rs} $rects {
        if {$layer in {nwell checkpaint properties}} continue
        foreach r $rs { lappend shapes $r }
    }

    if {$kind eq "r"} {
        set contacts [lsort -real -index 1 [dict get $rects xpolycontact]]
        lassign $contacts bottom upper
        set shapes [lmap r $shapes {turn $r}]
        # the bar lies along x after the turn: bottom contact at the left end
        set left [turn $bottom]
        set right [turn $upper]
        set ends {}
        foreach r [list $left $right] side {l r} net [list $nl $nr] dir [list $dl $dr] {
            set y [cy $r]
            if {$side eq "l"} {
                set outer [expr {[lindex $r 0] + 0.3}]
                set inner [expr {[lindex $r 0] + 1.1}]
            } else {
                set outer [expr {[lindex $r 2] - 0.3}]
                set inner [expr {[lindex $r 2] - 1.1}]
            }
            lappend ends [list $outer $inner $y]
            if {$dir in {d u di ui}} {
                set x [expr {[string index $dir 1] eq "i" ? $inner : $outer}]
                lappend terms [list $net [string index $dir 0] $x $y]
                lappend metal [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
                lappend shapes [pad $x $y]
            }
        }
        set base [lindex [bbox $shapes] 1]
        return [dict create cell $cell orient 90 terms $terms metal $metal taps {} \
            ext [bbox $shapes] base $base ends $ends]
    }

    set diffc [expr {[string index $kind 0] eq "n" ? "ndiffc" : "pdiffc"}]
    set contacts [lsort -real -index 0 [dict get $rects $diffc]]
    set left [lindex $contacts 0]
    set right [lindex $contacts end]
    set gatec [lindex [dict get $rects polycont] 0]

    if {$orient eq "R"} {
        # turned legs: source on top, drain below, gate strip on the right
        set shapes [lmap r $shapes {turn $r}]
        set sm [turn [grow $left 0.03 0.06]]
        set dm [turn [grow $right 0.03 0.06]]
        set gm [turn [grow $gatec 0.06 0.03]]
        set points [list \
            [list $nl $dl [cx $sm] [cy $sm]] \
            [list $nr $dr [cx $dm] [cy $dm]] \
            [list $ng $dg [expr {[lindex $gm 0] + 0.16}] [expr {[lindex $gm 3] - 0.56}]]]
        foreach p $points {
            lassign $p net dir x y
            lappend terms $p
            lappend metal [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
            lappend shapes [pad $x $y]
        }
        set base [lindex $dm 1]
        return [dict create cell $cell orient 90 terms $terms metal $metal taps {} \
            ext [bbox $shapes] base $base]
    }

    set half [expr {([cx $right] - [cx $left]) / 2.0}]
    set off [expr {max(0.0, 0.55 - $half)}]
    foreach c [list $left $right] sign {-1 1} net [list $nl $nr] dir [list $dl $dr] {
        set strip [grow $c 0.03 0.06]
        set x0 [cx $c]
        if {$dir in {u d}} {
            set x [expr {$x0 + $sign * $off}]
            if {$dir eq "u"} {
                set y [expr {[lindex $strip 3] - 0.16}]
            } else {
                set y [expr {[lindex $strip 1] + 0.16}]
            }
            lappend terms [list $net $dir $x $y]
            lappend metal [list [expr {min($x - 0.16, $x0)}] [expr {$y - 0.16}] \
                [expr {max($x + 0.16, $x0)}] [expr {$y + 0.16}]]
            lappend shapes [pad $x $y]
        } elseif {$dir eq "t"} {
            set ylo [lindex $strip 1]
            if {$dg eq "d"} {
                # step aside from the gate contact below
                set xj [expr {$x0 + $sign * 0.545}]
                lappend metal [list [expr {min($x0, $xj - 0.075)}] $ylo \
                    [expr {max($x0, $xj + 0.075)}] [expr {$ylo + 0.3}]]
                lappend taps [list [expr {$xj - 0.075}] [expr {$xj + 0.075}] [expr {$ylo + 0.3}]]
                lappend shapes [list [expr {$xj - 0.1}] $ylo [expr {$xj + 0.1}] $ylo]
            } else {
                lappend taps [list [lindex $strip 0] [lindex $strip 2] $ylo]
            }
        }
    }
    set gm [grow $gatec 0.06 0.03]
    set x [cx $gm]
    if {$dg eq "u"} {
        set y [expr {[lindex $gm 1] + 0.16}]
    } else {
        set y [expr {[lindex $gm 3] - 0.16}]
    }
    lappend terms [list $ng $dg $x $y]
    lappend metal [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
    lappend shapes [pad $x $y]
    set base [expr {[lindex $left 1] - 0.06}]
    return [dict create cell $cell orient 0 terms $terms metal $metal taps $taps \
        ext [bbox $shapes] base $base]
}

# Every terminal drops a metal2 stub up (u) or down (d) into the channel beside its row,
# where each net has a metal3 track, and t ties a source to the row's tap strip on metal1.
# Nets that reach more than one channel join on metal2 spines at the left edge.
# rows, bottom to top: kind, devices {name kind w l orient {left right gate} {dirs}}, pitch
set dn {vss vss vss}
set dp {vdd vdd vdd}

set rows {}

# nmos sources and the reference units they mirror, in two fingers each
# every unit is centred on the down pair, so a gradient along the row leaves the ratios alone
lappend rows [list n [list \
    [list dmy n 2 2 N $dn {t t u}] \
    [list nd1a n 2 2 N {vss nc vbn} {t u u}] \
    [list nrsa n 2 2 N {vss nr vbn} {t u u}] \
    [list nd2a n 2 2 N {vss nc vbn} {t u u}] \
    [list npsa n 2 2 N {vss np vbn} {t u u}] \
    [list npsb n 2 2 N {vss np vbn} {t u u}] \
    [list nd2b n 2 2 N {vss nc vbn} {t u u}] \
    [list nrsb n 2 2 N {vss nr vbn} {t u u}] \
    [list nd1b n 2 2 N {vss nc vbn} {t u u}] \
    [list dmy n 2 2 N $dn {t t u}]]]

# nmos cascodes
lappend rows [list n [list \
    [list dmy n 2 1 N $dn {t t u}] \
    [list ndc1 n 2 1 N {nc nx vbnc} {d u u}] \
    [list nrc n 2 1 N {nr vbn vbnc} {d u u}] \
    [list npc n 2 1 N {np vbpc vbnc} {d u u}] \
    [list ndc2 n 2 1 N {nc nx vbnc} {d u u}] \
    [list dmy n 2 1 N $dn {t t u}]]]

# nmos logic, clamps and switches
set inverters {ipd pd pdb it3 trim3 tb3 it2 trim2 tb2 it1 trim1 tb1 it0 trim0 tb0 irs rst rstb}
set devs {}
foreach {name a y} $inverters {
    lappend devs [list ${name}n n 0.42 0.15 N [list vss $y $a] {t u u}]
}
lappend devs [list npd1 n 0.42 0.15 N {vss vbn pd} {t d u}]
lappend devs [list npd2 n 0.42 0.15 N {vss vbnc pd} {t d u}]
lappend devs [list rsn nl 1 0.15 N {vref vcp rst} {u u d}]
lappend devs [list sdd n 0.5 0.15 N {vref nx dnb} {u d d}]
lappend devs [list sd n 0.5 0.15 N {nx vcp dn} {d u d}]
foreach bit {3 2 1 0} {
    lappend devs [list toff$bit n 0.42 0.15 N [list vss d$bit tb$bit] {t u u}]
}
lappend rows [list n $devs 2.0]

# pmos logic, clamps, trim and steering switches
# the steering and reset gates leave upwards, away from vcp
set devs {}
foreach {name a y} $inverters {
    lappend devs [list ${name}p p 0.84 0.15 N [list vdd $y $a] {t d d}]
}
lappend devs [list ppd1 p 0.42 0.15 N {vdd vbp pdb} {t d d}]
lappend devs [list ppd2 p 0.42 0.15 N {vdd vbpc pdb} {t d d}]
lappend devs [list psw p 2 0.15 N {vdd rtop pd} {t d d}]
foreach bit {3 2 1 0} {
    lappend devs [list ton$bit p 0.42 0.15 N [list pc d$bit tb$bit] {u d d}]
}
lappend devs [list rsp pl 1 0.35 N {vref vcp rstb} {d d u}]
lappend devs [list sud p 1 0.15 N {vref px up} {d u u}]
lappend devs [list su p 1 0.15 N {px vcp upb} {u d u}]
lappend rows [list p $devs 2.0]

# pmos cascodes
lappend rows [list p [list \
    [list dmy p 8 1 N $dp {t t u}] \
    [list puc1 p 8 1 N {pc px vbpc} {u d u}] \
    [list ppc p 8 1 N {pr vbp vbpc} {u d u}] \
    [list puc2 p 8 1 N {pc px vbpc} {u d u}] \
    [list dmy p 8 1 N $dp {t t u}]]]

# pmos sources in two fingers each, common centroid
lappend rows [list p [list \
    [list dmy p 8 2 N $dp {t t u}] \
    [list pu1a p 8 2 N {vdd pc vbp} {t d u}] \
    [list ppsa p 8 2 N {vdd pr vbp} {t d u}] \
    [list pu2a p 6.9 2 N {vdd pc vbp} {t d u}] \
    [list pu2b p 6.9 2 N {vdd pc vbp} {t d u}] \
    [list ppsb p 8 2 N {vdd pr vbp} {t d u}] \
    [list pu1b p 8 2 N {vdd pc vbp} {t d u}] \
    [list dmy p 8 2 N $dp {t t u}]]]

# trim legs, bits interleaved about the centre
set devs [list [list dmy p 1 12 R $dp {u d u}]]
foreach bit {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3} {
    lappend devs [list leg$bit p 1 12 R [list vdd d$bit vbp] {u d u}]
}
lappend devs [list dmy p 1 12 R $dp {u d u}]
lappend rows [list p $devs]

# reference resistors, the long one in four series bars
lappend rows [list r [list \
    [list rp r 0.35 30 N {vbpc vbp} {d d}] \
    [list ra1 r 0.35 43 N {rtop ra1 -} {di n}] \
    [list ra2 r 0.35 43 N {ra2 ra1 -} {n n}] \
    [list ra3 r 0.35 43 N {ra2 ra3 -} {n n}] \
    [list ra4 r 0.35 43 N {vbnc ra3 -} {n n}] \
    [list rb r 0.35 40 N {vbnc vbn -} {u u}]]]
set jumpers {{1 r 2 r} {2 l 3 l} {3 r 4 r} {4 l 5 l}}

# device geometry and the height of each row
set rowdata {}
foreach row $rows {
    lassign $row kind devs pitch
    set geo {}
    set x 0.0
    set lo 1e9
    set hi -1e9
    set k 0
    foreach spec $devs {
        set d [device $spec]
        lassign [dict get $d ext] ex1 ey1 ex2 ey2
        set base [dict get $d base]
        if {$kind eq "r"} {
            # bars stacked upwards at a fixed pitch
            set dx [expr {-$ex1}]
            set dy [expr {$k * 1.6 - $base}]
        } elseif {$pitch ne ""} {
            # logic rows share columns, so their stubs line up
            set dx [expr {($k + 0.5) * $pitch}]
            set dy [expr {-$base}]
        } else {
            set dx [expr {$x - $ex1}]
            set dy [expr {-$base}]
            set x [expr {$x + $ex2 - $ex1 + 0.6}]
        }
        dict set d dx $dx
        dict set d dy $dy
        set lo [expr {min($lo, $ey1 + $dy)}]
        set hi [expr {max($hi, $ey2 + $dy)}]
        lappend geo $d
        incr k
    }
    set width 0.0
    foreach d $geo {
        set width [expr {max($width, [lindex [dict get $d ext] 2] + [dict get $d dx])}]
    }
    lappend rowdata [dict create kind $kind geo $geo lo $lo hi $hi width $width]
}
set nrows [llength $rowdata]

# stubs into the channels: channel k lies below row k
for {set c 0} {$c <= $nrows} {incr c} {
    set up($c) {}
    set down($c) {}
}
for {set r 0} {$r < $nrows} {incr r} {
    foreach d [dict get [lindex $rowdata $r] geo] {
        foreach t [dict get $d terms] {
            lassign $t net dir x y
            set t [list $net [expr {$x + [dict get $d dx]}] [expr {$y + [dict get $d dy]}] $r]
            if {$dir eq "u"} {
                lappend up([expr {$r + 1}]) $t
            } else {
                lappend down($r) $t
            }
        }
    }
}

# track order: nets from below, nets reached from both sides, nets from above
set shared_pref {1 {nr nc np} 2 {nx vbn vbnc} 3 {vcp vref pd pdb trim3 tb3 trim2 tb2 trim1 tb1 trim0 tb0 rst rstb} 4 {px} 5 {pc pr} 6 {vdd} 7 {vbp}}
set channels {}
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [lsort -unique [lmap t $up($c) {lindex $t 0}]]
    set upper [lsort -unique [lmap t $down($c) {lindex $t 0}]]
    set shared {}
    if {[dict exists $shared_pref $c]} {
        foreach n [dict get $shared_pref $c] {
            if {$n in $lower || $n in $upper} { lappend shared $n }
        }
    }
    set tracks {}
    foreach n $lower { if {$n ni $shared} { lappend tracks [list $n lo] } }
    foreach n $shared { lappend tracks [list $n both] }
    foreach n $upper { if {$n ni $shared} { lappend tracks [list $n hi] } }

    # a stub from below and one from above must not pass each other on one column
    set rank [dict create]
    set i 0
    foreach t $tracks { dict set rank "[lindex $t 0] [lindex $t 1]" $i; incr i }
    foreach a $up($c) {
        set na [lindex $a 0]
        set ra [dict get $rank "$na [expr {$na in $shared ? "both" : "lo"}]"]
        foreach b $down($c) {
            set nb [lindex $b 0]
            if {$na eq $nb || abs([lindex $a 1] - [lindex $b 1]) >= 0.52} continue
            set rb [dict get $rank "$nb [expr {$nb in $shared ? "both" : "hi"}]"]
            if {$rb < $ra} { error "channel $c: stubs of $na and $nb cross" }
        }
    }
    lappend channels $tracks
}

# nets that leave their channel get a spine on the left
set netchannels [dict create]
for {set c 0} {$c <= $nrows} {incr c} {
    foreach t [lindex $channels $c] {
        dict lappend netchannels [lindex $t 0] $c
    }
}
set spinenets {vdd vss}
dict for {net cs} $netchannels {
    if {[llength [lsort -unique $cs]] > 1 && $net ni $spinenets} { lappend spinenets $net }
}
foreach port {up upb dn dnb trim3 trim2 trim1 trim0 rst pd vref vcp} {
    if {![dict exists $netchannels $port]} { error "port $port has no track" }
}
set spinex [dict create]
set i 0
foreach net $spinenets {
    dict set spinex $net [expr {-1.5 - $i * 0.6}]
    incr i
}

# vertical positions
set y 0.0
set ytrack [dict create]
set rowy {}
for {set c 0} {$c <= $nrows} {incr c} {
    set tracks [lindex $channels $c]
    set n [llength $tracks]
    set y0 $y
    set i 0
    foreach t $tracks {
        dict set ytrack "$c [lindex $t 0] [lindex $t 1]" [expr {$y0 + 0.6 + $i * 0.7}]
        incr i
    }
    set y [expr {$y0 + max(2.0, 1.0 + $n * 0.7)}]
    if {$c == $nrows} break
    set rd [lindex $rowdata $c]
    if {[dict get $rd kind] eq "r"} {
        set base [expr {$y - [dict get $rd lo]}]
        set y [expr {$base + [dict get $rd hi] + 0.4}]
        lappend rowy [list $base {}]
    } else {
        set tapy [expr {$y + 0.5}]
        set base [expr {$tapy + 0.6 - [dict get $rd lo]}]
        set y [expr {$base + [dict get $rd hi] + 0.5}]
        lappend rowy [list $base $tapy]
    }
}

proc trackkey {c net side} {
    global ytrack
    foreach s [list $side both] {
        if {[dict exists $ytrack "$c $net $s"]} { return "$c $net $s" }
    }
    error "no track for $net in channel $c"
}

set caprects [kitcell cap 13 13 -]

# draw
cellname create $top
load $top
box 0 0 0 0

set tapspine {}
for {set r 0} {$r < $nrows} {incr r} {
    set rd [lindex $rowdata $r]
    lassign [lindex $rowy $r] base tapy
    set kind [dict get $rd kind]
    set x2 [dict get $rd width]
    foreach d [dict get $rd geo] {
        set dx [dict get $d dx]
        set dy [expr {[dict get $d dy] + $base}]
        setbox $dx $dy $dx $dy
        getcell [dict get $d cell] [dict get $d orient] child 0 0 parent [g $dx]um [g $dy]um
        foreach m [dict get $d metal] {
            lassign $m a b c e
            rect m1 [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$e + $dy}]
        }
        foreach t [dict get $d terms] {
            via1 [expr {[lindex $t 2] + $dx}] [expr {[lindex $t 3] + $dy}]
        }
        foreach t [dict get $d taps] {
            lassign $t a c e
            rect m1 [expr {$a + $dx}] [expr {$tapy - 0.1}] [expr {$c + $dx}] [expr {$e + $dy}]
        }
    }
    if {$kind eq "r"} {
        set geo [dict get $rd geo]
        foreach j $jumpers {
            lassign $j a sa b sb
            set da [lindex $geo $a]
            set db [lindex $geo $b]
            set ea [lindex [dict get $da ends] [expr {$sa eq "l" ? 0 : 1}]]
            set eb [lindex [dict get $db ends] [expr {$sb eq "l" ? 0 : 1}]]
            set xa [expr {[lindex $ea 0] + [dict get $da dx]}]
            set ya [expr {[lindex $ea 2] + [dict get $da dy] + $base}]
            set yb [expr {[lindex $eb 2] + [dict get $db dy] + $base}]
            rect m1 [expr {$xa - 0.16}] [expr {$ya - 0.125}] [expr {$xa + 0.16}] [expr {$yb + 0.125}]
        }
        continue
    }

    # well, tap strip and its line to the supply spine
    set net [expr {$kind eq "p" ? "vdd" : "vss"}]
    set tx1 -0.3
    set tx2 [expr {$x2 + 0.3}]
    if {$kind eq "p"} {
        rect nwell [expr {$tx1 - 0.4}] [expr {$tapy - 0.5}] [expr {$tx2 + 0.4}] \
            [expr {$base + [dict get $rd hi] + 0.3}]
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $tx1 [expr {$tapy - 0.25}] $tx2 [expr {$tapy + 0.25}]
    rect li [expr {$tx1 + 0.12}] [expr {$tapy - 0.125}] [expr {$tx2 - 0.12}] [expr {$tapy + 0.125}]
    rect $cont [expr {$tx1 + 0.2}] [expr {$tapy - 0.085}] [expr {$tx2 - 0.2}] [expr {$tapy + 0.085}]
    rect mcon [expr {$tx1 + 0.3}] [expr {$tapy - 0.085}] [expr {$tx2 - 0.3}] [expr {$tapy + 0.085}]
    set sx [dict get $spinex $net]
    rect m1 [expr {$sx - 0.16}] [expr {$tapy - 0.15}] [expr {$tx2 - 0.25}] [expr {$tapy + 0.15}]
    via1 $sx $tapy
    lappend tapspine [list $net $tapy]
}

# stubs and tracks
set trackx [dict create]
for {set c 0} {$c <= $nrows} {incr c} {
    foreach {list side} [list $up($c) lo $down($c) hi] {
        foreach t $list {
            lassign $t net x y r
            set y [expr {$y + [lindex [lindex $rowy $r] 0]}]
            set key [trackkey $c $net $side]
            set ty [dict get $ytrack $key]
            rect m2 [expr {$x - 0.19}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.19}] [expr {max($y, $ty) + 0.2}]
            # stubs closer than a via pitch share one via
            set near ""
            if {[dict exists $trackx $key]} {
                foreach xo [dict get $trackx $key] {
                    if {abs($xo - $x) < 0.55} { set near $xo }
                }
            }
            if {$near eq ""} {
                via2 $x $ty
            } else {
                rect m2 [expr {min($x, $near) - 0.19}] [expr {$ty - 0.2}] [expr {max($x, $near) + 0.19}] [expr {$ty + 0.2}]
            }
            dict lappend trackx $key $x
        }
    }
    # a net on both sides must share one track, or have a spine
    foreach t [lindex $channels $c] {
        lassign $t net side
        if {$side eq "lo" && ![dict exists $spinex $net] && [dict exists $ytrack "$c $net hi"]} {
            error "channel $c: $net has two tracks and no spine"
        }
    }
}

# cap beside the switches, top plate on vcp
set vcpkey [trackkey 3 vcp lo]
set vcpy [dict get $ytrack $vcpkey]
set m3 [bbox [dict get [lindex $caprects 1] metal3]]
set caplo [expr {$vcpy + [lindex $m3 1] - 2.0}]
set caphi [expr {$vcpy + [lindex $m3 3] + 2.0}]
set rowsright 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set rd [lindex $rowdata $r]
    set base [lindex [lindex $rowy $r] 0]
    if {$base + [dict get $rd lo] - 1.0 < $caphi && $base + [dict get $rd hi] + 1.0 > $caplo} {
        set rowsright [expr {max($rowsright, [dict get $rd width])}]
    }
}
dict for {key xs} $trackx {
    set ty [dict get $ytrack $key]
    if {$ty > $caplo && $ty < $caphi} {
        set rowsright [expr {max($rowsright, [tcl::mathfunc::max {*}$xs])}]
    }
}
set capdx [expr {$rowsright + 3.0 - [lindex $m3 0]}]
set capdy $vcpy
setbox $capdx $capdy $capdx $capdy
getcell [lindex $caprects 0] 0 child 0 0 parent [g $capdx]um [g $capdy]um
set capleft [expr {[lindex $m3 0] + $capdx}]
set xv [expr {$capleft - 1.6}]
via3 $xv $vcpy
set m4 [dict get [lindex $caprects 1] metal4]
rect m4 [expr {$xv - 0.25}] [expr {$vcpy - 0.5}] [expr {$capleft + 1.0}] [expr {$vcpy + 0.5}]
dict lappend trackx $vcpkey $xv

# bottom plate reaches vss through its metal4 strip and a track below the rows
set strip [lindex [lsort -real -index 0 $m4] end]
set sx [expr {[cx $strip] + $capdx}]
set sy [expr {[lindex $strip 1] + $capdy}]
set vssy 0.6
via3 $sx $vssy
rect m4 [expr {$sx - 0.25}] [expr {$vssy - 0.25}] [expr {$sx + 0.25}] [expr {$sy + 0.3}]
dict lappend trackx "0 vss bottom" [expr {$sx + 0.25}]
dict set ytrack "0 vss bottom" $vssy

dict for {key xs} $trackx {
    lassign $key c net side
    set ty [dict get $ytrack $key]
    if {[dict exists $spinex $net]} { lappend xs [dict get $spinex $net] }
    if {[llength [lsort -unique $xs]] < 2} { lappend xs [expr {[lindex $xs 0] - 0.6}] }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], 1e9)}]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect m3 [expr {$x1 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
}

# spines
set spiney [dict create]
dict for {key xs} $trackx {
    lassign $key c net side
    if {[dict exists $spinex $net]} {
        set ty [dict get $ytrack $key]
        via2 [dict get $spinex $net] $ty
        dict lappend spiney $net $ty
    }
}
foreach t $tapspine {
    dict lappend spiney [lindex $t 0] [lindex $t 1]
}
dict for {net ys} $spiney {
    set sx [dict get $spinex $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$sx - 0.2}] [expr {$y1 - 0.2}] [expr {$sx + 0.2}] [expr {$y2 + 0.2}]
}

# ports, in the schematic's order
set index 1
foreach port {up upb dn dnb trim3 trim2 trim1 trim0 rst pd vref vcp vdd vss} {
    if {[dict exists $spinex $port]} {
        set sx [dict get $spinex $port]
        set y2 [tcl::mathfunc::max {*}[dict get $spiney $port]]
        setbox [expr {$sx - 0.2}] [expr {$y2 - 0.2}] [expr {$sx + 0.2}] [expr {$y2 + 0.2}]
        label $port c m2
    } else {
        set keys {}
        foreach k [dict keys $trackx] {
            if {[lindex $k 1] eq $port} { lappend keys $k }
        }
        set key [lindex [lsort $keys] 0]
        set ty [dict get $ytrack $key]
        set x2 [tcl::mathfunc::max {*}[dict get $trackx $key]]
        setbox [expr {$x2 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
        label $port c m3
    }
    port make $index
    incr index
}

save $top
gds write $top.gds
quit -noprompt
