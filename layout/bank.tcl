# Small vias centred on a point, narrow enough for the 0.3 um wires of the track band.
proc bank_v1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bank_v2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc bank_v3 {x y} {
    via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Box drawn on the tankp side and placed on the side given (-1 as drawn, 1 mirrored).
proc bank_box {side layer x1 y1 x2 y2} {
    if {$side < 0} {
        rect $layer $x1 $y1 $x2 $y2
    } else {
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

# Vertical wire of metal1 or metal3, 0.3 um wide.
proc bank_drop {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Horizontal metal2 track, 0.4 um tall.
proc bank_track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# SWITCH
# Fingers of 0.48 um pitch. The gate contacts alternate between top and bottom, so both rows
# are strapped and joined by a bar inside the ring. Even diffusion stripes (top half) are a,
# odd ones (bottom half) are b, each strapped on metal2.
proc bank_switch {nf x y exit} {
    set ring [expr {$exit < $y ? {viagt 100} : {viagb 100}}]
    dev sky130_fd_pr__nfet_01v8 [concat {w 5 l 0.15 guard 1 topc 1 botc 1 viasrc +40 viadrn -40} \
        nf $nf $ring] $x $y
    set xd [expr {($nf * 0.48 + 0.29) / 2.0}]
    rect metal1 [expr {$x - $xd - 0.28}] [expr {$y + 2.66}] [expr {$x + $xd - 0.2}] [expr {$y + 2.89}]
    rect metal1 [expr {$x - $xd - 0.28}] [expr {$y - 2.89}] [expr {$x + $xd - 0.2}] [expr {$y - 2.66}]
    rect metal1 [expr {$x - $xd - 0.28}] [expr {$y - 2.89}] [expr {$x - $xd - 0.14}] [expr {$y + 2.89}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $xd + 0.145 + $k * 0.48}]
        set ys [expr {$k % 2 ? $y - 1.38 : $y + 1.38}]
        bank_v1 $xs $ys
    }
    rect metal2 [expr {$x - $xd}] [expr {$y + 1.13}] [expr {$x + $xd}] [expr {$y + 1.63}]
    rect metal2 [expr {$x - $xd}] [expr {$y - 1.63}] [expr {$x + $xd}] [expr {$y - 1.13}]
    if {$exit < $y} {
        bank_drop metal1 $x [expr {$y - 2.66}] $exit
    } else {
        bank_drop metal1 $x [expr {$y + 2.66}] $exit
    }
    bank_v1 $x $exit
}

# Unit nfet with its diffusion stripes led out sideways over the ring, 1.3 um each side. Turned
# over (flip 1) the gate contact is below and the ring strap above. A wider one is placed lower by
# its extra width, so its gate contact and leads stay where a 1 um one has them.
proc bank_small {x y flip {w 1}} {
    set params [list w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    if {$flip} {
        dev sky130_fd_pr__nfet_01v8 $params $x $y 180
        set y1 $y
    } else {
        dev sky130_fd_pr__nfet_01v8 $params $x [expr {$y - ($w - 1) / 2.0}]
        set y1 [expr {$y - 0.3}]
    }
    rect metal1 [expr {$x - 1.45}] $y1 [expr {$x - 0.105}] [expr {$y1 + 0.3}]
    rect metal1 [expr {$x + 0.105}] $y1 [expr {$x + 1.45}] [expr {$y1 + 0.3}]
}

proc draw_bank {} {
    cellname create bank
    load bank
    box values 0 0 0 0

    set height 76.0
    set mim sky130_fd_pr__cap_mim_m3_1
    # The cell box is fixed at the full width, because no pin reaches the right edge
    property FIXED_BBOX [list -19000 0 19000 [expr {int($height * 200)}]]

    # TANK CAPACITORS
    # Units 2, trim, 4 and 1 from the bottom, one column a side with the bottom plate strips
    # toward the axis. Bottom plates are reached from below only there, because via2 is not
    # allowed under capm.
    # Each plate keeps its inner edge 2.26 um from the axis and grows outward.
    foreach {w l y} {17.74 15.9 10.15 12.82 14.2 28.15 24.33 22.5 49.45 12.14 11.2 67.9} {
        set x [expr {1.53 + $w / 2.0}]
        dev $mim [list w $w l $l] -$x $y
        dev $mim [list w $w l $l] $x $y h
    }

    # Tank straps
    # Via4 stays 0.6 um inside the top plates. At 0.2 um Magic reported MiM contact width
    # errors on the trim halves.
    foreach side {-1 1} {
        foreach {x1 y1 y2} {-15.4 3.0 17.3 -14.4 21.4 34.9 -15.4 39.0 59.9 -13.0 63.1 72.7} {
            bank_box $side via4 $x1 $y1 -4.6 $y2
        }
    }
    pin tankp metal5 -16.0 0.0 -4.0 $height 1
    pin tankn metal5 4.0 0.0 16.0 $height 2

    # Trim bottom plates cross the axis in the channels below and above the trim halves
    rect metal4 -1.1 18.7 -0.62 20.91
    rect metal4 -1.1 18.7 2.9 19.1
    rect metal4 2.5 17.8 2.9 19.1
    rect metal4 0.62 35.39 1.1 37.0
    rect metal4 -2.9 36.6 1.1 37.0
    rect metal4 -2.9 36.6 -2.5 38.5

    # LEVEL CAPACITORS
    dev $mim {w 50 l 50 wmax 50 lmax 50} -67.07 27.2
    dev $mim {w 35 l 35 wmax 50 lmax 50} 46.49 19.7 h
    dev $mim {w 35 l 35 wmax 50 lmax 50} 46.49 56.3 h

    # TRACKS
    # Unit numbers are the binary weights (unit 4 is XU2 on b2, unit 2 XU1, unit 1 XU0).
    bank_track 3.2 -95.0 84.0      ;# vss
    bank_track 4.1 -26.4 16.2      ;# bitb of unit 2
    bank_track 5.0 -30.9 30.2      ;# bitb of unit 4
    bank_track 5.9 -95.0 11.7      ;# b1
    bank_track 6.8 -35.4 35.2      ;# bitb of unit 1
    bank_track 7.7 -38.0 82.2      ;# von
    bank_track 8.6 -95.0 -33.9     ;# b2
    bank_track 9.5 -60.9 70.0      ;# voff
    bank_track 11.3 -95.0 -38.4    ;# b0
    pin vss metal2 -95.0 2.2 -93.0 4.2 8
    pin b1 metal2 -95.0 4.9 -93.0 6.9 4
    pin b2 metal2 -95.0 7.6 -93.0 9.6 3
    pin b0 metal2 -95.0 10.3 -93.0 12.3 5

    # XCI and XCO bottom plates
    bank_v2 -42.0 3.2
    bank_v2 28.9 3.2

    # SWITCHES
    # The upper metal2 strap of each switch is a (tankp side), the lower one b. The b straps
    # are led out past the end of the a strap.
    foreach {nf y exit a} {27 15.5 5.9 16.88 52 44.5 48.6 45.88 13 66.0 70.6 67.38} {
        bank_switch $nf 0.0 $y $exit
        set xs [expr {($nf * 0.48 + 0.29) / 2.0}]
        set b [expr {2 * $y - $a}]
        rect via2 -2.1 [expr {$a - 0.2}] -0.75 [expr {$a + 0.2}]
        rect metal3 -2.13 [expr {$a - 0.23}] -0.72 [expr {$a + 0.23}]
        rect via2 0.75 [expr {$b - 0.2}] 2.1 [expr {$b + 0.2}]
        rect metal3 0.72 [expr {$b - 0.23}] 2.13 [expr {$b + 0.23}]
        rect metal2 $xs [expr {$b - 0.25}] [expr {$xs + 0.7}] [expr {$b + 0.25}]
        rect metal2 [expr {$xs + 0.3}] [expr {$b - 0.25}] [expr {$xs + 0.7}] [expr {$a + 0.2}]
    }

    # Gate lines of units 4 and 1, up the left edge
    rect metal2 -92.7 48.4 27.7 48.8
    bank_v1 -92.5 48.6
    bank_drop metal1 -92.5 8.6 48.8
    bank_v1 -92.5 8.6
    rect metal2 -91.9 70.4 30.7 70.8
    bank_v1 -91.7 70.6
    bank_drop metal1 -91.7 11.3 70.8
    bank_v1 -91.7 11.3

    # VSS LINES
    # The rings of the upper switches, resistors and pull-downs are strapped to XCI's bottom
    # plate on the tankp side and to XCN's under XCO. Under XCO the lines are metal2, because
    # the metal1 drops to the tracks cross them there.
    rect metal1 -42.13 41.1 12.2 41.33
    bank_v1 -42.0 41.2
    bank_v2 -42.0 41.2
    bank_v1 12.0 41.2
    rect metal2 11.8 41.0 36.0 41.4
    bank_v2 28.9 41.2
    rect metal1 -35.855 62.255 -3.0 62.485
    rect metal1 -3.665 62.255 3.665 62.83
    bank_v1 3.2 62.7
    rect metal2 3.0 62.5 36.0 62.9
    bank_v2 28.9 62.7
    rect metal1 -13.85 18.67 13.85 18.9       ;# unit 2 switch ring

    # UNIT 2
    # Resistors and pull-downs under their own plates, over the tracks
    foreach side {-1 1} {
        set s $side
        set orient [expr {$s < 0 ? 0 : "h"}]
        dev sky130_fd_pr__res_high_po_0p35 {w 0.35 l 10 guard 1 viagl 100} [expr {$s * 16.0}] 10.15 $orient
        bank_v1 [expr {$s * 16.0}] 4.1
        bank_box $s metal1 -16.855 3.0 -16.625 17.9
        bank_v1 [expr {$s * 16.74}] 3.2
        bank_v1 [expr {$s * 16.0}] 16.88
        bank_small [expr {$s * 11.5}] 14.5 1
        bank_box $s metal1 -11.65 5.9 -11.35 13.9
        bank_v1 [expr {$s * 11.5}] 5.9
        bank_box $s metal1 -12.95 7.7 -12.65 14.8
        bank_v1 [expr {$s * 12.8}] 7.7
        bank_box $s metal1 -13.85 3.0 -13.55 18.9
        bank_box $s metal1 -13.85 15.515 -12.2 15.745
        bank_v1 [expr {$s * 13.7}] 3.2
        bank_v1 [expr {$s * 10.2}] 14.65
        bank_box $s metal2 -10.4 14.46 -10.0 17.08
    }
    rect metal2 -16.2 16.68 -6.625 17.08
    rect metal2 6.925 16.68 16.2 17.08

    # UNITS 4 AND 1
    # Beside XCI on the tankp side and mirrored under XCO and XCN. On the tankp side the long
    # drops to the tracks are metal3, clear of the inverters.
    set res sky130_fd_pr__res_high_po_0p35
    foreach side {-1 1} {
        set s $side
        set orient [expr {$s < 0 ? 0 : "h"}]
        dev $res {w 0.35 l 5 guard 1 viagl 100} [expr {$s * 30.0}] 42.0 $orient
        dev $res {w 0.35 l 20 guard 1 viagl 100} [expr {$s * 35.0}] 54.35 $orient
        bank_small [expr {$s * 27.5}] 44.3 0 2
        bank_small [expr {$s * 30.5}] 63.5 0

        # a and b lines to the switch straps
        bank_v1 [expr {$s * 30.0}] 45.88
        bank_v1 [expr {$s * 26.2}] 44.15
        bank_box $s metal2 -26.4 43.96 -26.0 46.08
        bank_v1 [expr {$s * 35.0}] 65.5
        bank_box $s metal2 -35.2 65.3 -34.8 67.58
        bank_v1 [expr {$s * 29.2}] 63.35
        bank_box $s metal2 -29.4 63.16 -29.0 67.58

        # gates
        bank_box $s metal1 -27.65 44.805 -27.35 48.8
        bank_v1 [expr {$s * 27.5}] 48.6
        bank_box $s metal1 -30.65 64.005 -30.35 70.8
        bank_v1 [expr {$s * 30.5}] 70.6

        # rings
        bank_box $s metal1 -27.65 [expr {$s < 0 ? 41.1 : 41.0}] -27.35 42.2
        bank_box $s metal1 -35.855 41.1 -35.625 67.0
    }
    rect metal2 -30.2 45.68 -12.625 46.08
    rect metal2 12.925 45.68 30.2 46.08
    rect metal2 -35.2 67.18 -3.265 67.58
    rect metal2 3.565 67.18 35.2 67.58
    foreach {x y} {-30.0 38.5 -35.0 43.3 -28.8 44.15 -31.8 63.35} {
        bank_v1 $x $y
        bank_v2 $x $y
    }
    bank_drop metal3 -30.0 5.0 38.5
    bank_v2 -30.0 5.0
    bank_drop metal3 -35.0 6.8 43.3
    bank_v2 -35.0 6.8
    bank_drop metal3 -28.8 7.7 44.15
    bank_v2 -28.8 7.7
    bank_drop metal3 -31.8 7.7 63.35
    bank_v2 -31.8 7.7
    foreach {x y1 y2} {30.0 5.0 39.5 35.0 6.8 43.3 28.8 7.7 44.15 31.8 7.7 63.35} {
        bank_drop metal1 $x $y1 $y2
        bank_v1 $x $y1
    }
    foreach {x y} {30.74 41.2 35.74 41.2 35.74 62.7 27.5 41.2 30.5 62.37} {
        bank_v1 $x $y
    }

    # INVERTERS
    # One column a unit (unit 1, 4, 2 from the left). The pfets share one n-well island on voff.
    foreach {x bit bitb} {-36.5 11.3 6.8 -32.0 8.6 5.0 -27.5 5.9 4.1} {
        dev sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100} $x 13.7
        dev sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 1 guard 1 topc 0 botc 1 viagl 100} $x 20.3
        rect metal1 [expr {$x - 1.45}] 13.4 [expr {$x - 0.105}] 13.7
        rect metal1 [expr {$x + 0.105}] 13.4 [expr {$x + 1.45}] 13.7
        rect metal1 [expr {$x - 0.9}] 20.3 [expr {$x - 0.205}] 20.6
        rect metal1 [expr {$x + 0.205}] 20.3 [expr {$x + 1.45}] 20.6
        rect metal1 [expr {$x - 0.145}] 14.205 [expr {$x + 0.145}] 17.775
        rect metal1 [expr {$x - 2.25}] 15.3 $x 15.6
        bank_drop metal1 [expr {$x - 2.1}] $bit 15.6
        bank_v1 [expr {$x - 2.1}] $bit
        bank_drop metal1 [expr {$x - 1.3}] 7.7 13.7
        bank_v1 [expr {$x - 1.3}] 7.7
        bank_drop metal1 $x 3.0 12.685
        bank_v1 $x 3.2
        bank_drop metal1 [expr {$x + 1.3}] $bitb 20.6
        bank_v1 [expr {$x + 1.3}] $bitb
        bank_v1 [expr {$x - 0.89}] 22.9
    }
    rect nwell -37.655 16.88 -26.345 23.72
    bank_track 22.9 -37.6 -27.8
    bank_v2 -33.4 22.9
    bank_drop metal3 -33.4 9.5 22.9
    bank_v2 -33.4 9.5

    # OFF LEVEL
    # vbank through XRI to voffin, which is XCI's top plate and the follower's gate
    dev sky130_fd_pr__res_high_po_0p35 {w 0.35 l 40 nx 25 snake 1 guard 1 viagl 100} -77.0 27.0
    rect metal1 -87.815 3.0 -87.585 7.0
    bank_v1 -87.7 3.2
    rect mcon -87.045 7.3 -86.875 8.9
    rect metal1 -87.11 7.24 -86.81 14.5
    bank_v1 -86.96 14.3
    rect metal2 -93.0 14.1 -86.8 14.5
    pin vbank metal2 -95.0 13.3 -93.0 15.3 6

    rect mcon -67.125 45.2 -66.955 46.6
    rect metal1 -67.19 43.3 -66.89 54.0
    bank_v1 -67.04 53.8
    bank_v2 -67.04 53.8
    bank_v3 -67.04 53.8
    rect metal4 -67.5 51.9 -66.6 54.06

    dev sky130_fd_pr__nfet_03v3_nvt {w 10 l 0.8 nf 2 guard 1 topc 1 botc 0 viagb 100} -63.5 38.0
    rect metal1 -63.8 43.005 -63.2 43.6
    rect metal1 -67.19 43.005 -63.2 43.6
    foreach x {-64.59 -62.41} {
        bank_v1 $x 38.0
    }
    rect metal2 -64.79 37.8 -60.5 38.2
    bank_v1 -60.7 38.0
    bank_drop metal1 -60.7 9.5 38.2
    bank_v1 -60.7 9.5
    bank_v1 -63.5 34.0
    rect metal2 -93.0 33.8 -63.3 34.2
    pin vdd metal2 -95.0 33.0 -93.0 35.0 7
    rect metal1 -62.2 3.0 -61.9 32.305
    bank_v1 -62.05 3.2

    # Top plates of XCO (voff) and XCN (von)
    rect metal4 64.4 20.0 66.8 20.6
    bank_v3 66.5 20.3
    bank_v2 66.5 20.3
    bank_v1 66.5 20.3
    bank_drop metal1 66.5 9.5 20.49
    bank_v1 66.5 9.5
    rect metal4 64.4 56.0 68.2 56.6
    bank_v3 67.9 56.3
    bank_v2 67.9 56.3
    bank_v1 67.9 56.3
    bank_drop metal1 67.9 7.7 56.49
    bank_v1 67.9 7.7

    # XRF from voff to von, XRO from von to vss
    dev sky130_fd_pr__res_high_po_0p69 {w 1 wmax 1 l 22.225 nx 4 snake 1 guard 1 viagl 100} 72.0 25.0
    rect mcon 69.69 12.9 69.86 14.3
    rect metal1 69.63 9.5 69.93 14.36
    bank_v1 69.78 9.5
    rect mcon 74.14 12.9 74.31 14.3
    rect metal1 74.07 7.7 74.37 14.36
    bank_v1 74.22 7.7
    rect metal1 68.6 3.0 68.83 12.2
    bank_v1 68.715 3.2

    dev sky130_fd_pr__res_high_po_0p69 {w 1 wmax 1 l 5.1 guard 1 viagl 100} 80.0 18.0
    bank_drop metal1 80.0 7.7 13.5
    bank_v1 80.0 7.7
    rect metal1 80.0 21.2 81.8 21.5
    rect metal1 81.5 3.0 81.8 21.5
    bank_v1 81.65 3.2
    rect metal1 78.82 3.0 79.05 13.0
    bank_v1 78.935 3.2
}
