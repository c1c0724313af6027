# Row geometry of the kit's generator at w 7, l 0.35, relative to the device centre. The generator
# puts its own source on the even diffusions, so here the even ones are the drains (and the two
# dummy ends) and the odd ones are the sources. The middle sixteen units of the pfet row repeat the
# nfet row's, because the two rows share their metal2 columns.
set xcp_pitch 0.64
set xcp_rows {
    n {type sky130_fd_pr__nfet_01v8_lvt nf 34 y 6.5
       params {w 7 l 0.35 nf 34 guard 1 topc 1 botc 0 viasrc +40 viadrn -40 viagb 100}
       pad {3.505 3.735} bar {3.505 3.905} drain {0.39 3.26} jog {2.8 3.26} source {-3.57 -0.7}
       ring {-4.3 -3.95} bus {-4.3 -0.65} link {-0.85 0.55}
       units {A B B A A B B A B A A B B A A B}}
    p {type sky130_fd_pr__pfet_01v8_lvt nf 66 y 15.7
       params {w 7 l 0.35 nf 66 guard 1 topc 0 botc 1 viasrc -40 viadrn +40 viagt 100}
       pad {-3.755 -3.525} bar {-3.955 -3.525} drain {-3.235 -0.365} jog {-3.235 -2.775} source {0.725 3.595}
       ring {3.95 4.3} bus {0.68 4.32} link {-0.6 0.85}
       units {A B B A A B B A A B B A A B B A B A A B B A A B B A A B B A A B}}
}

# BLOCK OUTLINE AND TANK BUSES
set xcp_width 49.0
set xcp_height 22.2
set xcp_tankp_bus {10.0 11.0}
set xcp_tankn_bus {11.5 12.5}

# coordinates snapped to the 5 nm grid
proc xcp_rect {layer x1 y1 x2 y2} {
    set snapped {}
    foreach value [list $x1 $y1 $x2 $y2] {lappend snapped [format %.3f [expr {round($value * 200) / 200.0}]]}
    rect $layer {*}$snapped
}

proc xcp_x {nf k} {
    global xcp_pitch
    return [expr {($k - $nf / 2) * $xcp_pitch}]
}

# Unit A is XMN1 or XMP1 (drain on tankp, gate on tankn) and unit B is XMN2 or XMP2. Each unit is two
# fingers around one drain. Its drain and gate rise on metal2 in two columns, the drain column on the
# source diffusion beside it, on the outer side so that the block is mirrored about x = 0.
proc xcp_row {name columns} {
    upvar $columns column
    global xcp_rows
    set row [dict get $xcp_rows $name]
    dict with row {}
    set half [expr {$nf / 2}]

    # DEVICE
    dev $type $params 0 $y

    # SOURCES AND RING TO THE BUS
    foreach k [xcp_odd $nf] {
        set x [xcp_x $nf $k]
        xcp_rect metal1 [expr {$x - 0.15}] [expr {$y + [lindex $source 0]}] [expr {$x + 0.15}] [expr {$y + [lindex $source 1]}]
        xcp_rect via1 [expr {$x - 0.13}] [expr {$y + [lindex $source 0] + 0.05}] [expr {$x + 0.13}] [expr {$y + [lindex $source 1] - 0.05}]
    }
    set edge [expr {[xcp_x $nf $nf] + 0.2}]
    xcp_rect metal1 [expr {-$edge}] [expr {$y + [lindex $ring 0]}] $edge [expr {$y + [lindex $ring 1]}]
    xcp_rect via1 [expr {-$edge + 0.2}] [expr {$y + [lindex $ring 0] + 0.045}] [expr {$edge - 0.2}] [expr {$y + [lindex $ring 1] - 0.045}]
    xcp_rect metal2 [expr {-$edge - 0.2}] [expr {$y + [lindex $bus 0]}] [expr {$edge + 0.2}] [expr {$y + [lindex $bus 1]}]

    # DUMMIES
    # the end finger's gate and outer diffusion join the first source on metal1
    foreach {k inner side} [list 0 1 1 $nf [expr {$nf - 1}] -1] {
        set x [xcp_x $nf $k]
        set xi [xcp_x $nf $inner]
        set padlo [lindex $pad 0]
        set padhi [lindex $pad 1]
        if {$padlo > 0} {set fill [list [expr {[lindex $drain 1] - 0.06}] $padhi]} else {set fill [list $padlo [expr {[lindex $drain 0] + 0.035}]]}
        xcp_rect metal1 [expr {min($x - 0.115 * $side, $x + 0.3 * $side)}] [expr {$y + [lindex $fill 0]}] \
            [expr {max($x - 0.115 * $side, $x + 0.3 * $side)}] [expr {$y + [lindex $fill 1]}]
        xcp_rect metal1 [expr {min($x - 0.115 * $side, $xi + 0.115 * $side)}] [expr {$y + [lindex $link 0]}] \
            [expr {max($x - 0.115 * $side, $xi + 0.115 * $side)}] [expr {$y + [lindex $link 1]}]
    }

    # UNITS
    set index 0
    foreach unit $units {
        set k [expr {2 + 2 * $index}]
        set x [xcp_x $nf $k]
        set side [expr {$k < $half ? -1 : 1}]
        set xc [xcp_x $nf [expr {$k + $side}]]
        if {$unit eq "A"} {set nets {tankp tankn}} else {set nets {tankn tankp}}

        # gate bar and its via
        xcp_rect metal1 [expr {$x - 0.475}] [expr {$y + [lindex $bar 0]}] [expr {$x + 0.475}] [expr {$y + [lindex $bar 1]}]
        set yv [expr {$y + ([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        xcp_rect via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
        xcp_column column $x $yv [lindex $nets 1]

        # drain jog and its via
        xcp_rect metal1 [expr {min($x - 0.115 * $side, $xc + 0.16 * $side)}] [expr {$y + [lindex $jog 0]}] \
            [expr {max($x - 0.115 * $side, $xc + 0.16 * $side)}] [expr {$y + [lindex $jog 1]}]
        set yv [expr {$y + ([lindex $jog 0] + [lindex $jog 1]) / 2.0}]
        xcp_rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.13}] [expr {$xc + 0.13}] [expr {$yv + 0.13}]
        xcp_column column $xc $yv [lindex $nets 0]
        incr index
    }
}

proc xcp_odd {nf} {
    set odd {}
    for {set k 1} {$k < $nf} {incr k 2} {lappend odd $k}
    return $odd
}

# Columns at one x are shared by the two rows, so they are collected and drawn once. Between their
# vias they are of minimum width to keep tankp and tankn apart.
proc xcp_column {columns x y net} {
    upvar $columns column
    set key [format %.3f $x]
    if {[dict exists $column $key]} {
        lassign [dict get $column $key] lo hi other
        if {$other ne $net} {error "xcp: column at $key carries $other and $net"}
        dict set column $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}] $net]
    } else {
        dict set column $key [list $y $y $net]
    }
}

proc draw_xcp {} {
    global xcp_width xcp_height xcp_tankp_bus xcp_tankn_bus
    if {[cellname list exists xcp]} {error "xcp: cell exists already"}
    cellname create xcp
    pushstack xcp
    set half [expr {$xcp_width / 2.0}]
    set top $xcp_height

    # ROWS
    set column {}
    xcp_row n column
    xcp_row p column

    # TANK BUSES
    set buses [dict create tankp $xcp_tankp_bus tankn $xcp_tankn_bus]
    set reach 0
    dict for {key value} $column {set reach [expr {max($reach, abs($key))}]}
    dict for {net bus} $buses {
        lassign $bus lo hi
        xcp_rect metal3 [expr {-$reach - 0.3}] $lo [expr {$reach + 0.3}] $hi
    }
    dict for {key value} $column {
        lassign $value lo hi net
        lassign [dict get $buses $net] blo bhi
        xcp_rect metal2 [expr {$key - 0.07}] [expr {min($lo, $blo)}] [expr {$key + 0.07}] [expr {max($hi, $bhi)}]
        set pads [lsort -real -index 0 [list [list [expr {$lo - 0.2}] [expr {$lo + 0.2}]] \
            [list [expr {$hi - 0.2}] [expr {$hi + 0.2}]] [list [expr {$blo + 0.1}] [expr {$bhi - 0.1}]]]]
        # pads closer than a spacing are joined, to leave no notch
        set merged [list [lindex $pads 0]]
        foreach pad [lrange $pads 1 end] {
            lassign [lindex $merged end] plo phi
            if {[lindex $pad 0] < $phi + 0.3} {
                lset merged end [list $plo [expr {max($phi, [lindex $pad 1])}]]
            } else {
                lappend merged $pad
            }
        }
        foreach pad $merged {
            xcp_rect metal2 [expr {$key - 0.16}] [lindex $pad 0] [expr {$key + 0.16}] [lindex $pad 1]
        }
        xcp_rect via2 [expr {$key - 0.14}] [expr {$blo + 0.2}] [expr {$key + 0.14}] [expr {$bhi - 0.2}]
    }

    # STRAPS
    foreach {net sign index} {tankp -1 3 tankn 1 4} {
        lassign [dict get $buses $net] lo hi
        set x1 [expr {4 * $sign}]
        set x2 [expr {16 * $sign}]
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        xcp_rect via3 [expr {$left + 0.4}] [expr {$lo + 0.15}] [expr {$right - 0.4}] [expr {$hi - 0.15}]
        xcp_rect metal4 $left [expr {$lo - 0.2}] $right [expr {$hi + 0.2}]
        xcp_rect via4 [expr {$left + 0.4}] [expr {$lo - 0.1}] [expr {$right - 0.4}] [expr {$hi + 0.1}]
        pin $net metal5 $left 0 $right $top $index
    }

    # NTAIL
    # The pfet sources leave by metal3 and metal4 to the pad, which touches the top edge.
    set row [dict get $::xcp_rows p]
    set yp [dict get $row y]
    set bus [dict get $row bus]
    xcp_rect metal3 -6 [expr {$yp + [lindex $bus 0]}] 6 [expr {$top - 2}]
    xcp_rect via2 -5.8 [expr {$yp + [lindex $bus 0] + 0.2}] 5.8 [expr {$yp + [lindex $bus 1] - 0.2}]
    xcp_rect via3 -5.8 [expr {$top - 2.9}] 5.8 [expr {$top - 2.1}]
    pin ntail metal4 -6 [expr {$top - 3}] 6 $top 1

    # VSS
    set row [dict get $::xcp_rows n]
    set yn [dict get $row y]
    set bus [dict get $row bus]
    xcp_rect metal2 [expr {-$half}] [expr {$yn + [lindex $bus 0]}] -10 [expr {$yn + [lindex $bus 1]}]
    pin vss metal2 [expr {-$half}] [expr {$yn + [lindex $bus 0]}] [expr {-$half + 2.5}] [expr {$yn + [lindex $bus 1]}] 2

    # OUTLINE
    # The fixed box puts the origin at the bottom centre, and Magic writes it as the boundary layer.
    box values [expr {-$half}]um 0um [expr {$half}]um ${top}um
    property FIXED_BBOX [box values]
    popstack
}
