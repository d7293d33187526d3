# Switched-capacitor network layout

source layout/paint.tcl
set paint::block scnet
namespace eval scnet {namespace path ::paint}

# Place an hv MOS whose active area starts at an inner edge of its row
# A device of the upper row (side 1) grows up from the edge, one of the
# lower row (side -1) grows down. Each finger's strip centre is returned,
# west to east. An NMOS gets its gate contact only on the outer side,
# which keeps its gate off the tracks between the rows. The PMOS keeps
# both, since an hv PMOS drawn without its top contact fails pSD there.
proc scnet::mos {type name x edge side w l nf} {
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.38 - 0.08}]
    if {$type eq "nmos"} {
        set inset_x 0.0
        set top [expr {$side > 0 ? 1 : 0}]
        set bottom [expr {$side > 0 ? 0 : 1}]
        set inset_y [expr {$bottom ? 0.37 : 0.18}]
    } else {
        set inset_x 0.62
        set top 1
        set bottom 1
        set inset_y 0.62
    }
    set active_x [expr {$x - $width / 2.0}]
    set active_y [expr {$side > 0 ? $edge : $edge - $w}]
    box values [expr {$active_x - $inset_x}] [expr {$active_y - $inset_y}] \
        [expr {$active_x - $inset_x}] [expr {$active_y - $inset_y}]
    set connect [expr {$nf > 1 ? 1 : 0}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 0 \
        topc $top botc $bottom conn_gates $connect viagate 0
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$active_x + 0.15 + $k * $pitch}]
    }
    set middle [expr {$active_y + $w / 2.0}]

    # Grow the unused inner gate contact of a one-finger PMOS to the Metal1 minimum area
    if {$type eq "pmos" && $nf == 1} {
        set inner [expr {$edge - $side * 0.22}]
        rect metal1 [expr {$x - 0.31}] [expr {$inner - 0.08}] [expr {$x + 0.31}] [expr {$inner + 0.08}]
    }

    if {$nf == 1} {
        anchor $name/D [lindex $strips 0] $middle
        anchor $name/S [lindex $strips 1] $middle
    } else {
        anchor $name/D0 [lindex $strips 0] $middle
        anchor $name/S1 [lindex $strips 1] $middle
    }
    return $strips
}

# Give the outer gate contact of a row device
proc scnet::gate_y {edge side w} {
    expr {$side > 0 ? $edge + $w + 0.22 : $edge - $w - 0.22}
}

proc draw_scnet {} {
    set units_before [units]
    units microns
    load scnet
    box values -100 -100 300 300
    select area
    delete

    # Set the outline
    set width 81.9
    set height 71.6

    # Set the unit array grid
    # The Metal5 plates are 10.28 um wide, over the 10 um threshold, so
    # plates that face each other keep 0.6 um apart, and each row also
    # holds the bottom plate tabs of the row above it.
    set side 9.08
    set pitch_x 10.88
    set pitch_y 11.70
    set array_y 2.0
    for {set i 0} {$i < 6} {incr i} {
        set ux($i) [expr {5.14 + $pitch_x * $i}]
        set uy($i) [expr {$array_y + 5.14 + $pitch_y * $i}]
    }
    set plate_half 5.14
    set top_half 4.24

    # Set the spines under the east dummy column and the switch columns
    set x_plate 58.4
    set x_vo 61.4
    set x_stack 66.6
    set x_n 70.5
    set x_p 77.53
    set x_q [expr {$x_p + 0.415}]
    set x_vexh 80.4
    set x_vexl 81.0

    puts "scnet: placing the capacitor array"

    # Place Cf and Cref units in a common centroid
    # Each row holds two units of each, and a mirror about the array's
    # vertical axis turns every Cf unit into a Cref unit.
    set pattern {
        1 {vo vo plate plate}
        2 {plate plate vo vo}
        3 {vo vo plate plate}
        4 {plate plate vo vo}
    }
    set count(vo) 0
    set count(plate) 0
    foreach {r nets} $pattern {
        foreach net $nets c {1 2 3 4} {
            set name [expr {$net eq "vo" ? "cf" : "cref"}][incr count($net)]
            paint::unit $name $ux($c) $uy($r) $side
            set unit_net($c,$r) $net
        }
    }

    # Place the dummy ring
    for {set c 0} {$c < 6} {incr c} {
        for {set r 0} {$r < 6} {incr r} {
            if {![info exists unit_net($c,$r)]} {
                paint::unit dummy$c$r $ux($c) $uy($r) $side
            }
        }
    }

    # Give every unit above the bottom row a bottom plate tab below it
    # Via4 keeps 0.81 um from the MIM, more than the plate's 0.6 um
    # margin, so it sits on the tab. The east and west dummy tabs reach
    # the plate below and join the dummy ring.
    for {set c 0} {$c < 6} {incr c} {
        for {set r 1} {$r < 6} {incr r} {
            set low [expr {$uy($r) - 5.96}]
            if {$c == 0 || $c == 5} {
                set low [expr {$uy($r) - $pitch_y + $plate_half - 0.1}]
            }
            paint::rect metal5 [expr {$ux($c) - 0.6}] $low \
                [expr {$ux($c) + 0.6}] [expr {$uy($r) - 5.06}]
        }
    }

    # Join the bottom and top dummy rows on Metal5
    foreach r {0 5} {
        for {set c 0} {$c < 5} {incr c} {
            paint::rect metal5 [expr {$ux($c) + $plate_half - 0.1}] [expr {$uy($r) - 0.6}] \
                [expr {$ux([expr {$c + 1}]) - $plate_half + 0.1}] [expr {$uy($r) + 0.6}]
        }
    }

    # Join the top plates of the core on TopMetal1
    # The links between rows sit off the tab column, clear of the Metal4 stubs.
    for {set r 1} {$r <= 4} {incr r} {
        foreach c {1 2 3} {
            paint::rect metal6 [expr {$ux($c) + $top_half}] [expr {$uy($r) - 1.1}] \
                [expr {$ux([expr {$c + 1}]) - $top_half}] [expr {$uy($r) + 1.1}]
        }
    }
    for {set c 1} {$c <= 4} {incr c} {
        foreach r {1 2 3} {
            paint::rect metal6 [expr {$ux($c) + 1.4}] [expr {$uy($r) + $top_half}] \
                [expr {$ux($c) + 3.6}] [expr {$uy([expr {$r + 1}]) - $top_half}]
        }
    }

    # Join the top plates of the dummy ring
    for {set i 0} {$i < 5} {incr i} {
        set j [expr {$i + 1}]
        foreach r {0 5} {
            paint::rect metal6 [expr {$ux($i) + $top_half}] [expr {$uy($r) - 1.1}] \
                [expr {$ux($j) - $top_half}] [expr {$uy($r) + 1.1}]
        }
        foreach c {0 5} {
            paint::rect metal6 [expr {$ux($c) + 1.4}] [expr {$uy($i) + $top_half}] \
                [expr {$ux($c) + 3.6}] [expr {$uy($j) - $top_half}]
        }
    }

    # Tie both dummy plates to the vss strap by the array's south-east corner
    set y $uy(0)
    paint::rect metal6 [expr {$ux(5) + $top_half}] [expr {$y - 1.1}] 67.5 [expr {$y + 1.1}]
    paint::rect metal5 [expr {$ux(5) + $plate_half - 0.1}] [expr {$y - 2.5}] 67.5 [expr {$y + 1.1}]
    paint::via via5 66.55 $y 0.62
    paint::via via4 66.55 [expr {$y - 1.95}] 0.4
    paint::vline metal4 66.55 0.3 [expr {$y - 1.65}] 0.6
    paint::via via3 66.55 0.6

    puts "scnet: wiring the bottom plates"

    # Run each core row's bottom plates east to the spines on Metal3
    # The vo track runs near the bottom of the row and the plate track near
    # its top, so that the two keep apart along the whole row.
    foreach net {vo plate} offset {-4.54 3.94} spine [list $x_vo $x_plate] {
        for {set r 1} {$r <= 4} {incr r} {
            set y [expr {$uy($r) + $offset}]
            set track($net,$r) $y
            set west $spine
            foreach c {1 2 3 4} {
                if {$unit_net($c,$r) ne $net} {
                    continue
                }
                paint::rect via4 [expr {$ux($c) - 0.3}] [expr {$uy($r) - 5.86}] \
                    [expr {$ux($c) + 0.3}] [expr {$uy($r) - 5.46}]
                paint::vline metal4 $ux($c) [expr {$uy($r) - 5.96}] [expr {$y + 0.15}] 0.7
                paint::via via3 $ux($c) $y
                set west [expr {min($west, $ux($c))}]
            }
            paint::hline metal3 $y [expr {$west - 0.15}] [expr {$spine + 0.15}]
            paint::via via3 $spine $y
        }
    }

    puts "scnet: placing the switches"

    # Set the rows of the three switch bands
    # In each band the upper row grows up from its inner edge and the
    # lower row grows down from its own, with the band's tracks between.
    set sens_y 49.9
    set band(reset,upper) [expr {$sens_y + 1.0}]
    set band(reset,lower) [expr {$sens_y - 1.0}]
    set band(ref,lower) 23.6
    set band(ref,upper) 26.3
    set band(exc,lower) 8.9
    set band(exc,upper) 11.6
    foreach name {ref exc} {
        for {set k 0} {$k < 3} {incr k} {
            set band($name,$k) [expr {$band($name,lower) + 0.75 + 0.6 * $k}]
        }
    }

    # Set the gate lines above and below each band
    set line(rst) [expr {$band(reset,upper) + 7.5}]
    set line(rstb) [expr {$band(reset,lower) - 7.5}]
    set line(ref_p) 31.2
    set line(ref_pb) 18.7
    set line(exc_p) 17.5
    set line(exc_pb) 3.0

    # Set the vo tracks above and below the reset switch
    set vo_upper [expr {$band(reset,upper) + 6.9}]
    set vo_lower [expr {$band(reset,lower) - 6.9}]

    # Draw the substrate ring around the NMOS and the NWell with its tie ring
    set ring_y1 1.6
    set ring_y2 59.6
    paint::ring hvpsubdiff hvpsubdiffcont 68.2 $ring_y1 72.8 $ring_y2
    paint::rect nwell 73.8 [expr {$ring_y1 - 0.62}] 81.68 [expr {$ring_y2 + 0.62}]
    paint::ring hvnsubdiff hvnsubdiffcont 74.42 $ring_y1 81.06 $ring_y2

    # Place the reset switch and its dummies
    # Each row of the band takes one phase, rst above and rstb below, so
    # that only sens runs between the rows.
    set up $band(reset,upper)
    set down $band(reset,lower)
    set m1 [scnet::mos nmos m1 $x_n $up 1 6 0.45 1]
    set m12 [scnet::mos pmos m12 $x_p $up 1 3 0.45 1]
    set m11 [scnet::mos nmos m11 $x_n $down -1 3.5 0.45 1]
    set m2 [scnet::mos pmos m2 $x_p $down -1 6 0.45 1]

    # Join the switch to sens between its rows
    paint::riser [lindex $m1 1] $up $sens_y
    foreach x $m12 {
        paint::riser $x $up $sens_y
    }
    foreach x $m11 {
        paint::riser $x $down $sens_y
    }
    paint::riser [lindex $m2 0] $down $sens_y
    paint::hline metal3 $sens_y [expr {$x_stack - 0.15}] [expr {[lindex $m12 1] + 0.15}]

    # Join the switch to vo above and below its rows
    paint::riser [lindex $m1 0] [expr {$up + 6}] $vo_upper
    paint::riser [lindex $m2 1] [expr {$down - 6}] $vo_lower
    paint::hline metal3 $vo_upper [expr {$x_vo - 0.15}] [expr {[lindex $m1 0] + 0.15}]
    paint::hline metal3 $vo_lower [expr {$x_vo - 0.15}] [expr {[lindex $m2 1] + 0.15}]
    paint::via via3 $x_vo $vo_upper
    paint::via via3 $x_vo $vo_lower

    # Wire the reset phases
    paint::gate $x_n [scnet::gate_y $up 1 6] $line(rst)
    paint::gate $x_p [scnet::gate_y $up 1 3] $line(rst)
    paint::gate $x_n [scnet::gate_y $down -1 3.5] $line(rstb)
    paint::gate $x_p [scnet::gate_y $down -1 6] $line(rstb)

    # Place the Cref plate driver
    # The lower PMOS sits half a strip pitch east of the upper one, so that
    # the strips of the two rows rise to different tracks side by side.
    set up $band(ref,upper)
    set down $band(ref,lower)
    set m7 [scnet::mos nmos m7 $x_n $up 1 2 0.45 1]
    set m10 [scnet::mos pmos m10 $x_p $up 1 4 0.45 1]
    set m9 [scnet::mos nmos m9 $x_n $down -1 2 0.45 1]
    set m8 [scnet::mos pmos m8 $x_q $down -1 4 0.45 1]

    # Wire the driver to its tracks, the plate, vexl and vexh from the bottom
    set plate $band(ref,0)
    set vexl $band(ref,1)
    set vexh $band(ref,2)
    foreach {strips edge nets} [list $m7 $up {vexh plate} $m10 $up {vexl plate} \
                                     $m9 $down {vexl plate} $m8 $down {vexh plate}] {
        foreach x $strips net $nets {
            paint::riser $x $edge [set $net]
        }
    }
    paint::hline metal3 $plate [expr {$x_plate - 0.15}] [expr {[lindex $m8 1] + 0.15}]
    paint::via via3 $x_plate $plate
    paint::hline metal3 $vexl [expr {[lindex $m7 0] - 0.15}] $width
    paint::hline metal3 $vexh [expr {[lindex $m7 0] - 0.15}] $width
    paint::via via3 $x_vexl $vexl
    paint::via via3 $x_vexh $vexh

    # Wire the Cref phases
    paint::gate $x_n [scnet::gate_y $up 1 2] $line(ref_p)
    paint::gate $x_p [scnet::gate_y $up 1 4] $line(ref_p)
    paint::gate $x_n [scnet::gate_y $down -1 2] $line(ref_pb)
    paint::gate $x_q [scnet::gate_y $down -1 4] $line(ref_pb)

    # Place the sensor driver, its lower PMOS offset as in the Cref driver
    set up $band(exc,upper)
    set down $band(exc,lower)
    set m3 [scnet::mos nmos m3 $x_n $up 1 5 0.45 2]
    set m6 [scnet::mos pmos m6 $x_p $up 1 5 0.45 4]
    set m5 [scnet::mos nmos m5 $x_n $down -1 5 0.45 2]
    set m4 [scnet::mos pmos m4 $x_q $down -1 5 0.45 4]

    # Wire the driver to vexl, vexh and exc
    set vexl $band(exc,0)
    set vexh $band(exc,1)
    set exc $band(exc,2)
    foreach {strips edge nets} [list $m3 $up {vexh exc vexh} $m6 $up {vexl exc vexl exc vexl} \
                                     $m5 $down {vexl exc vexl} $m4 $down {vexh exc vexh exc vexh}] {
        foreach x $strips net $nets {
            paint::riser $x $edge [set $net]
        }
    }
    paint::hline metal3 $exc [expr {[lindex $m3 1] - 0.15}] $width
    paint::hline metal3 $vexl [expr {[lindex $m3 0] - 0.15}] [expr {$x_vexl + 0.15}]
    paint::hline metal3 $vexh [expr {[lindex $m3 0] - 0.15}] [expr {$x_vexh + 0.15}]
    paint::via via3 $x_vexl $vexl
    paint::via via3 $x_vexh $vexh

    # Join vexl and vexh of both drivers on Metal4 by the east edge
    paint::vline metal4 $x_vexl [expr {$vexl - 0.15}] [expr {$band(ref,1) + 0.15}]
    paint::vline metal4 $x_vexh [expr {$vexh - 0.15}] [expr {$band(ref,2) + 0.15}]

    # Wire the excitation phases
    paint::gate $x_n [scnet::gate_y $up 1 5] $line(exc_p)
    paint::gate $x_p [scnet::gate_y $up 1 5] $line(exc_p)
    paint::gate $x_n [scnet::gate_y $down -1 5] $line(exc_pb)
    paint::gate $x_q [scnet::gate_y $down -1 5] $line(exc_pb)

    # Draw the phase lines out to the east edge
    foreach name {rst rstb ref_p ref_pb exc_p exc_pb} {
        paint::hline metal3 $line($name) [expr {$x_n - 0.15}] $width
    }

    puts "scnet: wiring vo and sens"

    # Run the bottom plate spines under the east dummy column
    paint::vline metal4 $x_vo [expr {$track(vo,1) - 0.3}] $height 0.6
    paint::vline metal4 $x_plate [expr {$track(plate,1) - 0.3}] [expr {$track(plate,4) + 0.3}] 0.6

    # Take sens off the core on TopMetal2, north to its port and east to the switch
    # The route runs over the dummy top plates, which shield it from the
    # spines below.
    set x_sens [expr {$ux(3) + 5.44}]
    set y_sens $uy(4)
    paint::via via6 $x_sens $y_sens 1.9
    paint::rect metal7 [expr {$x_sens - 1.0}] [expr {$y_sens - 1.0}] [expr {$x_stack + 1.0}] [expr {$y_sens + 1.0}]
    paint::rect metal7 [expr {$x_sens - 1.0}] [expr {$y_sens - 1.0}] [expr {$x_sens + 1.0}] $height

    # Bring sens down to the switch by a staggered via stack
    paint::rect metal6 [expr {$x_stack - 1.0}] [expr {$sens_y + 1.2}] [expr {$x_stack + 1.0}] [expr {$y_sens + 1.0}]
    paint::via via6 $x_stack $y_sens 1.9
    paint::via via5 $x_stack [expr {$sens_y + 2.1}] 0.62
    paint::rect metal5 [expr {$x_stack - 0.8}] [expr {$sens_y + 0.5}] [expr {$x_stack + 0.8}] [expr {$sens_y + 2.51}]
    paint::via via4 $x_stack [expr {$sens_y + 1.0}] 0.4
    paint::vline metal4 $x_stack [expr {$sens_y - 0.3}] [expr {$sens_y + 1.3}] 0.6
    paint::via via3 $x_stack $sens_y

    # Shield the stack and the sens track with Metal1 tied to the substrate ring
    paint::rect metal1 65.8 [expr {$sens_y - 0.3}] 67.4 [expr {$y_sens + 1.0}]
    paint::rect metal1 65.8 [expr {$sens_y - 0.3}] 72.75 [expr {$sens_y + 0.3}]

    puts "scnet: wiring the supplies"

    # Draw the vss strap and tie the substrate ring to it
    paint::rect metal3 0 0 $width 1.2
    foreach x {69.2 71.8} {
        paint::vline metal2 $x 0.3 [expr {$ring_y1 + 0.4}] 0.6
        paint::via via1 $x [expr {$ring_y1 + 0.25}]
        paint::via via2 $x 0.6
    }

    # Tie the NWell ring to the vdd strap at the top
    set y_tie [expr {$ring_y2 - 0.25}]
    paint::rect metal2 75.2 [expr {$y_tie - 0.2}] 79.9 [expr {$y_tie + 0.2}]
    paint::rect via1 75.3 [expr {$y_tie - 0.1}] 79.8 [expr {$y_tie + 0.1}]
    paint::rect via2 75.3 [expr {$y_tie - 0.1}] 79.8 [expr {$y_tie + 0.1}]
    paint::rect metal3 75.2 [expr {$y_tie - 0.2}] 79.9 $height

    puts "scnet: labelling the ports"

    # Label the ports in the schematic's order
    # The Cref driver's upper row takes ref_p and its lower row ref_pb.
    set ports [list \
        sens metal7 [expr {$x_sens - 1.0}] [expr {$height - 1.0}] [expr {$x_sens + 1.0}] $height \
        vo metal4 [expr {$x_vo - 0.3}] [expr {$height - 1.0}] [expr {$x_vo + 0.3}] $height \
        exc metal3 [expr {$width - 1.0}] [expr {$exc - 0.15}] $width [expr {$exc + 0.15}] \
        vexh metal3 [expr {$width - 0.6}] [expr {$band(ref,2) - 0.15}] $width [expr {$band(ref,2) + 0.15}] \
        vexl metal3 [expr {$width - 0.6}] [expr {$band(ref,1) - 0.15}] $width [expr {$band(ref,1) + 0.15}] \
        rst metal3 [expr {$width - 1.0}] [expr {$line(rst) - 0.15}] $width [expr {$line(rst) + 0.15}] \
        rstb metal3 [expr {$width - 1.0}] [expr {$line(rstb) - 0.15}] $width [expr {$line(rstb) + 0.15}] \
        exc_p metal3 [expr {$width - 1.0}] [expr {$line(exc_p) - 0.15}] $width [expr {$line(exc_p) + 0.15}] \
        exc_pb metal3 [expr {$width - 1.0}] [expr {$line(exc_pb) - 0.15}] $width [expr {$line(exc_pb) + 0.15}] \
        ref_p metal3 [expr {$width - 1.0}] [expr {$line(ref_p) - 0.15}] $width [expr {$line(ref_p) + 0.15}] \
        ref_pb metal3 [expr {$width - 1.0}] [expr {$line(ref_pb) - 0.15}] $width [expr {$line(ref_pb) + 0.15}] \
        vdd metal3 75.2 [expr {$height - 1.0}] 79.9 $height \
        vss metal3 0 0 $width 1.2]
    paint::label_ports scnet $ports

    units {*}$units_before
}

# Write the layout
set root [pwd]
file mkdir build/layout/scnet
cd build/layout/scnet
file delete {*}[glob -nocomplain *.mag]
drc off
draw_scnet
select top cell
writeall force
gds write ../scnet.gds
puts "scnet: wrote [file normalize ../scnet.gds]"
cd $root
quit -noprompt
