snap internal

# DEVICE GENERATORS
# The kit's generator procedures are called directly, because gencell_create in batch mode
# leaves an instance that never reaches the parent cell.
proc dev {type params x y {orient 0}} {
    set p [dict merge [sky130::${type}_defaults] $params]
    catch {set p [sky130::${type}_check $p]}
    set name ${type}_[magic::get_gencell_hash $p]
    # cellname list exists gives the cell's name, not 1, once the cell is there
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $p
        property library sky130
        property gencell $type
        property parameters $p
        popstack
    }
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

# PAINT AND PINS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port $name make $index
    }
}

# A contact box with its two metals grown by enough for the surround rules
proc via {type x1 y1 x2 y2} {
    set metals [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $type]
    set grow [dict get {mcon 0.06 via1 0.06 via2 0.06 via3 0.06 via4 0.13} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}
