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
