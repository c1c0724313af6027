# Horizontal mirror of a box about the tank axis.
proc varactor_mirror {layer x1 y1 x2 y2} {
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc draw_varactor {} {
    cellname create varactor
    load varactor
    box values 0 0 0 0

    set height 55.0

    # ACCUMULATION ROWS
    # Five rows of 30 fingers a side. The rings of neighbouring rows overlap, so every row has
    # an n-tap stripe above and below it and the whole side is one well island.
    set rowx 16.0
    set row0 4.4
    set pitch 2.31
    set rowhalf 11.965
    foreach side {-1 1} {
        for {set k 0} {$k < 5} {incr k} {
            set y [expr {$row0 + $k * $pitch}]
            set tap [expr {$k == 0 ? 100 : 0}]
            dev sky130_fd_pr__pfet_01v8 [list w 1 l 0.5 nf 30 guard 1 topc 1 botc 0 \
                viasrc 100 viadrn 100 viagate 100 viagb $tap] [expr {$side * $rowx}] $y
        }
    }

    # Row wiring (drawn on the tankp side and mirrored): source and drain bar, gate bar,
    # vss trunk outside and gate trunk at the axis.
    for {set k 0} {$k < 5} {incr k} {
        set y [expr {$row0 + $k * $pitch}]
        set x1 -30.3
        set x2 [expr {-$rowx + $rowhalf}]
        rect metal1 $x1 [expr {$y - 0.68}] $x2 [expr {$y - 0.38}]
        varactor_mirror metal1 $x1 [expr {$y - 0.68}] $x2 [expr {$y - 0.38}]
        set x1 [expr {-$rowx - $rowhalf + 0.25}]
        rect metal1 $x1 [expr {$y + 0.525}] -0.9 [expr {$y + 0.755}]
        varactor_mirror metal1 $x1 [expr {$y + 0.525}] -0.9 [expr {$y + 0.755}]
        foreach side {-1 1} {
            set x [expr {$side * 29.9}]
            via via1 [expr {$x - 0.3}] [expr {$y - 0.68}] [expr {$x + 0.3}] [expr {$y - 0.38}]
            set x [expr {$side * 1.5}]
            via via1 [expr {$x - 0.45}] [expr {$y + 0.5}] [expr {$x + 0.45}] [expr {$y + 0.78}]
        }
    }
    foreach side {-1 1} {
        set x [expr {$side * 29.9}]
        rect metal2 [expr {$x - 0.4}] [expr {$row0 - 0.72}] [expr {$x + 0.4}] 21.7
        set x [expr {$side * 1.5}]
        rect metal2 [expr {$x - 0.6}] [expr {$row0 + 0.4}] [expr {$x + 0.6}] 19.35
    }

    # Well taps to the wellp and welln pins
    foreach side {-1 1} {
        set x [expr {$side * 27.5}]
        rect metal1 [expr {$x - 0.35}] 2.95 [expr {$x + 0.35}] 3.36
        via via1 [expr {$x - 0.25}] 3.0 [expr {$x + 0.25}] 3.4
    }
    rect metal2 -93.0 2.9 -27.2 3.5
    rect metal2 27.2 2.9 93.0 3.5

    # COUPLING CAPACITORS
    # The bottom plate strips face the axis, where they meet the gate trunks.
    dev sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 wmax 50 lmax 50} -19.13 20.0
    dev sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 wmax 50 lmax 50} 19.13 20.0 h
    foreach side {-1 1} {
        set x [expr {$side * 1.5}]
        via via2 [expr {$x - 0.5}] 10.0 [expr {$x + 0.5}] 12.0
    }

    # Tank straps
    rect via4 -15.4 3.5 -4.6 36.5
    rect via4 4.6 3.5 15.4 36.5
    pin tankp metal5 -16.0 0.0 -4.0 $height 1
    pin tankn metal5 4.0 0.0 16.0 $height 2

    # GATE RESISTORS
    dev sky130_fd_pr__res_high_po_0p69 {w 1 wmax 1 l 9.2 guard 1 viagl 100} -6.0 24.5
    dev sky130_fd_pr__res_high_po_0p69 {w 1 wmax 1 l 9.2 guard 1 viagl 100} 6.0 24.5 h
    rect metal1 -6.45 18.6 -0.9 19.3
    varactor_mirror metal1 -6.45 18.6 -0.9 19.3
    foreach side {-1 1} {
        set x [expr {$side * 1.5}]
        via via1 [expr {$x - 0.45}] 18.7 [expr {$x + 0.45}] 19.2
        set x [expr {$side * 6.0}]
        via via1 [expr {$x - 0.3}] 29.7 [expr {$x + 0.3}] 30.3
        set x [expr {$side * 7.065}]
        via via1 [expr {$x - 0.15}] 20.9 [expr {$x + 0.15}] 21.5
    }

    # GATE BIAS LEVEL
    dev sky130_fd_pr__res_high_po_0p35 {w 0.35 l 40 nx 25 snake 1 guard 1 viagl 100} -80.0 26.0
    dev sky130_fd_pr__nfet_03v3_nvt {w 10 l 0.8 nf 2 guard 1 topc 1 botc 0 viagb 100} -34.5 30.0
    dev sky130_fd_pr__res_high_po_0p69 {w 1 wmax 1 l 47 guard 1 viagl 100 viagr 100} 62.0 25.0 90
    dev sky130_fd_pr__cap_mim_m3_1 {w 50 l 50 wmax 50 lmax 50} -66.67 27.5 h
    dev sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 wmax 50 lmax 50} 59.19 20.0

    # vbank into the filter
    rect locali -90.135 6.0 -89.785 8.16
    via mcon -90.045 6.4 -89.875 7.8
    via via1 -90.2 6.5 -89.7 7.5
    rect metal1 -90.25 6.2 -89.67 7.9
    pin vbank metal2 -95.0 6.0 -93.0 8.0 5
    rect metal2 -93.0 6.44 -89.64 7.56

    # vgbin from the filter to the follower gate and the XCI top plate
    via mcon -70.125 44.2 -69.955 45.6
    rect metal1 -70.35 44.1 -69.75 45.7
    via via1 -70.3 44.5 -69.8 45.1
    rect metal2 -70.36 44.44 -38.85 45.16
    rect metal2 -39.45 34.9 -38.85 45.16
    via via2 -39.42 35.0 -38.88 35.6
    via via3 -39.42 35.0 -38.88 35.6
    rect metal4 -41.2 34.94 -38.82 35.66
    rect metal2 -39.45 35.0 -34.14 35.6
    rect metal1 -34.8 35.005 -34.2 35.6
    via via1 -34.74 35.06 -34.26 35.54

    # Follower source (vgb) and drain (vdd)
    foreach x {-35.59 -33.41} {
        rect metal1 [expr {$x - 0.2}] 29.6 [expr {$x + 0.2}] 30.4
        via via1 [expr {$x - 0.14}] 29.7 [expr {$x + 0.14}] 30.3
    }
    rect metal2 -35.79 29.6 39.48 30.4
    rect metal1 -34.7 25.6 -34.3 26.4
    via via1 -34.64 25.7 -34.36 26.3
    rect metal2 -93.0 25.7 -34.3 26.3
    pin vdd metal2 -95.0 25.0 -93.0 27.0 6

    # vgb to XCB top plate and XRF
    via via2 38.88 29.7 39.42 30.3
    via via3 38.88 29.7 39.42 30.3
    rect metal4 38.82 29.64 41.25 30.36
    rect metal1 37.1 24.6 37.7 25.4
    via via1 37.16 24.7 37.64 25.3
    rect metal2 37.1 24.64 37.7 30.4

    # VSS SPINE
    # One metal2 rail joins the XCI and XCB bottom plates, the follower ring, every resistor ring
    # and the row trunks.
    rect metal2 -93.0 20.7 93.0 21.7
    pin vss metal2 -95.0 20.2 -93.0 22.2 7
    via via2 -92.4 20.9 -91.3 21.5
    via via2 76.2 20.9 77.4 21.5
    rect metal1 -90.95 20.8 -90.45 21.6
    via via1 -90.85 20.9 -90.55 21.5
    rect metal1 -34.99 24.05 -34.41 24.33
    via via1 -34.9 23.9 -34.5 24.3
    rect metal2 -35.0 21.5 -34.4 24.36
    rect metal1 86.2 24.6 86.8 25.4
    via via1 86.26 24.7 86.74 25.3
    rect metal2 86.2 21.5 86.8 25.4
    rect metal1 59.7 23.74 60.3 24.16
    via via1 59.76 23.8 60.24 24.1
    rect metal2 59.7 21.5 60.3 24.16

    pin wellp metal2 -95.0 2.2 -93.0 4.2 3
    pin welln metal2 93.0 2.2 95.0 4.2 4
}
