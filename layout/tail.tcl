# HELPERS
# Point via with metal pads on both sides, for track and jog connections
proc tail_via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Small single-finger device, bottom of its guard ring at y = 3. Source (left stripe) is
# tied to the ring, the drain and gate rise on metal2 to the routing tracks.
proc tail_small {type w l x drain_track gate_track {gate_offset 0.55}} {
    set half [expr {$w / 2.0 + ($type eq "sky130_fd_pr__pfet_01v8" ? 0.92 : 0.895)}]
    set top_cut [expr {$type eq "sky130_fd_pr__pfet_01v8" ? 1.1 : 1.05}]
    set yc [expr {3.0 + $half}]
    dev $type [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100 viagl 0 viagr 0 viagt 0] $x $yc
    set s [expr {($l + 0.29) / 2.0}]
    set bottom [expr {3.74}]
    set top [expr {$yc + $half - $top_cut}]

    # source to ring
    rect metal1 [expr {$x - $s - 0.115}] 3.3 [expr {$x - $s + 0.115}] [expr {$bottom + 0.1}]

    # drain up
    set d [expr {$x + $s}]
    set mid [expr {($bottom + $top) / 2.0}]
    set span [expr {min(($top - $bottom) / 2.0 - 0.1, 4.0)}]
    set span [expr {max($span, 0.13)}]
    rect metal1 [expr {$d - 0.13}] [expr {$mid - $span - 0.1}] [expr {$d + 0.13}] [expr {$mid + $span + 0.1}]
    rect metal2 [expr {$d - 0.13}] [expr {$mid - $span - 0.1}] [expr {$d + 0.13}] [expr {$drain_track + 0.2}]
    rect via1 [expr {$d - 0.13}] [expr {$mid - $span}] [expr {$d + 0.13}] [expr {$mid + $span}]
    tail_via1 $d $drain_track

    # gate over the ring and aside
    set pad [expr {$l > 0.5 ? 0.98 : ($l > 0.15 ? 0.23 : 0.145)}]
    set gy [expr {$yc + $half + 0.45}]
    set gx [expr {$x - $gate_offset}]
    rect metal1 [expr {$x - min($pad, 0.145)}] [expr {$yc + $half - 0.895}] [expr {$x + min($pad, 0.145)}] [expr {$gy + 0.2}]
    rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.145}] [expr {$gy + 0.2}]
    tail_via1 $gx $gy
    rect metal2 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] [expr {$gate_track + 0.2}]
    tail_via1 $gx $gate_track
}

proc draw_tail {} {
    cellname create tail
    load tail
    box values 0 0 0 0

    # ROUTING TRACKS (metal1, centres)
    set en_d 16.1
    set start 17.0
    set en_b 17.9
    set timer 18.8
    set en 19.7
    set gate 20.6
    set pbias 22.4

    # STEERING SWITCHES
    # Both switches share one n-well island on the tail drain.
    set ya 9.8
    set xd 33.77
    dev sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 80 guard 1 topc 1 botc 0 viasrc -40 viadrn +40 viagl 100 viagr 100 viagt 0 viagb 0} 0 $ya
    dev sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 20 guard 1 topc 1 botc 0 viasrc -40 viadrn +40 viagl 100 viagr 100 viagt 0 viagb 0} $xd $ya
    rect nwell 26.3 [expr {$ya - 5.92}] 26.7 [expr {$ya + 5.92}]
    rect metal1 -26.285 [expr {$ya + 1.0}] [expr {$xd + 7.085}] [expr {$ya + 3.9}]
    rect metal1 -25.715 [expr {$ya - 4.4}] 25.715 [expr {$ya - 1.5}]
    rect metal1 -25.435 [expr {$ya + 4.875}] 25.435 [expr {$ya + 5.4}]
    rect metal1 [expr {$xd - 6.515}] [expr {$ya - 4.4}] [expr {$xd + 6.515}] [expr {$ya - 1.5}]
    rect metal1 [expr {$xd - 6.235}] [expr {$ya + 4.875}] [expr {$xd + 6.235}] [expr {$ya + 5.4}]

    # ntail down to the pad
    rect metal2 -24.0 [expr {$ya - 4.4}] 24.0 [expr {$ya - 1.5}]
    rect via1 -23.8 [expr {$ya - 4.3}] -1.0 [expr {$ya - 1.6}]
    rect via2 1.0 [expr {$ya - 4.3}] 23.8 [expr {$ya - 1.6}]
    rect metal3 -24.0 2.0 24.0 [expr {$ya - 1.5}]
    rect via3 -5.5 2.05 5.5 2.9
    pin ntail metal4 -6.0 0.0 6.0 3.0 5

    # enable gates up to their tracks
    rect via1 -25.3 [expr {$ya + 4.875}] -24.3 [expr {$ya + 5.4}]
    rect metal2 -25.3 [expr {$ya + 4.875}] -24.3 [expr {$en_b + 0.25}]
    rect via1 -25.3 [expr {$en_b - 0.13}] -24.3 [expr {$en_b + 0.13}]
    rect via1 [expr {$xd + 5.2}] [expr {$ya + 4.875}] [expr {$xd + 6.2}] [expr {$ya + 5.4}]
    rect metal2 [expr {$xd + 5.2}] [expr {$ya + 4.875}] [expr {$xd + 6.2}] [expr {$en_d + 0.25}]
    rect via1 [expr {$xd + 5.2}] [expr {$en_d - 0.13}] [expr {$xd + 6.2}] [expr {$en_d + 0.13}]

    # DUMMY DIODE
    set xm 44.9
    dev sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 4 guard 1 topc 1 botc 0 viasrc -40 viadrn +40 viagl 100 viagr 100 viagt 0 viagb 0} $xm $ya
    rect metal1 [expr {$xm - 2.265}] [expr {$ya - 4.4}] [expr {$xm + 2.265}] [expr {$ya - 1.5}]
    rect metal1 [expr {$xm - 1.45}] [expr {$ya + 1.0}] [expr {$xm + 1.45}] [expr {$ya + 5.235}]
    rect via1 [expr {$xd + 4.7}] [expr {$ya - 4.3}] [expr {$xd + 6.3}] [expr {$ya - 1.6}]
    rect metal2 [expr {$xd + 4.6}] [expr {$ya - 4.4}] [expr {$xm + 0.6}] [expr {$ya - 1.5}]
    rect metal2 [expr {$xm - 0.9}] [expr {$ya - 4.4}] [expr {$xm + 0.6}] [expr {$ya + 4.1}]
    rect via1 [expr {$xm - 0.8}] [expr {$ya + 1.1}] [expr {$xm + 0.5}] [expr {$ya + 4.0}]
    rect via1 [expr {$xm + 1.1}] [expr {$ya - 4.3}] [expr {$xm + 2.1}] [expr {$ya - 1.6}]
    rect metal2 [expr {$xm + 1.0}] [expr {$ya - 4.4}] [expr {$xm + 2.2}] 25.2
    rect via2 [expr {$xm + 1.1}] 24.1 [expr {$xm + 2.1}] 25.1

    # START TIMER RESISTOR
    # Turned over so that both ends face the tracks. The vss end ties the ring in local
    # interconnect, because the ring carries no metal.
    dev sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 nx 50 snake 1 guard 1 viagb 0 viagt 0 viagl 0 viagr 0} 70.0 13.03 180
    rect metal1 49.43 [expr {$timer - 0.25}] 49.9 23.01
    rect mcon 49.49 20.95 49.84 22.95
    rect locali 90.16 22.9 90.51 23.6
    rect metal1 89.9 20.85 90.8 23.3
    rect mcon 90.16 20.95 90.51 22.2
    rect via1 89.9 22.5 90.8 23.2
    rect metal2 89.9 22.5 90.8 25.2
    rect via2 89.9 24.1 90.8 25.1

    # VSS BUS
    rect metal3 -93.0 24.0 91.0 25.2

    # ENABLE, START AND BYPASS DEVICES
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    foreach xb {-89.9 -86.3} {
        dev $nmos {w 10 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100 viagl 0 viagr 0 viagt 0} $xb 8.895
        foreach {dx track} [list -0.22 $gate 0.22 $pbias] {
            set xs [expr {$xb + $dx}]
            rect via1 [expr {$xs - 0.13}] 4.0 [expr {$xs + 0.13}] 13.5
            rect metal1 [expr {$xs - 0.13}] 3.9 [expr {$xs + 0.13}] 13.6
            rect metal2 [expr {$xs - 0.13}] 3.9 [expr {$xs + 0.13}] [expr {$track + 0.25}]
            rect via1 [expr {$xs - 0.13}] [expr {$track - 0.13}] [expr {$xs + 0.13}] [expr {$track + 0.13}]
        }
        rect metal1 [expr {$xb - 0.145}] 13.9 [expr {$xb + 0.145}] 15.44
        rect metal1 [expr {$xb - 1.2}] 15.04 [expr {$xb + 0.145}] 15.44
        tail_via1 [expr {$xb - 1.0}] 15.24
        rect metal2 [expr {$xb - 1.15}] 15.24 [expr {$xb - 0.85}] [expr {$start + 0.2}]
        tail_via1 [expr {$xb - 1.0}] $start
    }
    tail_small $nmos 0.5 2 -81.7 $start $timer
    tail_small $nmos 1 0.15 -77.4 $timer $en_b
    tail_small $nmos 2 0.15 -73.9 $en_d $en_b
    tail_small $nmos 4 0.15 -70.4 $en_b $en
    tail_small $pmos 2 0.5 -65.5 $start $timer 0.6
    tail_small $pmos 10 2 -60.5 $timer $gate 0.5
    tail_small $pmos 4 0.15 -55.6 $en_d $en_b
    tail_small $pmos 8 0.15 -51.8 $en_b $en
    rect nwell -66.73 3.0 -50.745 14.84

    # supply rails under the rings
    rect metal1 -92.0 2.3 -67.9 3.38
    rect metal1 -66.8 2.3 -49.2 3.38
    rect via1 -68.8 2.4 -68.0 3.3
    rect metal2 -68.8 2.4 -68.0 25.2
    rect via2 -68.8 24.1 -68.0 25.1
    rect via1 -50.0 2.4 -49.2 3.3
    rect metal2 -50.0 2.4 -49.2 26.8
    rect via2 -50.0 26.0 -49.2 26.8

    # timer capacitor over the logic
    dev sky130_fd_pr__cap_mim_m3_1 {w 19 l 19} -70.0 13.2
    rect metal3 -80.43 22.8 -59.57 24.0
    rect metal4 -83.2 10.0 -80.0 12.0
    rect metal3 -86.0 10.0 -81.8 12.0
    rect via3 -83.0 10.2 -82.0 11.8
    rect via2 -85.5 10.2 -84.7 11.8
    rect metal2 -85.5 10.2 -84.7 [expr {$timer + 0.25}]
    rect via1 -85.5 [expr {$timer - 0.13}] -84.7 [expr {$timer + 0.13}]

    # tracks
    foreach {y x1 x2} [list $en_d -74.0 [expr {$xd + 6.2}] $start -92.5 -64.9 $en_b -78.2 -24.3 \
            $timer -85.5 49.84 $en -92.5 -51.38 $gate -90.3 -37.4 $pbias -92.6 -85.88] {
        rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }

    # CURRENT SOURCE
    # Eight rows of 60 fingers, one dummy at each row end with its outer diffusion and gate on vdd.
    set rows {}
    for {set r 0} {$r < 8} {incr r} {
        lappend rows [expr {30.5 + 12.6 * $r}]
    }
    set drain_trunks {-21 -11 0 11 21 32}
    set vdd_trunks {-65 -56 -47 -30 -16 -5.5 5.5 16 26.5 47 56 65}
    set gate_trunks {-38 38}
    foreach y $rows {
        dev $pmos {w 10 l 2 nf 62 guard 1 topc 1 botc 0 viasrc -40 viadrn +40 viagl 100 viagr 100 viagt 0 viagb 0} 0 $y
        rect metal1 -66.525 [expr {$y - 4.4}] 66.525 [expr {$y - 1.5}]
        rect metal1 -71.6 [expr {$y + 1.0}] 71.6 [expr {$y + 3.9}]
        rect metal1 -68.535 [expr {$y + 4.875}] 68.535 [expr {$y + 5.4}]
        foreach side {-1 1} {
            rect metal1 [expr {min(71.5 * $side, 70.8 * $side)}] [expr {$y - 4.4}] [expr {max(71.5 * $side, 70.8 * $side)}] [expr {$y - 1.5}]
            rect metal1 [expr {min(70.6 * $side, 69.0 * $side)}] [expr {$y + 3.8}] [expr {max(70.6 * $side, 69.0 * $side)}] [expr {$y + 5.255}]
        }
        foreach t $drain_trunks {
            rect via1 [expr {$t - 1.0}] [expr {$y - 4.3}] [expr {$t + 1.0}] [expr {$y - 1.6}]
        }
        foreach t $vdd_trunks {
            rect via1 [expr {$t - 1.0}] [expr {$y + 1.1}] [expr {$t + 1.0}] [expr {$y + 3.8}]
        }
        foreach t $gate_trunks {
            rect via1 [expr {$t - 0.5}] [expr {$y + 4.875}] [expr {$t + 0.5}] [expr {$y + 5.4}]
        }
    }
    set top_row [lindex $rows end]
    foreach t $drain_trunks {
        rect metal2 [expr {$t - 1.2}] 10.8 [expr {$t + 1.2}] [expr {$top_row - 1.5}]
        rect via1 [expr {$t - 1.0}] 10.9 [expr {$t + 1.0}] 13.6
    }
    foreach t $vdd_trunks {
        rect metal2 [expr {$t - 1.2}] 26.9 [expr {$t + 1.2}] [expr {$top_row + 3.9}]
        rect via2 [expr {$t - 1.0}] 27.0 [expr {$t + 1.0}] 29.0
        rect via2 [expr {$t - 1.0}] 115.0 [expr {$t + 1.0}] 117.0
    }
    rect metal2 -38.6 [expr {$gate - 0.25}] -37.4 112.4
    rect metal2 37.4 31.0 38.6 128.3
    rect via1 -38.4 [expr {$gate - 0.13}] -37.6 [expr {$gate + 0.13}]

    # one vdd well for the rows and the filter resistors
    rect nwell -93.0 24.4 93.0 126.15

    # GATE FILTER
    # Two resistors on each side, turned over so the ends meet at the top. They share the vdd
    # well and taps of the rows, because the generator's own n-tap ring sits closer to the poly
    # than rpm.3 allows.
    set res {w 0.35 l 100 nx 10 snake 1 guard 0}
    set rc 75.275
    foreach xr {-87.955 -77.55 77.55 87.955} {
        dev sky130_fd_pr__res_high_po_0p35 $res $xr $rc 180
        foreach dx {-3.735 3.735} {
            set xt [expr {$xr + $dx}]
            rect metal1 [expr {$xt - 0.235}] 123.14 [expr {$xt + 0.235}] 125.26
            rect mcon [expr {$xt - 0.175}] 123.2 [expr {$xt + 0.175}] 125.2
        }
    }

    # filter chain
    rect metal1 -84.455 123.14 -81.05 126.1
    rect metal1 81.05 123.14 84.455 126.1
    rect metal1 -74.05 123.14 -73.58 127.3
    rect metal1 73.58 123.14 74.05 127.3
    rect metal1 -74.05 126.8 74.05 127.3
    rect via1 -91.9 123.3 -91.48 124.8
    rect metal2 -92.6 [expr {$pbias - 1.0}] -91.42 124.9
    rect via1 -92.5 [expr {$pbias - 0.13}] -91.7 [expr {$pbias + 0.13}]
    rect metal1 91.455 123.14 91.925 128.3
    rect metal1 37.4 127.8 91.925 128.3
    rect via1 37.6 127.85 38.4 128.25

    # FILTER CAPACITOR
    # The vdd plates are one metal3 sheet over the rows, which also spreads the supply.
    rect metal3 -93.0 25.6 93.0 124.6
    foreach side {-1 1} {
        set x0 [expr {$side > 0 ? 36.0 : -40.0}]
        box values ${x0}um 109.0um [expr {$x0 + 4.0}]um 113.0um
        erase metal3
    }
    foreach cx {-42.75 -14.25 14.25 42.75} {
        foreach cy {55.0 95.0} {
            dev sky130_fd_pr__cap_mim_m3_1 {w 25 l 25} $cx $cy
        }
        rect metal4 [expr {$cx - 13.0}] 67.0 [expr {$cx + 11.5}] 83.0
        rect metal4 [expr {$cx - 13.0}] 107.0 [expr {$cx + 11.5}] 110.5
    }
    rect metal4 -56.0 110.0 56.0 112.3
    foreach side {-1 1} {
        set xa [expr {$side > 0 ? 36.6 : -39.4}]
        rect metal3 $xa 109.6 [expr {$xa + 2.8}] 112.4
        rect metal2 $xa 109.6 [expr {$xa + 2.8}] 112.4
        if {$side > 0} {
            rect via2 36.8 109.8 37.6 112.2
            rect via3 38.4 109.8 39.2 112.2
        } else {
            rect via2 -37.6 109.8 -36.8 112.2
            rect via3 -39.2 109.8 -38.4 112.2
        }
    }

    # PINS
    rect metal3 -93.0 124.6 -88.0 130.3
    pin vdd metal2 -95.0 126.3 -89.0 130.3 1
    rect via2 -92.8 126.5 -89.2 130.1
    pin vss metal2 -95.0 2.3 -91.0 4.3 2
    rect via1 -92.0 2.4 -91.1 3.3
    pin pbias metal2 -95.0 [expr {$pbias - 1.0}] -91.6 [expr {$pbias + 1.0}] 3
    pin en metal2 -95.0 [expr {$en - 1.0}] -91.6 [expr {$en + 1.0}] 4
    rect via1 -92.4 [expr {$en - 0.13}] -91.7 [expr {$en + 0.13}]
    pin start metal2 -95.0 [expr {$start - 1.0}] -91.6 [expr {$start + 1.0}] 6
    rect via1 -92.4 [expr {$start - 0.13}] -91.7 [expr {$start + 0.13}]
    property FIXED_BBOX "[expr {round(-95.0 / 0.005)}] 0 [expr {round(95.0 / 0.005)}] [expr {round(132.5 / 0.005)}]"
}
