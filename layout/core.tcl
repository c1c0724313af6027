source layout/devices.tcl
foreach block {bank varactor xcp tail} {
    source layout/$block.tcl
}

# BLOCKS
# Each block's origin is the bottom centre of its box, on the tank axis. They are stacked from
# the coil's side: bank, varactor, pairs, tail.
foreach block {bank varactor xcp tail} {
    draw_$block
}

proc core_extent {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc core_pins {cell names} {
    load $cell
    select top cell
    set found {}
    foreach name $names {
        if {[findlabel -glob $name] eq ""} {
            continue
        }
        findlabel $name
        dict set found $name [lmap value [box values] {expr {$value / 200.0}}]
    }
    return $found
}

cellname create core
load core
set base 0
foreach block {bank varactor xcp tail} {
    set extent [core_extent $block]
    set lift [expr {$base - [lindex $extent 1]}]
    dict set place $block $lift
    dict set box $block [list [lindex $extent 0] [expr {[lindex $extent 1] + $lift}] \
        [lindex $extent 2] [expr {[lindex $extent 3] + $lift}]]
    load core
    getcell $block 0 child 0 0 parent 0um ${lift}um
    set base [expr {[lindex $extent 3] + $lift}]
}
set top $base

# LEFT CHANNEL
# One metal3 rail a net, reached from each block's metal2 pad at its left edge.
set rails {vss 4 vdd 4 vbank 1 pbias 1 en 1 b2 1 b1 1 b0 1}
set edge -97.0
set gap 1
dict for {net width} $rails {
    set x2 $edge
    set x1 [expr {$x2 - $width}]
    dict set rail $net [list $x1 $x2]
    set edge [expr {$x1 - $gap}]
}
set left [expr {$edge - 0.5}]

set reach {}
set vias {}
foreach block {bank varactor xcp tail} {
    set pins [core_pins $block [dict keys $rails]]
    set lift [dict get $place $block]
    dict for {net pad} $pins {
        lassign $pad x1 y1 x2 y2
        set y1 [expr {$y1 + $lift}]
        set y2 [expr {$y2 + $lift}]
        lassign [dict get $rail $net] r1 r2
        load core
        rect metal2 $r1 $y1 $x1 $y2
        lappend vias $r1 $y1 $r2 $y2
        dict lappend reach $net $y1 $y2
    }
}
load core
dict for {net ys} $reach {
    lassign [dict get $rail $net] r1 r2
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high - $low < 4} {
        set high [expr {$low + 4}]
    }
    rect metal3 $r1 [expr {$low - 1}] $r2 [expr {$high + 1}]
}
foreach {x1 y1 x2 y2} $vias {
    rect m3contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# PORTS
# Labels on the top cell's own paint, in the schematic's order.
set order {vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn}
set index 0
foreach net $order {
    incr index
    if {[dict exists $rail $net]} {
        lassign [dict get $rail $net] r1 r2
        set y [lindex [dict get $reach $net] 0]
        pin $net metal3 $r1 $y $r2 [expr {$y + 2}] $index
    } elseif {$net eq "wellp"} {
        set pad [dict get [core_pins varactor wellp] wellp]
        lassign $pad x1 y1 x2 y2
        set lift [dict get $place varactor]
        load core
        pin wellp metal2 $left [expr {$y1 + $lift}] $x1 [expr {$y2 + $lift}] $index
    } elseif {$net eq "welln"} {
        set pad [dict get [core_pins varactor welln] welln]
        lassign $pad x1 y1 x2 y2
        set lift [dict get $place varactor]
        load core
        pin welln metal2 $x2 [expr {$y1 + $lift}] 97 [expr {$y2 + $lift}] $index
    } elseif {$net eq "tankp"} {
        pin tankp metal5 -16 0 -4 4 $index
    } else {
        pin tankn metal5 4 0 16 4 $index
    }
}

# OUTPUT
select top cell
puts "core: [lmap value [box values] {expr {$value / 200.0}}] um"
file mkdir build/gds
gds write build/gds/core.gds
quit -noprompt
