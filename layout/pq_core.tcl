# pq_core layout: three coarse comparators in a row above the residue DAC

# A failed run must leave no GDS behind, since Magic exits with 0 on a script error.
file delete -force build/layout/pq_core.gds

# Magic saves a cell under the name it is saved as, so cells are saved by plain name in
# the folder of the .mag files.
file mkdir build/layout/mag
cd build/layout/mag
drc off
snap internal
cellname create pq_core
load pq_core

# grid and wiring sizes, um
set track_pitch 0.52
set trunk_pitch 1.0
set stub 0.26
set pad 0.29
set item_gap 0.6

proc fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# a square contact of the given size centred on a point
proc via {layer x y {size 0.29}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- generated cells

# Rectangles of a saved cell by layer, in um, and its bounding box without the checkpaint.
proc read_mag {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set unit 0.01
    set layer ""
    set shapes [dict create]
    set box {1e9 1e9 -1e9 -1e9}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            set r [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            dict lappend shapes $layer $r
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, [lindex $r 0])}] [expr {min($by1, [lindex $r 1])}] \
                [expr {max($bx2, [lindex $r 2])}] [expr {max($by2, [lindex $r 3])}]]
        }
    }
    return [dict create shapes $shapes box $box]
}

proc by_x {a b} {
    return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}]
}

# Generates a cell once for each parameter set and keeps its geometry.
proc make_cell {generator params} {
    global made
    set key "$generator $params"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sg13g2::$generator {*}$params]
        load $name
        save $name
        load pq_core
        set made($key) [dict merge [read_mag $name.mag] [dict create name $name]]
    }
    return $made($key)
}

proc shapes_of {cell layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $cell shapes $layer]} {
            lappend found {*}[dict get $cell shapes $layer]
        }
    }
    return [lsort -command by_x $found]
}

# ---- blocks, rows and channels
#
# Devices stand in rows. Each row sends its source and drain strips down and its gates up on
# Metal1 stubs into the channel between rows, where every net has its own Metal2 track. A pin
# is {net x y direction}. Down pins land in the upper part of the channel below their row and
# up pins in the lower part of the channel above, so stubs from the two rows never meet. The
# tracks of one net meet on a Metal3 trunk near its pins, and the ports leave the block on
# their trunks. Every block is ringed by substrate ties.

proc block_begin {name x y ports ties_at} {
    global block
    set block [dict create name $name x $x y $y ports $ports ties_at $ties_at \
        up {} tracks {} wells {} caps {} right 0 cap_right 0 marks {} top 0]
    dict set block cursor [expr {$y + 2.0}]
}

proc net_of {net} {
    global block
    if {[dict exists $block ports $net]} {
        return [dict get $block ports $net]
    }
    return "[dict get $block name]_$net"
}

proc add_track {net y x} {
    global block
    set key "$net $y"
    if {[dict exists $block tracks $key]} {
        lassign [dict get $block tracks $key] lo hi
        dict set block tracks $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set block tracks $key [list $x $x]
    }
}

proc stub {x y_from y_to} {
    global stub pad
    set half [expr {$stub / 2.0}]
    set reach [expr {$pad / 2.0}]
    if {$y_to < $y_from} {
        rect metal1 [expr {$x - $half}] [expr {$y_to - $reach}] [expr {$x + $half}] $y_from
    } else {
        rect metal1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$y_to + $reach}]
    }
    via via1 $x $y_to
}

# Places one row of items (see item_cell) and the channel below it. Up pins wait for the
# channel above.
proc row {items {well ""}} {
    global block item_gap track_pitch
    set x [expr {[dict get $block x] + 2.0}]
    set placed {}
    set down_nets {}
    foreach item $items {
        set entry [item_cell $item]
        lappend placed $entry
        foreach pin [dict get $entry pins] {
            if {[lindex $pin 3] eq "down" && [lsearch -exact $down_nets [lindex $pin 0]] < 0} {
                lappend down_nets [lindex $pin 0]
            }
        }
    }

    # channel below: gates of the row beneath first, then strips of this row
    set up_pins [dict get $block up]
    set up_nets {}
    foreach pin $up_pins {
        if {[lsearch -exact $up_nets [lindex $pin 0]] < 0} {lappend up_nets [lindex $pin 0]}
    }
    set y [expr {[dict get $block cursor] + 0.6}]
    foreach net $up_nets {
        set up_track($net) $y
        set y [expr {$y + $track_pitch}]
    }
    foreach net $down_nets {
        set down_track($net) $y
        set y [expr {$y + $track_pitch}]
    }
    set base [expr {$y - $track_pitch + 0.6}]
    if {$down_nets eq {} && $up_nets eq {}} {set base [dict get $block cursor]}
    foreach pin $up_pins {
        lassign $pin net px py
        stub $px $py $up_track($net)
        add_track $net $up_track($net) $px
    }

    # items, bottoms on the base line
    set top $base
    set up {}
    foreach entry $placed {
        set cell [dict get $entry cell]
        lassign [dict get $cell box] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$base - $y1}]
        if {[dict exists $entry paint]} {
            foreach shape [dict get $entry paint] {
                lassign $shape layer r1 r2 r3 r4
                rect $layer [expr {$r1 + $ox}] [expr {$r2 + $oy}] [expr {$r3 + $ox}] [expr {$r4 + $oy}]
            }
        } else {
            box values [fmt $ox]um [fmt $oy]um [fmt $ox]um [fmt $oy]um
            getcell [dict get $cell name] child 0 0 parent [fmt $ox]um [fmt $oy]um
        }
        foreach wire [dict get $entry wires] {
            lassign $wire layer r1 r2 r3 r4
            rect $layer [expr {$r1 + $ox}] [expr {$r2 + $oy}] [expr {$r3 + $ox}] [expr {$r4 + $oy}]
        }
        foreach mark [dict get $entry marks] {
            lassign $mark layer r1 r2 r3 r4
            dict lappend block marks [list $layer [expr {$r1 + $ox}] [expr {$r2 + $oy}] \
                [expr {$r3 + $ox}] [expr {$r4 + $oy}]]
        }
        foreach pin [dict get $entry pins] {
            lassign $pin net px py direction
            set px [expr {$px + $ox}]
            set py [expr {$py + $oy}]
            if {$direction eq "down"} {
                stub $px $py $down_track($net)
                add_track $net $down_track($net) $px
            } else {
                lappend up [list $net $px $py]
            }
        }
        set top [expr {max($top, $y2 + $oy)}]
        set x [expr {$x + $x2 - $x1 + [dict get $entry gap]}]
    }
    set right [expr {$x - $item_gap}]
    dict set block right [expr {max([dict get $block right], $right)}]
    if {$well ne ""} {
        dict lappend block wells [list [expr {[dict get $block x] + 1.7}] [expr {$base - 0.3}] \
            [expr {$right + 0.3}] [expr {$top + 0.3}]]
    }
    dict set block up $up
    dict set block cursor $top
}

# Cell and pins of one row item.
#   mos NAME TYPE {generator params} GATE {strip nets}   (GATE may list one net per finger)
#   res NAME {w l nx} {A B}                              (nx segments in series)
#   tap NET                                              (VDD a well tie, VSS a substrate tie)
proc item_cell {item} {
    global item_gap
    set kind [lindex $item 0]
    set pins {}
    set wires {}
    set marks {}
    set gap $item_gap
    switch $kind {
        mos {
            lassign $item - name type params gates strips
            set nf [expr {[llength $strips] - 1}]
            # The generator's gate head sits 0.14 um above the strips, under M1.b on long and
            # narrow devices, so it is lifted.
            set fixed [list nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 gate_to_polycont 0.3]
            lappend fixed conn_gates [expr {[llength $gates] == 1 ? 1 : 0}]
            set cell [make_cell sg13_lv_$type [concat $params $fixed]]
            set contacts [shapes_of $cell {ndiffc pdiffc}]
            if {[llength $contacts] != [llength $strips]} {
                error "$name: [llength $contacts] strips drawn for [llength $strips] nets"
            }
            foreach net $strips r $contacts {
                lassign $r x1 y1 x2 y2
                lappend pins [list [net_of $net] [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.05}] down]
            }
            set heads [shapes_of $cell polycont]
            if {[llength $gates] == 1} {
                set heads [list [lindex $heads [expr {[llength $heads] / 2}]]]
            }
            foreach net $gates r $heads {
                lassign $r x1 y1 x2 y2
                lappend pins [list [net_of $net] [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.05}] up]
            }
        }
        res {
            lassign $item - name params ends
            set cell [make_cell rhigh [concat $params {bar 0 guard 0 vias 0}]]
            set gap 1.0
            set heads [shapes_of $cell polycont]
            set segments {}
            for {set i 0} {$i < [llength $heads]} {incr i 2} {
                set pair [lsort -real -index 1 [lrange $heads $i [expr {$i + 1}]]]
                lappend segments $pair
            }
            set count [llength $segments]
            lassign [lindex $segments 0 0] x1 y1 x2 y2
            lappend pins [list [net_of [lindex $ends 0]] [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.05}] down]
            for {set i 0} {$i < $count - 1} {incr i} {
                set end [expr {$i % 2 == 0 ? 1 : 0}]
                lassign [lindex $segments $i $end] ax1 ay1 ax2 ay2
                lassign [lindex $segments [expr {$i + 1}] $end] bx1 by1 bx2 by2
                set yc [expr {($ay1 + $ay2) / 2.0}]
                lappend wires [list metal1 [expr {($ax1 + $ax2) / 2.0}] [expr {$yc - 0.1}] \
                    [expr {($bx1 + $bx2) / 2.0}] [expr {$yc + 0.1}]]
            }
            set last [expr {$count % 2 == 0 ? 0 : 1}]
            lassign [lindex $segments end $last] x1 y1 x2 y2
            if {$last == 0} {
                lappend pins [list [net_of [lindex $ends 1]] [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.05}] down]
            } else {
                lappend pins [list [net_of [lindex $ends 1]] [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.05}] up]
            }
            # Magic writes rhigh without nSD and EXTBlock, so their boxes are kept for the GDS.
            set poly [shapes_of $cell {poly polycont xpolyres}]
            set px1 1e9; set py1 1e9; set px2 -1e9; set py2 -1e9
            foreach r $poly {
                lassign $r x1 y1 x2 y2
                set px1 [expr {min($px1, $x1)}]; set py1 [expr {min($py1, $y1)}]
                set px2 [expr {max($px2, $x2)}]; set py2 [expr {max($py2, $y2)}]
            }
            lappend marks [list nsd [expr {$px1 - 0.18}] [expr {$py1 - 0.18}] [expr {$px2 + 0.18}] [expr {$py2 + 0.18}]]
            lappend marks [list extblock [expr {$px1 - 0.2}] [expr {$py1 - 0.18}] [expr {$px2 + 0.2}] [expr {$py2 + 0.18}]]
        }
        tap {
            set net [lindex $item 1]
            set cell [dict create name "" box {0 0 0.3 2.0} shapes {}]
            # well tie on VDD, substrate tie on VSS
            set diffusion [expr {$net eq "VSS" ? "psd psc" : "nsd nsc"}]
            set paint [list [list [lindex $diffusion 0] 0 0 0.3 2.0] [list [lindex $diffusion 1] 0.07 0.07 0.23 1.93] \
                {metal1 0.02 0.02 0.28 1.98}]
            lappend pins [list [net_of $net] 0.15 0.1 down]
            return [dict create cell $cell pins $pins wires {} marks {} gap $gap paint $paint]
        }
    }
    return [dict create cell $cell pins $pins wires $wires marks $marks gap $gap]
}

# A MIM capacitor with both plates taken down to Metal4, for the trunks of their nets.
proc cap {name size top bottom x y} {
    global block
    set cell [make_cell cap_cmim [list w $size l $size]]
    lassign [dict get $cell box] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    box values [fmt $ox]um [fmt $oy]um [fmt $ox]um [fmt $oy]um
    getcell [dict get $cell name] child 0 0 parent [fmt $ox]um [fmt $oy]um
    set right [expr {$x2 + $ox}]
    dict set block cap_right [expr {max([dict get $block cap_right], $right + 2.1)}]
    set centre_y [expr {($y1 + $y2) / 2.0 + $oy}]

    # bottom plate down to Metal4
    set bottom_y [expr {$centre_y - 1.2}]
    via via4 [expr {$x + 1.0}] $bottom_y
    dict lappend block caps [list [net_of $bottom] [expr {$x + 1.0}] $bottom_y]

    # top plate out on TopMetal1 to an island of Metal5
    set island [expr {$right + 1.2}]
    set top_y [expr {$centre_y + 0.8}]
    rect metal6 [expr {($x1 + $x2) / 2.0 + $ox}] [expr {$top_y - 0.82}] [expr {$island + 0.82}] [expr {$top_y + 0.82}]
    via via5 $island $top_y 0.62
    rect metal5 [expr {$island - 0.5}] [expr {$top_y - 1.6}] [expr {$island + 0.5}] [expr {$top_y + 0.5}]
    via via4 $island [expr {$top_y - 1.2}]
    dict lappend block caps [list [net_of $top] $island [expr {$top_y - 1.2}]]
}

# Closes a block: tracks, trunks, cap wires, wells and the tie ring. Trunks of the nets in
# exits leave the ring to the given height, or to just above or below the ring.
proc block_end {exits} {
    global block track_pitch trunk_pitch pad
    set ends [dict create]

    # last channel, for the gates of the top row
    set up_pins [dict get $block up]
    set y [expr {[dict get $block cursor] + 0.6}]
    foreach pin $up_pins {
        lassign $pin net px py
        if {![info exists top_track($net)]} {
            set top_track($net) $y
            set y [expr {$y + $track_pitch}]
        }
        stub $px $py $top_track($net)
        add_track $net $top_track($net) $px
    }
    set inner_top [expr {max($y - $track_pitch + 0.8, [dict get $block cursor] + 0.8)}]

    set x1 [dict get $block x]
    set y1 [dict get $block y]
    set y2 [expr {max($inner_top, [dict get $block top])}]

    # nets needing a trunk, with the span each must cover
    foreach item [dict get $block caps] {
        lassign $item net cx cy
        lappend spots($net) [list $cx $cy] [list $cx $cy]
    }
    dict for {key span} [dict get $block tracks] {
        lassign $key net ty
        foreach px $span {lappend spots($net) [list $px $ty]}
    }
    set nets [dict keys $exits]
    foreach net [lsort [array names spots]] {
        if {$net ni $nets && [llength $spots($net)] > 2} {lappend nets $net}
    }

    # Each trunk stands near the middle of its net's pins, on the first free Metal3 column.
    set columns {}
    foreach net $nets {
        set xs {}
        set ys {}
        foreach spot $spots($net) {
            lappend xs [lindex $spot 0]
            lappend ys [lindex $spot 1]
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {[dict exists $exits $net]} {
            set to [dict get $exits $net]
            if {[lindex $to 0] eq "above"} {set to [expr {$y2 + [lindex $to 1]}]}
            if {[lindex $to 0] eq "below"} {set to [expr {$y1 - [lindex $to 1]}]}
            set lo [expr {min($lo, $to)}]
            set hi [expr {max($hi, $to)}]
            dict set ends $net [list 0 $to]
        }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set start [expr {$x1 + 1.0 + round(($middle - $x1 - 1.0) / $trunk_pitch) * $trunk_pitch}]
        for {set k 0} 1 {incr k} {
            set x [expr {$start + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]
            if {$x < $x1 + 1.0} continue
            set free 1
            foreach column $columns {
                lassign $column cx clo chi
                if {abs($cx - $x) < $trunk_pitch - 0.01 && $lo < $chi + 0.6 && $hi > $clo - 0.6} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend columns [list $x $lo $hi]
        set trunk_x($net) $x
        set low($net) $lo
        set high($net) $hi
        if {[dict exists $ends $net]} {dict set ends $net [list $x [lindex [dict get $ends $net] 1]]}
    }
    set right [dict get $block right]
    foreach net $nets {set right [expr {max($right, $trunk_x($net))}]}

    # tracks
    dict for {key span} [dict get $block tracks] {
        lassign $key net ty
        lassign $span lo hi
        if {[info exists trunk_x($net)]} {
            set lo [expr {min($lo, $trunk_x($net))}]
            set hi [expr {max($hi, $trunk_x($net))}]
            via via2 $trunk_x($net) $ty
        }
        if {$hi - $lo < 0.2} {set hi [expr {$lo + 0.2}]}
        rect metal2 [expr {$lo - 0.2}] [expr {$ty - 0.145}] [expr {$hi + 0.2}] [expr {$ty + 0.145}]
    }

    # cap plates to their trunks on Metal4
    foreach item [dict get $block caps] {
        lassign $item net cx cy
        set tx $trunk_x($net)
        rect metal4 [expr {min($cx, $tx) - 0.145}] [expr {$cy - 0.145}] [expr {max($cx, $tx) + 0.145}] [expr {$cy + 0.145}]
        via via3 $tx $cy
    }

    # ring
    set x2 [expr {max($right, [dict get $block cap_right]) + 1.5}]
    set ring [list [list $x1 $y1 $x2 [expr {$y1 + 0.4}]] [list $x1 [expr {$y2 - 0.4}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.4}] $y2] [list [expr {$x2 - 0.4}] $y1 $x2 $y2]]
    foreach side $ring {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect metal1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect psc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }

    # trunks
    foreach net $nets {
        rect metal3 [expr {$trunk_x($net) - 0.145}] [expr {$low($net) - 0.145}] \
            [expr {$trunk_x($net) + 0.145}] [expr {$high($net) + 0.145}]
    }
    set tie [dict get $block ties_at]
    set ring_y [expr {$tie eq "bottom" ? $y1 + 0.2 : $y2 - 0.2}]
    set vss $trunk_x([net_of VSS])
    via via2 $vss $ring_y
    rect metal2 [expr {$vss - 0.145}] [expr {$ring_y - 0.145}] [expr {$vss + 0.745}] [expr {$ring_y + 0.145}]
    via via1 [expr {$vss + 0.6}] $ring_y

    foreach well [dict get $block wells] {
        rect nwell {*}$well
    }
    foreach mark [dict get $block marks] {
        lappend ::marks $mark
    }
    dict set block box [list $x1 $y1 $x2 $y2]
    dict set block ends $ends
    return [list $x1 $y1 $x2 $y2]
}

set marks {}

# ---- comparator, pq_coarse_cmp (X and XS joined)

proc comparator {index x y strap_vss strap_vdd} {
    global block
    set ports [dict create X XC$index XS XC$index OUT OUTC$index IBIAS IBC$index VDD VDD VSS VSS]
    block_begin c$index $x $y $ports bottom

    # NMOS rows, then the PMOS row right above the output stage and inverters, then the resistors
    row {
        {mos MFT nmos {w 0.15 l 15} IBIAS {sf VSS}}
        {mos MCN nmos {w 0.15 l 3.7} IBIAS {vcl VSS}}
        {mos MB0 nmos {w 1 l 3.3} IBIAS {IBIAS VSS}}
    }
    row {
        {mos M2 nmos {w 2 l 0.5} XS {s2 dl s2}}
        {mos MT2 nmos {w 3 l 7.4} IBIAS {s2 VSS}}
        {mos MT1 nmos {w 3 l 7.4} IBIAS {VSS s1}}
        {mos M1 nmos {w 2 l 0.5} IBIAS {s1 gp s1}}
    }
    row {
        {mos I3N nmos {w 1 l 0.13} a2 {OUT VSS}}
        {mos I2N nmos {w 0.5 l 0.13} a1 {VSS a2}}
        {mos I1N nmos {w 0.4 l 0.5} z {a1 VSS}}
        {mos MF2 nmos {w 0.5 l 0.13} a2 {VDD sf}}
        {mos MF1 nmos {w 0.5 l 0.13} a1 {sf IBIAS}}
        {tap VSS}
        {mos MN12 nmos {w 1.5 l 0.2} gn {VSS z VSS z VSS}}
        {mos MN10 nmos {w 1.5 l 0.2} gn {VSS X VSS X VSS}}
        {mos MSN nmos {w 2 l 0.3} IBIAS {X gp}}
        {mos MSU nmos {w 2 l 0.3} X {gp VDD gp VDD gp}}
        {mos MNS nmos {w 1.5 l 0.2} e {VSS gn VSS}}
        {mos MNR nmos {w 1.5 l 0.2} e {VSS e VSS}}
    }
    row {
        {tap VDD}
        {mos I3P pmos {w 2 l 0.13} a2 {OUT VDD}}
        {mos I2P pmos {w 1 l 0.13} a1 {VDD a2}}
        {mos I1P pmos {w 0.35 l 0.5} z {a1 VDD}}
        {mos MP11 pmos {w 2 l 0.2} gp {VDD z VDD}}
        {mos MP9 pmos {w 2 l 0.2} gp {VDD X VDD}}
        {mos MCL pmos {w 2 l 0.25} vcl {gp gn gp}}
        {mos MCR pmos {w 0.3 l 0.25} vcl {vcl VDD}}
        {mos MPS pmos {w 2 l 0.2} d {VDD gp VDD}}
        {mos MPR pmos {w 2 l 0.2} d {VDD d VDD}}
        {mos M3 pmos {w 2 l 1} dl {gp VDD}}
        {mos M4 pmos {w 2 l 1} dl {VDD dl}}
        {tap VDD}
    } well
    set resistor_base [dict get $block cursor]
    row {
        {res XRZ {w 0.5 l 11 nx 1} {X xc}}
        {res XRB {w 0.5 l 33.3 nx 6} {gp gn}}
        {res XRR {w 0.5 l 33.3 nx 6} {d e}}
        {res XRD {w 0.5 l 15.6 nx 1} {s1 s2}}
    }

    # compensation and battery caps beside the resistors
    set zone [expr {[dict get $block right] + 1.5}]
    cap XCB 6 gp gn $zone [expr {$resistor_base + 4.0}]
    cap XCCP 12.7 xc gp $zone [expr {$resistor_base + 15.0}]

    set exits [dict create XC$index {above 2.0} OUTC$index {above 2.0} IBC$index {above 2.0} \
        VSS $strap_vss VDD $strap_vdd]
    return [block_end $exits]
}

# ---- residue DAC, pq_dac

# Trim reference rows. Letters name the device of each two-finger slot: D the IDREF diode,
# B the 84 percent base, H, E and F the 16, 8 and 4 percent segments, X a dummy pair, and
# G the centre slot that holds the 2 and 1 percent devices.
set slot_net {D IDREF B SUM H S16 E S8 F S4 X VDD}
set trim_rows {
    {D B H B D X D B H B D}
    {D B D B D D D B D B D}
    {B D E D B G B D E D B}
    {B D B D D B D D B D B}
    {D B H B D F D B H B D}
}

# Gates of a row of fingers whose end fingers are dummies, held off at VDD.
proc dummy_gates {gates {ends both}} {
    if {$ends in {both left}} {set gates [linsert $gates 0 VDD]}
    if {$ends in {both right}} {lappend gates VDD}
    return $gates
}

# Two gates a slot. A dummy pair is held off at VDD, since LVS drops only dummies that are
# shorted on every terminal.
proc slot_gates {slots} {
    set gates {}
    foreach slot $slots {
        set net [expr {$slot eq "X" ? "VDD" : "IDREF"}]
        lappend gates $net $net
    }
    return $gates
}

proc slot_strips {slots} {
    global slot_net
    set strips {}
    foreach slot $slots {
        lappend strips [dict get $slot_net $slot] VDD
    }
    return $strips
}

proc trim_row {slots} {
    set centre [expr {[llength $slots] / 2}]
    set left [lrange $slots 0 [expr {$centre - 1}]]
    set right [lrange $slots [expr {$centre + 1}] end]
    set middle [lindex $slots $centre]
    set items [list [list mos TRIML pmos {w 1 l 2} [dummy_gates [slot_gates $left] left] \
        [concat {VDD VDD} [slot_strips $left]]]]

    # well ties beside the centre slot keep every finger within 20 um of one (LU.a)
    lappend items {tap VDD}
    if {$middle eq "G"} {
        lappend items {mos MP2 pmos {w 1 l 2} IDREF {S2 VDD}} {mos MP1 pmos {w 0.5 l 2} IDREF {VDD S1}}
    } else {
        lappend items [list mos TRIMC pmos {w 1 l 2} [slot_gates $middle] [concat VDD [slot_strips $middle]]]
    }
    lappend items {tap VDD}
    lappend items [list mos TRIMR pmos {w 1 l 2} [dummy_gates [slot_gates $right] right] \
        [concat VDD [slot_strips $right] VDD]]
    return $items
}

proc dac {x y} {
    global block trim_rows
    set ports [dict create]
    foreach net {VDD VSS B3 B3B B2 B2B T4 T3 T2 T1 T0 IDREF RES DUMP} {
        dict set ports $net $net
    }
    block_begin dac $x $y $ports top

    row {
        {mos MND nmos {w 4 l 1} DUMP {DUMP VSS}}
        {mos MNSC nmos {w 4 l 2} SUM {SUM VSS GU}}
        {mos MT4 nmos {w 1 l 0.13} T4 {S16 SUM}}
        {mos MT3 nmos {w 1 l 0.13} T3 {S8 SUM}}
        {mos MT2 nmos {w 1 l 0.13} T2 {S4 SUM}}
        {mos MT1 nmos {w 1 l 0.13} T1 {S2 SUM}}
        {mos MT0 nmos {w 1 l 0.13} T0 {S1 SUM}}
    }

    # steering pairs share their cell's node; the unit cells stand U A B C C B A U between dummies
    set pmos_rows {}
    lappend pmos_rows {
        {tap VDD}
        {mos STA pmos {w 2 l 0.13} {B2B B2} {RES CA DUMP}}
        {mos STB pmos {w 2 l 0.13} {B3B B3} {RES CB DUMP}}
        {mos STC pmos {w 2 l 0.13} {B3B B3} {RES CC DUMP}}
        {tap VDD}
    }
    lappend pmos_rows [list \
        {tap VDD} \
        [list mos UNIT pmos {w 2 l 2} [dummy_gates [lrepeat 16 GU]] \
            {VDD VDD GU VDD CA VDD CB VDD CC VDD CC VDD CB VDD CA VDD GU VDD VDD}] \
        {tap VDD}]
    foreach slots $trim_rows {
        lappend pmos_rows [concat {{tap VDD}} [trim_row $slots] {{tap VDD}}]
    }
    foreach items $pmos_rows {
        row $items well
    }

    # one well over all PMOS rows
    set wells [dict get $block wells]
    set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
    foreach well $wells {
        lassign $well a b c d
        set wx1 [expr {min($wx1, $a)}]; set wy1 [expr {min($wy1, $b)}]
        set wx2 [expr {max($wx2, $c)}]; set wy2 [expr {max($wy2, $d)}]
    }
    dict set block wells [list [list $wx1 $wy1 $wx2 $wy2]]

    set exits [dict create VSS {above 2.5} VDD {above 5.5}]
    foreach net {B3 B3B B2 B2B T4 T3 T2 T1 T0 IDREF RES DUMP} {
        dict set exits $net {below 2.0}
    }
    return [block_end $exits]
}

# ---- floor plan
#
# The DAC sits at the bottom with its ports leaving downwards. The supply straps run on Metal4
# above it, and the comparators stand above the straps with their ports leaving upwards.

set labels {}
set via3_stops {}
proc collect_ends {} {
    global block labels via3_stops
    dict for {net end} [dict get $block ends] {
        if {$net in {VDD VSS}} {
            lappend via3_stops $end
        } else {
            lappend labels [list $net metal3 {*}$end]
        }
    }
}

lassign [dac 0 0] - - dac_right dac_top
collect_ends
set strap_vss [expr {$dac_top + 2.5}]
set strap_vdd [expr {$dac_top + 5.5}]
set row_y [expr {$dac_top + 8.0}]

set x 0
for {set index 1} {$index <= 3} {incr index} {
    lassign [comparator $index $x $row_y $strap_vss $strap_vdd] - - right top
    collect_ends
    set x [expr {$right + 1.0}]
}
set core_right [expr {max($x - 1.0, $dac_right)}]

# supply straps, joined to every VDD and VSS trunk that reaches them
foreach net {VSS VDD} y [list $strap_vss $strap_vdd] {
    rect metal4 0 [expr {$y - 1.0}] $core_right [expr {$y + 1.0}]
    lappend labels [list $net metal4 1.0 $y]
}
foreach shape $via3_stops {
    via via3 {*}$shape
}

# port labels at the trunk ends
foreach entry $labels {
    lassign $entry net layer lx ly
    box values [fmt [expr {$lx - 0.1}]]um [fmt [expr {$ly - 0.1}]]um [fmt [expr {$lx + 0.1}]]um [fmt [expr {$ly + 0.1}]]um
    label $net c $layer
    select area label
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "pq_core: [fmt [expr {$x2 - $x1}]] x [fmt [expr {$y2 - $y1}]] um"
save pq_core
gds write ../pq_core.gds

# ---- implants Magic leaves out
#
# The kit's rhigh needs nSD (7/0) and EXTBlock (111/0) over the whole resistor, as the kit's own
# PCell draws them. Magic writes neither, so the boxes are appended to the top structure.

proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_box {layer x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        append points [binary format II [expr {round($x * 1000)}] [expr {round($y * 1000)}]]
    }
    return [gds_record 0800 ""][gds_record 0D02 [binary format S [lindex $layer 0]]][gds_record 0E02 \
        [binary format S [lindex $layer 1]]][gds_record 1003 $points][gds_record 1100 ""]
}

set file [open ../pq_core.gds rb]
set data [read $file]
close $file

# One database unit must be 1 nm, as Magic writes it.
set units_at [string first [binary format H8 00140305] $data]
binary scan [string range $data [expr {$units_at + 4}] [expr {$units_at + 19}]] H32 units
if {![string match 3e4189374bc6a7??3944b82fa09b5a?? $units]} {
    error "unexpected GDS units $units"
}

set extra ""
foreach mark $marks {
    lassign $mark layer x1 y1 x2 y2
    set gds [dict get {nsd {7 0} extblock {111 0}} $layer]
    append extra [gds_box $gds $x1 $y1 $x2 $y2]
}

# insert before the ENDSTR of the top structure
set name [binary format H4 0606]pq_core
set at [string first $name $data]
if {$at < 0} {error "no pq_core structure in the GDS"}
set pos [expr {$at - 2}]
while 1 {
    binary scan [string range $data $pos [expr {$pos + 3}]] SuH4 length type
    if {$type eq "0700"} break
    incr pos $length
}
set file [open ../pq_core.gds wb]
puts -nonewline $file [string range $data 0 [expr {$pos - 1}]]$extra[string range $data $pos end]
close $file
puts "pq_core: [llength $marks] resistor implant boxes added"
quit -noprompt
