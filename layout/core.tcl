# Hard core layout

source layout/paint.tcl
set paint::block core
namespace eval core {namespace path ::paint}

# Stop when a part's pin box is not where the top-level wiring expects it
proc core::pin_box {pin x1 y1 x2 y2} {
    box values -1000 -1000 -1000 -1000
    findlabel $pin
    set found [box values]
    foreach value $found expected [list $x1 $y1 $x2 $y2] {
        if {abs($value - $expected) > 0.003} {
            error "core: $pin is at $found, expected $x1 $y1 $x2 $y2"
        }
    }
}

# OTA

namespace eval ota {namespace path {::core ::paint}}

# Paint a 0.3 um Metal3 track through via centres from x1 to x2
proc ota::track {y x1 x2} {
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Paint a 0.4 um Metal4 trunk with a via3 at each end
proc ota::trunk {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.15}] [expr {$x + 0.2}] [expr {$y2 + 0.15}]
    via via3 $x $y1
    via via3 $x $y2
}

# Place a multi-finger hv nmos on one diffusion with its left edge at x
proc ota::nrow {name x y w l nf} {
    box values $x [expr {$y - $w / 2.0 - 0.37}] $x [expr {$y - $w / 2.0 - 0.37}]
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf $nf guard 0 topc 1 botc 1 conn_gates 0
    set pitch [expr {$l + 0.38}]
    set gate [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set node [expr {$k % 2 == 0 ? "D$k" : "S$k"}]
        anchor $name/$node [expr {$x + 0.15 + $k * $pitch}] $y
        anchor $name/G$k [expr {$x + 0.34 + $l / 2.0 + $k * $pitch}] $gate
    }
}

# Draw cell ota with its lower-left corner at the origin
proc draw_ota {} {
    set units_before [units]
    units microns

    # Set the outline, row centres and device names
    set width 38.38
    set yb 2.92
    set yp 8.66
    set yq 21.5
    set pair {dn0 m1a m2a m2b m1b dn1}
    set mirror {dp0 m3a m4a m4b m3b dp1}

    # Clear an earlier drawing of the cell
    # select area takes paint and labels but no subcells, so the devices
    # are deleted by name.
    load ota
    if {[cellname list children ota] ne ""} {
        foreach name [concat $pair $mirror m5 m6 m7 m6c] {
            select clear
            select cell $name
            delete
        }
    }
    box values -100 -100 200 200
    select area
    delete

    # Draw the substrate ring around both NMOS rows
    # ThickGateOx grows 0.27 um beyond the ring, so the ring stays 0.3 um
    # inside the east edge to keep the cell outline on the pins.
    paint::ring hvpsubdiff hvpsubdiffcont 0.5 0.3 [expr {$width - 0.3}] 13.33

    # Draw the NWell and its tie ring
    paint::rect nwell 8.03 14.21 35.51 28.79
    paint::ring hvnsubdiff hvnsubdiffcont 8.65 14.83 34.89 28.17

    # Place sink, tail and cascode on one row
    ota::nrow m6 1.8 $yb 2 2 6
    ota::nrow m7 17.38 $yb 2 2 4
    ota::nrow m6c 28.2 $yb 2 1 6

    # Place the input pair as dummy, M1, M2, M2, M1, dummy
    for {set i 0} {$i < 6} {incr i} {
        paint::nmos [lindex $pair $i] [expr {6.29 + 5.2 * $i}] $yp 6 4
    }

    # Place the mirror on the pair's axis, mirror-symmetric about it
    # M4's drains face each other, which keeps c1 away from the vdd strips.
    for {set i 0} {$i < 6} {incr i} {
        paint::pmos [lindex $mirror $i] [expr {11.29 + 3.2 * $i}] $yq 8 2 [expr {$i == 2 || $i == 4}]
    }

    # Place the second stage by the east edge
    paint::pmos m5 33.0 $yq 10 0.5

    # Tie sources and drains of the bottom row to its three tracks
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {1.95 + 2.38 * $k}]
        if {$k % 2 == 0} {paint::via via2 $x 2.37} else {paint::via via2 $x 2.92}
        set x [expr {28.35 + 1.38 * $k}]
        if {$k % 2 == 0} {paint::via via2 $x 2.92} else {paint::via via2 $x 2.37}
    }
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {17.53 + 2.38 * $k}]
        if {$k % 2 == 0} {paint::via via2 $x 2.37} else {paint::via via2 $x 3.47}
    }
    ota::track 2.37 1.95 27.05
    ota::track 2.37 29.73 35.25
    ota::track 2.92 4.33 36.63
    ota::track 3.47 19.91 24.67

    # Join the bias gates and run them to the west edge
    for {set k 0} {$k < 6} {incr k} {
        paint::via via2 [expr {3.14 + 2.38 * $k}] 4.14
        paint::via via2 [expr {29.04 + 1.38 * $k}] 1.70
    }
    for {set k 0} {$k < 4} {incr k} {
        paint::via via2 [expr {18.72 + 2.38 * $k}] 4.14
    }
    ota::track 4.14 0.15 25.86
    ota::track 1.70 0.15 35.94

    # Join the pair's sources, drains and gates
    foreach i {1 2 3 4} {
        paint::via via2 [expr {6.29 + 5.2 * $i + 2.19}] 7.06
    }
    foreach i {1 4} {
        paint::via via2 [expr {6.29 + 5.2 * $i - 2.19}] 10.26
        paint::via via2 [expr {6.29 + 5.2 * $i}] 11.88
    }
    foreach i {2 3} {
        paint::via via2 [expr {6.29 + 5.2 * $i - 2.19}] 8.66
        paint::via via2 [expr {6.29 + 5.2 * $i}] 5.44
    }
    ota::track 7.06 13.68 29.28
    ota::track 8.66 14.5 19.7
    ota::track 10.26 9.3 24.9
    ota::track 11.88 0.15 27.09
    ota::track 5.44 0.15 21.89

    # Tie the pair's dummies to the substrate ring
    # One Metal2 plate shorts each dummy's drain, source and gate, so that
    # LVS drops it as a device with every terminal on vss.
    foreach x {6.29 32.29} {
        paint::rect metal2 [expr {$x - 2.29}] 5.295 [expr {$x + 2.29}] 12.025
    }
    paint::rect metal2 0.55 8.36 4.0 8.96
    paint::rect metal2 34.58 8.36 38.03 8.96
    paint::via via1 0.75 8.66
    paint::via via1 37.83 8.66

    # Join the mirror's sources, drains and gates
    foreach i {1 2 3 4} {
        paint::via via2 [expr {11.29 + 3.2 * $i}] 17.28
    }
    foreach x {15.68 16.5 22.08 22.9} {
        paint::via via2 $x 23.9
    }
    paint::via via2 13.3 19.1
    paint::via via2 25.28 19.1
    paint::via via2 18.88 20.7
    paint::via via2 19.7 20.7
    ota::track 17.28 14.49 24.09
    ota::track 19.1 13.3 25.28
    paint::rect metal3 14.34 17.13 14.64 19.25

    # Tie the mirror's dummies to vdd
    foreach x {11.29 27.29} {
        paint::rect metal2 [expr {$x - 1.29}] 17.135 [expr {$x + 1.29}] 25.865
        paint::via via2 $x 23.9
    }

    # Wire the second stage to c1, vo and vdd
    # The generator's gate pads at l = 0.5 um are under the Metal2 area
    # rule, so both are lengthened away from the device.
    paint::rect metal2 32.86 15.85 33.14 16.43
    paint::rect metal2 32.86 26.57 33.14 27.15
    paint::via via2 33.0 16.13
    paint::rect metal3 32.85 15.98 33.15 20.85
    paint::via via2 32.56 22.3
    paint::via via2 33.44 23.9
    ota::track 20.7 18.88 [expr {$width - 0.15}]
    ota::track 22.3 32.56 [expr {$width - 0.15}]
    ota::track 23.9 11.29 33.44

    # Run the vertical nets on Metal4
    ota::trunk 22.2 3.47 7.06
    ota::trunk 17.2 8.66 19.1
    ota::trunk 23.4 10.26 20.7
    ota::trunk 34.8 2.37 22.3
    foreach x {3.0 8.5 14.0 19.5 25.0} {
        ota::trunk $x 0.8 2.37
    }

    # Draw the supply straps over the tie rings
    paint::rect metal3 0 0 $width 1.0
    paint::rect metal2 0.95 0.4 37.63 0.7
    paint::rect via1 1.0 0.45 37.58 0.65
    paint::rect via2 1.0 0.45 37.58 0.65
    paint::rect metal3 0 27.6 $width 28.79
    paint::rect metal2 9.15 27.77 34.35 28.07
    paint::rect via1 9.2 27.82 34.3 28.02
    paint::rect via2 9.2 27.82 34.3 28.02
    foreach x {10.5 19.3 29.7} {
        paint::rect metal3 [expr {$x - 0.2}] 23.75 [expr {$x + 0.2}] 27.7
    }

    # Label the ports in the schematic's order
    set ports [list \
        inp 0 11.73 1.0 12.03 \
        inn 0 5.29 1.0 5.59 \
        c1 [expr {$width - 1.0}] 20.55 $width 20.85 \
        vo [expr {$width - 1.0}] 22.15 $width 22.45 \
        vbn 0 3.99 1.0 4.29 \
        vbc 0 1.55 1.0 1.85 \
        vdd 0 27.6 $width 28.79 \
        vss 0 0 $width 1.0]
    paint::label_ports ota $ports metal3

    units {*}$units_before
}

# Compensation bank

namespace eval ccbank {namespace path {::core ::paint}}

# Place a one-finger hv MOS centred on (x, y) with no via on its gate
# Leave the gate contacts on Metal1 so that drain and source strips can rise past them on Metal2.
proc ccbank::mos {type name x y w l} {
    if {$type eq "nmos"} {
        set dx [expr {$l / 2.0 + 0.34}]
        set dy [expr {$w / 2.0 + 0.37}]
    } else {
        set dx [expr {$l / 2.0 + 0.96}]
        set dy [expr {$w / 2.0 + 0.62}]
    }
    box [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x - $dx}] [expr {$y - $dy}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 \
        topc 1 botc 1 viagate 0
    anchor $name/D [expr {$x - $l / 2.0 - 0.19}] $y
    anchor $name/S [expr {$x + $l / 2.0 + 0.19}] $y
    anchor $name/G $x [expr {$y + $w / 2.0 + 0.22}]

    # Grow the unused bottom gate contact to the Metal1 minimum area
    rect metal1 [expr {$x - 0.215}] [expr {$y - $w / 2.0 - 0.54}] \
        [expr {$x + 0.215}] [expr {$y - $w / 2.0 - 0.115}]
}

# Raise a drain or source strip on Metal2 to a Metal3 track
proc ccbank::riser {x y track} {
    vline metal2 $x $y [expr {$track + 0.15}] 0.2
    via via2 $x $track
}

# Raise a top gate contact on Metal1 to a Metal3 track
proc ccbank::gate {x ygate track} {
    vline metal1 $x $ygate [expr {$track + 0.15}]
    via via1 $x $track
    via metal2 $x $track 0.4
    via via2 $x $track
}

# Wire a transmission gate between a switched net's track and vo's track
proc ccbank::tgate {x_n x_p y switched vo gate_n gate_p} {
    riser [expr {$x_n - 0.415}] $y $switched
    riser [expr {$x_n + 0.415}] $y $vo
    riser [expr {$x_p - 0.39}] $y $vo
    riser [expr {$x_p + 0.39}] $y $switched
    gate $x_n [expr {$y + 1.22}] $gate_n
    gate $x_p [expr {$y + 2.22}] $gate_p
}

# Paint a Metal4 spine with a via3 at each Metal3 track it joins
proc ccbank::spine {x ys} {
    set ys [lsort -real $ys]
    vline metal4 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.6
    foreach y $ys {
        via via3 $x $y
    }
}

# Place an rppd of the kit's generator with its ring's lower-left corner at (x - 1.06, y)
# Return the centres of its two end contacts, bottom first.
proc ccbank::resistor {name x y l} {
    box values [expr {$x - 1.06}] $y [expr {$x - 1.06}] $y
    magic::gencell sg13g2::rppd $name w 1 l $l bar 0
    set bottom [expr {$y + 0.71}]
    set top [expr {$y + $l + 1.27}]
    anchor $name/R2 $x $bottom
    anchor $name/R1 $x $top
    anchor $name/B $x $y
    return [list $bottom $top]
}

# Raise a resistor end to Metal4
proc ccbank::stack {x y} {
    via via2 $x $y
    via metal3 $x $y 0.5
    via via3 $x $y
    via metal4 $x $y 0.5
}

proc draw_ccbank {} {
    set units_before [units]
    units microns
    load ccbank
    box -100 -100 300 300
    select area
    delete

    # Set the outline
    set width 85.0
    set height 127.7

    # Set the unit array grid
    # The Metal5 plates are 10.96 um wide, so they keep 0.6 um apart, and each row also holds the tabs below it.
    set side 9.76
    set pitch_x 11.56
    set pitch_y 12.38
    set array_x 25.0
    set array_y 65.02
    for {set i 0} {$i < 5} {incr i} {
        set ux($i) [expr {$array_x + 5.48 + $pitch_x * $i}]
        set uy($i) [expr {$array_y + 5.48 + $pitch_y * $i}]
    }

    # Set the gap spines
    # The c1 landing pad on TopMetal1 keeps 1.64 um from the dummy plates at the array's west edge.
    set x_vo 16.4
    set x_sw(0) 18.0
    set x_sw(1) 19.6
    set x_sw(2) 21.2
    set x_c1 23.0

    # Set the switch columns
    set x_min 2.865
    set x_mn 5.0
    set x_mip 10.36
    set x_mp 12.44
    set x_mk 14.52
    set x_rz 15.0
    set x_rzl 7.4
    set x_lp 5.0

    puts "ccbank: placing the unit array"

    # Place the bank units, each group centred on the array centre
    set core {
        1 1 c3a sw2   2 1 c2a sw1   3 1 c3b sw2
        1 2 c0a vo    2 2 c1a sw0   3 2 c0b vo
        1 3 c3c sw2   2 3 c2b sw1   3 3 c3d sw2
    }
    foreach {c r name net} $core {
        paint::unit $name $ux($c) $uy($r) $side
        set unit_net($c,$r) $net
    }

    # Place the dummy ring
    for {set c 0} {$c < 5} {incr c} {
        for {set r 0} {$r < 5} {incr r} {
            if {![info exists unit_net($c,$r)]} {
                paint::unit dummy$c$r $ux($c) $uy($r) $side
            }
        }
    }

    # Give every unit the same bottom plate tab below it
    # Via4 keeps 0.81 um from the MIM, more than the plate's 0.6 um margin, so it sits on a tab.
    for {set c 0} {$c < 5} {incr c} {
        for {set r 0} {$r < 5} {incr r} {
            paint::rect metal5 [expr {$ux($c) - 0.6}] [expr {$uy($r) - 6.3}] \
                [expr {$ux($c) + 0.6}] [expr {$uy($r) - 5.4}]
            paint::rect via4 [expr {$ux($c) - 0.3}] [expr {$uy($r) - 6.2}] \
                [expr {$ux($c) + 0.3}] [expr {$uy($r) - 5.8}]
        }
    }

    # Join the top plates of the core on TopMetal1
    for {set r 1} {$r <= 3} {incr r} {
        foreach c {1 2} {
            paint::rect metal6 [expr {$ux($c) + 4.58}] [expr {$uy($r) - 1.1}] \
                [expr {$ux([expr {$c + 1}]) - 4.58}] [expr {$uy($r) + 1.1}]
        }
    }
    foreach c {1 2 3} {
        foreach r {1 2} {
            paint::rect metal6 [expr {$ux($c) - 1.1}] [expr {$uy($r) + 4.58}] \
                [expr {$ux($c) + 1.1}] [expr {$uy([expr {$r + 1}]) - 4.58}]
        }
    }

    # Join the top plates of the dummy ring
    for {set i 0} {$i < 4} {incr i} {
        set j [expr {$i + 1}]
        foreach r {0 4} {
            paint::rect metal6 [expr {$ux($i) + 4.58}] [expr {$uy($r) - 1.1}] \
                [expr {$ux($j) - 4.58}] [expr {$uy($r) + 1.1}]
        }
        foreach c {0 4} {
            paint::rect metal6 [expr {$ux($c) - 1.1}] [expr {$uy($i) + 4.58}] \
                [expr {$ux($c) + 1.1}] [expr {$uy($j) - 4.58}]
        }
    }

    # Run the bottom plates of each core row west on Metal3
    for {set r 1} {$r <= 3} {incr r} {
        if {$r == 2} {
            set nets {vo sw0}
        } else {
            set nets {sw2 sw1}
        }
        foreach net $nets offset {-4.88 -2.08} {
            set y [expr {$uy($r) + $offset}]
            set row_track($r,$net) $y
            set east 0
            foreach c {1 2 3} {
                if {$unit_net($c,$r) eq $net} {
                    paint::vline metal4 $ux($c) [expr {$uy($r) - 6.3}] [expr {$y + 0.15}] 0.7
                    paint::via via3 $ux($c) $y
                    set east $ux($c)
                }
            }
            if {$net eq "vo"} {
                set west $x_vo
            } else {
                set west $x_sw([string index $net 2])
            }
            paint::hline metal3 $y [expr {$west - 0.15}] [expr {$east + 0.15}]
        }
    }

    # Tie the dummy bottom plates to a Metal4 ring
    paint::hline metal4 [expr {$uy(0) - 6.0}] [expr {$ux(0) - 0.35}] 84.1 0.7
    paint::hline metal4 [expr {$uy(4) - 6.0}] [expr {$ux(0) - 0.35}] [expr {$ux(4) + 0.35}] 0.7
    foreach c {0 4} {
        paint::vline metal4 $ux($c) [expr {$uy(0) - 6.35}] [expr {$uy(4) - 5.65}] 0.7
    }

    # Bring the dummy top plates down to the ring east of the array
    paint::rect metal6 [expr {$ux(4) + 4.28}] [expr {$uy(0) - 1.1}] $width [expr {$uy(0) + 1.1}]
    paint::rect metal5 83.0 [expr {$uy(0) - 2.5}] 84.6 [expr {$uy(0) + 1.0}]
    paint::via via5 83.81 $uy(0) 0.62
    paint::via via4 83.8 [expr {$uy(0) - 1.95}] 0.4
    paint::vline metal4 83.8 0.3 [expr {$uy(0) - 1.6}] 0.6

    puts "ccbank: placing the reset capacitor and resistor"

    # Place the reset capacitor as four units below the array
    set crst_side 28.85
    set crst_pitch 30.65
    set crst_x [expr {$ux(1) + 5.78}]
    set crst_y 32.85
    set cx(0) [expr {$crst_x - $crst_pitch / 2.0}]
    set cx(1) [expr {$crst_x + $crst_pitch / 2.0}]
    set cy(0) [expr {$crst_y - $crst_pitch / 2.0}]
    set cy(1) [expr {$crst_y + $crst_pitch / 2.0}]
    foreach {name c r} {cra 0 1 crb 1 1 crc 0 0 crd 1 0} {
        paint::unit $name $cx($c) $cy($r) $crst_side
    }

    # Join the reset capacitor plates across the gaps
    foreach r {0 1} {
        paint::rect metal5 [expr {$crst_x - 0.4}] [expr {$cy($r) - 1.0}] \
            [expr {$crst_x + 0.4}] [expr {$cy($r) + 1.0}]
        paint::rect metal6 [expr {$crst_x - 1.2}] [expr {$cy($r) - 1.1}] \
            [expr {$crst_x + 1.2}] [expr {$cy($r) + 1.1}]
    }
    foreach c {0 1} {
        paint::rect metal5 [expr {$cx($c) - 1.0}] [expr {$crst_y - 0.4}] \
            [expr {$cx($c) + 1.0}] [expr {$crst_y + 0.4}]
        paint::rect metal6 [expr {$cx($c) - 1.1}] [expr {$crst_y - 1.2}] \
            [expr {$cx($c) + 1.1}] [expr {$crst_y + 1.2}]
    }

    # Place the nulling resistor's two sections west of the reset capacitor
    # Both stay 1.6 um clear of the NWell of the switch column above them.
    set rz_ring 15.0
    set rzl_ring 9.5
    lassign [ccbank::resistor rz $x_rz $rz_ring 27.8] rz_end rsw_end
    lassign [ccbank::resistor rzl $x_rzl $rzl_ring 33.2] rzl_vo rzl_rvo

    # Join the resistor's rz end to the bottom plates by a short stack
    ccbank::stack $x_rz $rz_end
    paint::via via4 $x_rz $rz_end 0.3
    paint::rect metal5 [expr {$x_rz - 0.5}] [expr {$rz_end - 0.5}] \
        [expr {$cx(0) - 14.8}] [expr {$rz_end + 0.5}]

    puts "ccbank: placing the switches"

    # Set the switch bands, each aligned with an array row
    set bands {reset 0 0 1 1 2 2 3}
    foreach {band r} $bands {
        set base [expr {$uy($r) - 9.5}]
        set yd($band) [expr {$base + 2.8}]
        for {set k 1} {$k <= 5} {incr k} {
            set track($band,$k) [expr {$base + 5.3 + 0.6 * $k}]
        }
    }

    # Set the low-power band below the reset band, with room for the 8 um PMOS
    set yd(lp) [expr {$yd(reset) - 11.3}]
    for {set k 1} {$k <= 4} {incr k} {
        set track(lp,$k) [expr {$yd(lp) + 4.5 + 0.6 * $k}]
    }
    set ring_y1 [expr {$yd(lp) - 5.3}]
    set ring_y2 [expr {$track(2,5) + 1.0}]

    # Draw the substrate ring and the NWell with its tie ring
    paint::ring hvpsubdiff hvpsubdiffcont 1.0 $ring_y1 6.9 $ring_y2
    paint::rect nwell 7.9 [expr {$ring_y1 - 0.62}] 16.98 [expr {$ring_y2 + 0.62}]
    paint::ring hvnsubdiff hvnsubdiffcont 8.52 $ring_y1 16.36 $ring_y2

    # Place and wire each bit's switch, inverter and keeper
    foreach n {0 1 2} {
        set y $yd($n)
        ccbank::mos nmos mi${n}n $x_min $y 1 0.45
        ccbank::mos nmos mn$n $x_mn $y 2 0.45
        ccbank::mos pmos mi${n}p $x_mip $y 2 0.4
        ccbank::mos pmos mp$n $x_mp $y 4 0.4
        ccbank::mos pmos mk$n $x_mk $y 1 0.4

        # Tie the inverter sources to the rings
        paint::hline metal1 $y 1.4 [expr {$x_min - 0.4}] 0.4
        paint::hline metal1 $y 8.9 [expr {$x_mip - 0.35}] 0.4

        # Raise drains, sources and gates to the band's tracks
        set c1 $track($n,1)
        set sw $track($n,2)
        set vo $track($n,3)
        set tb $track($n,4)
        set t $track($n,5)
        ccbank::tgate $x_mn $x_mp $y $sw $vo $t $tb
        ccbank::riser [expr {$x_min + 0.415}] $y $tb
        ccbank::riser [expr {$x_mip + 0.39}] $y $tb
        ccbank::riser [expr {$x_mk - 0.39}] $y $sw
        ccbank::riser [expr {$x_mk + 0.39}] $y $c1
        ccbank::gate $x_min [expr {$y + 0.72}] $t
        ccbank::gate $x_mip [expr {$y + 1.22}] $t
        ccbank::gate $x_mk [expr {$y + 0.72}] $t

        # Draw the band's tracks out to the pins and spines
        paint::hline metal3 $c1 [expr {$x_mk + 0.24}] [expr {$x_c1 + 0.15}]
        paint::hline metal3 $sw [expr {$x_mn - 0.565}] [expr {$x_sw($n) + 0.15}]
        paint::hline metal3 $vo [expr {$x_mn + 0.265}] [expr {$x_vo + 0.15}]
        paint::hline metal3 $tb [expr {$x_min + 0.265}] [expr {$x_mp + 0.15}]
        paint::hline metal3 $t 0 [expr {$x_mk + 0.15}]
    }

    # Place the low-power switch and the lp inverter
    set y $yd(lp)
    ccbank::mos nmos milpn $x_min $y 1 0.45
    ccbank::mos nmos mnl $x_mn $y 4 0.45
    ccbank::mos pmos milpp $x_mip $y 2 0.4
    ccbank::mos pmos mpl $x_mp $y 8 0.4
    paint::hline metal1 $y 1.4 [expr {$x_min - 0.4}] 0.4
    paint::hline metal1 $y 8.9 [expr {$x_mip - 0.35}] 0.4

    # Raise drains, sources and gates to the band's tracks
    set lp_rvo $track(lp,1)
    set lp_vo $track(lp,2)
    set lpb $track(lp,3)
    set lp $track(lp,4)
    ccbank::riser [expr {$x_mn - 0.415}] $y $lp_rvo
    ccbank::riser [expr {$x_mn + 0.415}] $y $lp_vo
    ccbank::riser [expr {$x_mp - 0.39}] $y $lp_vo
    ccbank::riser [expr {$x_mp + 0.39}] $y $lp_rvo
    ccbank::riser [expr {$x_min + 0.415}] $y $lpb
    ccbank::riser [expr {$x_mip + 0.39}] $y $lpb
    ccbank::gate $x_mn [expr {$y + 2.22}] $lpb
    ccbank::gate $x_mp [expr {$y + 4.22}] $lp
    ccbank::gate $x_min [expr {$y + 0.72}] $lp
    ccbank::gate $x_mip [expr {$y + 1.22}] $lp
    paint::hline metal3 $lp_rvo [expr {$x_mn - 0.565}] [expr {$x_mp + 0.54}]
    paint::hline metal3 $lp_vo [expr {$x_mn + 0.265}] [expr {$x_mp - 0.24}]
    paint::hline metal3 $lpb [expr {$x_min + 0.265}] [expr {$x_mip + 0.54}]
    paint::hline metal3 $lp [expr {$x_min - 0.15}] [expr {$x_mp + 0.15}]

    # Join the reset switch, the low-power switch and the section's rvo end
    # rvo and vo run on Metal4 in the west half of the column, away from
    # the rsw riser, since coupling into the floating reset branch adds to Cc.
    ccbank::stack $x_rzl $rzl_rvo
    paint::vline metal4 $x_rzl [expr {$rzl_rvo - 0.3}] [expr {$track(reset,3) + 0.3}] 0.6
    paint::via via3 $x_rzl $lp_rvo
    paint::via via3 $x_rzl $track(reset,3)

    # Join the section's vo end and the switch to vo on band 0
    set x_vo_drop 9.6
    ccbank::stack $x_rzl $rzl_vo
    paint::hline metal3 $rzl_vo $x_rzl [expr {$x_vo_drop + 0.15}]
    paint::vline metal4 $x_vo_drop [expr {$rzl_vo - 0.3}] [expr {$track(0,3) + 0.3}] 0.6
    paint::via via3 $x_vo_drop $rzl_vo
    paint::via via3 $x_vo_drop $lp_vo
    paint::via via3 $x_vo_drop $track(0,3)

    # Bring lp up from its pin on the bottom edge
    paint::vline metal4 $x_lp 0.4 [expr {$lp + 0.2}] 0.4
    paint::via via3 $x_lp 0.6
    paint::via via3 $x_lp $lp

    # Place and wire the reset switch
    set y $yd(reset)
    ccbank::mos nmos mnr $x_mn $y 2 0.45
    ccbank::mos pmos mpr $x_mp $y 4 0.4
    set rsw $track(reset,2)
    set rvo $track(reset,3)
    set rst $track(reset,4)
    set rstb $track(reset,5)
    ccbank::tgate $x_mn $x_mp $y $rsw $rvo $rst $rstb
    paint::hline metal3 $rsw [expr {$x_mn - 0.565}] [expr {$x_rz + 0.15}]
    paint::hline metal3 $rvo [expr {$x_mn + 0.265}] [expr {$x_mp - 0.24}]
    paint::hline metal3 $rst 0 [expr {$x_mn + 0.15}]
    paint::hline metal3 $rstb 0 [expr {$x_mp + 0.15}]

    # Join the resistor's switch end to the reset switch
    paint::via via2 $x_rz $rsw_end
    paint::via metal3 $x_rz $rsw_end 0.5
    paint::via via3 $x_rz $rsw_end
    paint::vline metal4 $x_rz [expr {$rsw_end - 0.3}] [expr {$rsw + 0.3}] 0.6
    paint::via via3 $x_rz $rsw

    puts "ccbank: wiring c1, vo and the bit nets"

    # Set the pin corridors above the switches
    set vo_pin [expr {$ring_y2 + 1.6}]
    set c1_pin [expr {$ring_y2 + 2.6}]

    # Run vo and the bit nets on Metal4 spines in the gap
    ccbank::spine $x_vo [list $track(0,3) $track(1,3) $track(2,3) $row_track(2,vo) $vo_pin]
    ccbank::spine $x_sw(0) [list $track(0,2) $row_track(2,sw0)]
    foreach n {1 2} {
        ccbank::spine $x_sw($n) [list $track($n,2) $row_track(1,sw$n) $row_track(3,sw$n)]
    }

    # Bring c1 from the array's top plates down to its spine
    paint::via via6 [expr {$ux(1) + 5.78}] $uy(2) 1.9
    paint::rect metal7 [expr {$x_c1 - 1.0}] [expr {$uy(2) - 1.0}] [expr {$ux(1) + 6.78}] [expr {$uy(2) + 1.0}]
    paint::rect metal6 [expr {$x_c1 - 1.0}] [expr {$uy(2) - 3.5}] [expr {$x_c1 + 1.0}] [expr {$uy(2) + 1.0}]
    paint::via via6 $x_c1 $uy(2) 1.9
    paint::rect metal5 [expr {$x_c1 - 0.6}] [expr {$uy(2) - 3.4}] [expr {$x_c1 + 0.6}] [expr {$uy(2) - 1.2}]
    paint::via via5 $x_c1 [expr {$uy(2) - 2.79}] 0.62
    paint::via via4 $x_c1 [expr {$uy(2) - 1.7}] 0.4
    ccbank::spine $x_c1 [list $track(0,1) $track(1,1) $track(2,1) $c1_pin]

    # Run c1 down to the reset capacitor on TopMetal2
    paint::rect metal7 [expr {$crst_x - 1.0}] [expr {$cy(1) - 1.0}] [expr {$crst_x + 1.0}] [expr {$uy(2) + 1.0}]
    paint::via via6 $crst_x $cy(1) 1.9

    # Draw the pin corridors to the west edge
    paint::hline metal3 $vo_pin 0 [expr {$x_vo + 0.3}] 0.5
    paint::hline metal3 $c1_pin 0 [expr {$x_c1 + 0.3}] 0.5

    puts "ccbank: wiring the supplies"

    # Draw the supply straps, the lower one open around the lp pin
    # Metal2 carries vss under the gap, so the strap stays one net in the block.
    paint::rect metal3 0 0 [expr {$x_lp - 0.45}] 1.2
    paint::rect metal3 [expr {$x_lp + 0.45}] 0 $width 1.2
    paint::rect metal3 [expr {$x_lp - 0.15}] 0 [expr {$x_lp + 0.15}] 1.0
    paint::hline metal2 0.6 3.2 [expr {$x_lp + 1.1}] 0.6
    paint::via via2 [expr {$x_lp + 0.85}] 0.6
    paint::rect metal3 0 [expr {$height - 1.2}] $width $height

    # Tie the substrate ring and the resistors' rings to vss
    set y_ring_tie 30.0
    paint::vline metal2 3.5 0.1 [expr {$ring_y1 + 0.4}] 0.6
    paint::via via1 3.5 [expr {$ring_y1 + 0.25}]
    paint::via via2 3.5 0.6
    paint::hline metal1 $y_ring_tie 3.2 [expr {$x_rzl - 0.98}] 0.4
    paint::hline metal1 $y_ring_tie [expr {$x_rzl + 1.0}] [expr {$x_rz - 1.0}] 0.4
    paint::via via1 3.5 $y_ring_tie

    # Tie the dummy ring to vss
    paint::via via3 83.8 0.6

    # Tie the NWell ring to vdd
    set x_vdd 12.0
    set y_tie [expr {$ring_y2 - 0.25}]
    paint::via via1 $x_vdd $y_tie
    paint::via metal2 $x_vdd $y_tie 0.4
    paint::via via2 $x_vdd $y_tie
    paint::via metal3 $x_vdd $y_tie 0.4
    paint::via via3 $x_vdd $y_tie
    paint::vline metal4 $x_vdd [expr {$y_tie - 0.2}] [expr {$height - 0.3}] 0.6
    paint::via via3 $x_vdd [expr {$height - 0.6}]

    puts "ccbank: labelling the ports"

    # Label the ports in the schematic's order
    set ports [list \
        c1 metal3 0 [expr {$c1_pin - 0.25}] 1.0 [expr {$c1_pin + 0.25}] \
        vo metal3 0 [expr {$vo_pin - 0.25}] 1.0 [expr {$vo_pin + 0.25}] \
        t0 metal3 0 [expr {$track(0,5) - 0.15}] 1.0 [expr {$track(0,5) + 0.15}] \
        t1 metal3 0 [expr {$track(1,5) - 0.15}] 1.0 [expr {$track(1,5) + 0.15}] \
        t2 metal3 0 [expr {$track(2,5) - 0.15}] 1.0 [expr {$track(2,5) + 0.15}] \
        rst metal3 0 [expr {$rst - 0.15}] 1.0 [expr {$rst + 0.15}] \
        rstb metal3 0 [expr {$rstb - 0.15}] 1.0 [expr {$rstb + 0.15}] \
        lp metal3 [expr {$x_lp - 0.15}] 0 [expr {$x_lp + 0.15}] 1.0 \
        vdd metal3 0 [expr {$height - 1.2}] $width $height \
        vss metal3 0 0 [expr {$x_lp - 0.45}] 1.2]
    paint::label_ports ccbank $ports

    units {*}$units_before
}

# Top cell

# Paint a 0.3 um Metal3 track from x1 to x2
proc core::track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Paint a 0.4 um Metal4 riser with a via3 at each end
proc core::riser {x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y [list $y1 $y2] {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Draw cell core from its two parts
proc draw_core {} {
    units microns
    draw_ota
    draw_ccbank

    # Clear an earlier drawing of the top cell
    load core
    foreach name {xota xbank} {
        select clear
        catch {select cell $name}
        catch {delete}
    }
    box values -100 -100 300 300
    select area
    delete

    # Place the OTA with its vdd strap on the bank's, and the bank east of an 8 um wiring gap
    set ota_y 98.91
    set bank_x 46.38
    box values 0 $ota_y 0 $ota_y
    getcell ota
    identify xota
    box values $bank_x 0 $bank_x 0
    getcell ccbank
    identify xbank

    # Check the part pins that the wiring joins
    core::pin_box xota/c1 37.38 [expr {$ota_y + 20.55}] 38.38 [expr {$ota_y + 20.85}]
    core::pin_box xota/vo 37.38 [expr {$ota_y + 22.15}] 38.38 [expr {$ota_y + 22.45}]
    core::pin_box xota/vss 0 $ota_y 38.38 [expr {$ota_y + 1.0}]
    core::pin_box xota/vdd 0 [expr {$ota_y + 27.6}] 38.38 [expr {$ota_y + 28.79}]
    core::pin_box xbank/c1 $bank_x 109.79 [expr {$bank_x + 1.0}] 110.29
    core::pin_box xbank/vo $bank_x 108.79 [expr {$bank_x + 1.0}] 109.29
    core::pin_box xbank/t0 $bank_x 81.53 [expr {$bank_x + 1.0}] 81.83
    core::pin_box xbank/t1 $bank_x 93.91 [expr {$bank_x + 1.0}] 94.21
    core::pin_box xbank/t2 $bank_x 106.29 [expr {$bank_x + 1.0}] 106.59
    core::pin_box xbank/rst $bank_x 68.55 [expr {$bank_x + 1.0}] 68.85
    core::pin_box xbank/rstb $bank_x 69.15 [expr {$bank_x + 1.0}] 69.45
    core::pin_box xbank/lp [expr {$bank_x + 4.85}] 0 [expr {$bank_x + 5.15}] 1.0
    core::pin_box xbank/vss $bank_x 0 [expr {$bank_x + 4.55}] 1.2
    core::pin_box xbank/vdd $bank_x 126.5 [expr {$bank_x + 85.0}] 127.7

    # Join vo and c1 across the gap, each on its own Metal4 riser
    set ota_vo [expr {$ota_y + 22.3}]
    set ota_c1 [expr {$ota_y + 20.7}]
    core::track $ota_vo 38.38 40.0
    core::riser 40.0 $ota_vo 109.04
    paint::rect metal3 39.8 108.79 $bank_x 109.29
    core::track $ota_c1 38.38 41.6
    core::riser 41.6 $ota_c1 110.04
    paint::rect metal3 41.4 109.79 $bank_x 110.29

    # Bring t2 down past the OTA, then every trim and reset pin out to the west edge
    paint::rect metal3 43.0 106.29 $bank_x 106.59
    core::riser 43.2 106.44 97.5
    core::track 97.5 0 43.2
    paint::rect metal3 0 93.91 $bank_x 94.21
    paint::rect metal3 0 81.53 $bank_x 81.83
    paint::rect metal3 0 69.15 $bank_x 69.45
    paint::rect metal3 0 68.55 $bank_x 68.85

    # Join the supplies
    paint::rect metal3 38.0 [expr {$ota_y + 27.6}] [expr {$bank_x + 1.0}] 127.7
    paint::rect metal3 38.0 $ota_y 45.5 [expr {$ota_y + 1.0}]
    paint::rect metal3 44.1 0 [expr {$bank_x + 1.0}] 1.2
    paint::rect metal4 44.1 0.1 45.5 [expr {$ota_y + 0.9}]
    paint::rect via3 44.3 0.3 45.3 1.0
    paint::rect via3 44.3 [expr {$ota_y + 0.2}] 45.3 [expr {$ota_y + 0.8}]

    # Label the ports in the order of spice/core.spice
    set ports [list \
        inp 0 [expr {$ota_y + 11.73}] 1.0 [expr {$ota_y + 12.03}] \
        inn 0 [expr {$ota_y + 5.29}] 1.0 [expr {$ota_y + 5.59}] \
        c1 41.4 109.79 42.4 110.29 \
        vo 39.8 108.79 40.8 109.29 \
        t0 0 81.53 1.0 81.83 \
        t1 0 93.91 1.0 94.21 \
        t2 0 97.35 1.0 97.65 \
        rst 0 68.55 1.0 68.85 \
        rstb 0 69.15 1.0 69.45 \
        lp [expr {$bank_x + 4.85}] 0 [expr {$bank_x + 5.15}] 1.0 \
        vbn 0 [expr {$ota_y + 3.99}] 1.0 [expr {$ota_y + 4.29}] \
        vbc 0 [expr {$ota_y + 1.55}] 1.0 [expr {$ota_y + 1.85}] \
        vdd 38.0 [expr {$ota_y + 27.6}] 47.38 127.7 \
        vss 44.1 0 47.38 1.2]
    paint::label_ports core $ports metal3
}

# Write the layout
set root [pwd]
file mkdir build/layout
file mkdir build/layout/core
cd build/layout/core
file delete {*}[glob -nocomplain *.mag]
drc off
draw_core
select top cell
writeall force
gds write ../core.gds
puts "core: wrote [file normalize ../core.gds]"
cd $root
quit -noprompt
