# Track-and-hold layout

source layout/paint.tcl
set paint::block th
namespace eval th {namespace path ::paint}

# Paint a 0.3 um Metal3 track through via centres, clipped to the cell
proc th::track {y x1 x2} {
    variable width
    set a [expr {max(0.0, min($x1, $x2) - 0.15)}]
    set b [expr {min($width, max($x1, $x2) + 0.15)}]
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
}

# Place a multi-finger hv MOS on one diffusion with its left edge at x and centre at y
# Strip k (0 to nf) sits at x_strip + k pitch, and gate k at x_gate + k pitch.
# With strips 0 the sources and drains stay on Metal1.
proc th::row {type name x y w l nf {strips 100} args} {
    if {$type eq "nmos"} {
        set margin 0.37
        set x_strip 0.15
        set x_gate [expr {0.34 + $l / 2.0}]
    } else {
        set margin 0.62
        set x_strip 0.77
        set x_gate [expr {0.96 + $l / 2.0}]
    }
    box values $x [expr {$y - $w / 2.0 - $margin}] $x [expr {$y - $w / 2.0 - $margin}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 0 topc 1 botc 1 conn_gates 0 \
        viasrc $strips viadrn $strips {*}$args
    set pitch [expr {$l + 0.38}]
    set gate [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set node [expr {$k % 2 == 0 ? "D$k" : "S$k"}]
        anchor $name/$node [expr {$x + $x_strip + $k * $pitch}] $y
        anchor $name/G$k [expr {$x + $x_gate + $k * $pitch}] $gate
    }
}

# Drop a short-gate pad on Metal2 to a Metal3 track below it
proc th::drop {x y track} {
    rect metal2 [expr {$x - 0.115}] [expr {$track - 0.15}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    via via2 $x $track
}

# Join a Metal1 source or drain strip to a Metal3 track
proc th::strip {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

# Join a Metal3 point to a Metal4 line with a via3 and landing pads
proc th::via3 {x y} {
    via metal3 $x $y 0.4
    via via3 $x $y
    via metal4 $x $y 0.4
}

# Paint a Metal4 riser between two Metal3 points on one column
proc th::riser {x y1 y2} {
    vline metal4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
    via3 $x $y1
    via3 $x $y2
}

# Tie a ring's Metal1 to Metal3 at a point
proc th::tie {x y} {
    via via1 $x $y
    via metal2 $x $y 0.4
    via via2 $x $y
    via metal3 $x $y 0.4
}

# Cover a one-finger dummy with one Metal2 plate
# The plate shorts its drain, source and gates, so that LVS sees every terminal on one net.
proc th::plate {x y w l} {
    rect metal2 [expr {$x - $l / 2.0 - 0.29}] [expr {$y - $w / 2.0 - 0.365}] \
        [expr {$x + $l / 2.0 + 0.29}] [expr {$y + $w / 2.0 + 0.365}]
}

# Drop a Via1 with a Metal1 landing that meets the enclosure and area rules
proc th::contact {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    via via1 $x $y
}

# Grow a gate contact's Metal1 away from its device to the area minimum
proc th::cap {x y side} {
    set far [expr {$y + $side * 0.25}]
    rect metal1 [expr {$x - 0.205}] [expr {min($far, $y - $side * 0.08)}] [expr {$x + 0.205}] [expr {max($far, $y - $side * 0.08)}]
}

# Drop a Via1 on a gate contact, on Metal1 grown away from the device
proc th::gate {x y side} {
    cap $x $y $side
    via via1 $x [expr {$y + $side * 0.1}]
}

# Paint a horizontal rppd leg 0.5 um wide, centred on y
proc th::leg {x1 x2 y} {
    rect ppolyres $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Paint a contact head beyond a leg's end at x, east (side 1) or west (side -1)
# The head has the generator's geometry, turned on its side.
proc th::head {x y side} {
    foreach {layer near far across} {poly 0 0.43 0.25 polycont 0.2 0.36 0.18 metal1 0.095 0.385 0.23} {
        set a [expr {$x + $side * $near}]
        set b [expr {$x + $side * $far}]
        rect $layer [expr {min($a, $b)}] [expr {$y - $across}] [expr {max($a, $b)}] [expr {$y + $across}]
    }
}

# Draw cell th with its lower-left corner at the origin
proc draw_th {} {
    units microns
    load th
    box values -100 -100 300 300
    select area
    delete

    # Set the outline and the rails
    set width 63.5
    set height 28.6
    set th::width $width
    set vdd_y [expr {$height - 0.5}]
    set vss_y 0.5

    puts "th: placing the switches"

    # Set the switch row and its tracks
    # vo reaches the switches from below and the hold node leaves above them,
    # so that the two nets face each other only across each switch's own gate.
    # The phase tracks run below vo, and no phase net crosses the hold node.
    set ys 6.4
    set y_trkb 1.5
    set y_trk 2.1
    set y_vo 4.4
    set y_h 8.6
    set y_jog 3.8

    # Place the NMOS switch and its dummy in a substrate ring
    paint::ring hvpsubdiff hvpsubdiffcont 0.3 0.3 5.8 9.6
    paint::mos nmos ms1 2.165 $ys 0.8 0.45 0 viasrc 0 viadrn 0 viagate 0
    paint::mos nmos md1 3.815 $ys 0.4 0.45 0 viasrc 0 viadrn 0 viagate 0

    # Place the PMOS switch and its dummy in an NWell
    set nwell_top 10.6
    paint::rect nwell 6.8 0.3 15.58 $nwell_top
    paint::ring hvnsubdiff hvnsubdiffcont 7.42 0.92 14.96 [expr {$nwell_top - 0.62}]
    paint::mos pmos ms2 9.385 $ys 1.6 0.45 0 viasrc 0 viadrn 0 viagate 0
    paint::mos pmos md2 12.395 $ys 0.8 0.45 0 viasrc 0 viadrn 0 viagate 0

    # Drop vo from each switch to its track
    foreach x {1.75 8.97} {
        th::contact $x $ys
        paint::riser $x $ys $y_vo
    }
    th::track $y_vo 0 8.97

    # Raise the hold node from each switch and dummy to its track
    foreach x {2.58 3.40 4.23 9.80 11.98 12.81} {
        th::contact $x $ys
        paint::riser $x $ys $y_h
    }

    # Bring each gate down to its phase track, on Metal1 past vo and on Metal2 below it
    foreach {x w track} [list 2.165 0.8 $y_trk 3.815 0.4 $y_trkb 9.385 1.6 $y_trkb 12.395 0.8 $y_trk] {
        set y_gate [expr {$ys - $w / 2.0 - 0.22}]
        paint::vline metal1 $x [expr {$y_jog - 0.15}] [expr {$y_gate + 0.08}] 0.2
        th::contact $x $y_jog
        th::drop $x $y_jog $track
        th::cap $x [expr {$ys + $w / 2.0 + 0.22}] 1
    }
    th::track $y_trk 0 12.395
    th::track $y_trkb 0 9.385

    puts "th: placing the buffer pair"

    # Place the pair as dummy, M1, M2, M2, M1, dummy
    set ring_bottom 11.77
    set yp [expr {$ring_bottom + 7.67}]
    paint::ring hvpsubdiff hvpsubdiffcont 0.3 $ring_bottom 27.58 [expr {$ring_bottom + 15.34}]
    set pair {dn0 m1a m2a m2b m1b dn1}
    for {set i 0} {$i < 6} {incr i} {
        set xp($i) [expr {3.44 + 4.2 * $i}]
        paint::nmos [lindex $pair $i] $xp($i) $yp 12 3
    }

    puts "th: placing the output stage"

    # Place the sink, cascode and tail in a substrate ring
    set yo 9.07
    paint::ring hvpsubdiff hvpsubdiffcont 29.0 4.4 53.34 13.74
    th::row nmos m6 30.3 $yo 6 2 4
    th::row nmos m7 40.64 $yo 6 1 4
    th::row nmos mt 46.98 $yo 4 2 2

    # Place the mirror and the output device in an NWell
    set ym 20.41
    paint::rect nwell 29.0 14.62 60.6 26.2
    paint::ring hvnsubdiff hvnsubdiffcont 29.62 15.24 59.98 25.58
    set mirror {dp0 m3a m4a m4b m3b dp1}
    for {set i 0} {$i < 6} {incr i} {
        set xm($i) [expr {32.3 + 3.2 * $i}]
        paint::pmos [lindex $mirror $i] $xm($i) $ym 3 2
    }
    th::row pmos m5 51.9 $ym 5 1 4

    puts "th: placing the capacitors"

    # Place the hold capacitor over the switches and the pair, its bottom plate on vss
    # Its east and north edges stay where the hold strap and the vss tie reach them.
    box values 2.1 2.2 2.1 2.2
    magic::gencell sg13g2::cap_cmim ch w 24 l 24
    paint::anchor ch/C1 14.7 14.8
    paint::anchor ch/C2 26.8 14.8

    # Place the Miller capacitor over the output stage, its bottom plate on out
    box values 30.3 6.4 30.3 6.4
    magic::gencell sg13g2::cap_cmim cc w 30 l 19.2
    paint::anchor cc/C1 45.9 16.6
    paint::anchor cc/C2 61.0 16.6

    puts "th: wiring the hold node"

    # Run the hold track east past the switches to its capacitor stack
    set x_hold 28.42
    th::track $y_h 2.58 $x_hold

    # Shield the open stretch of the hold track from below
    paint::rect metal2 15.8 7.8 28.0 9.4
    paint::via via2 24.0 8.0
    th::via3 24.0 8.0

    # Climb to the hold capacitor's top plate beside its bottom plate
    th::via3 $x_hold $y_h
    paint::via via4 $x_hold $y_h 0.4
    paint::rect metal5 [expr {$x_hold - 0.82}] [expr {$y_h - 0.82}] [expr {$x_hold + 0.82}] [expr {$y_h + 0.82}]
    paint::via via5 $x_hold $y_h 0.62
    paint::rect metal6 25.0 [expr {$y_h - 0.82}] [expr {$x_hold + 0.82}] [expr {$y_h + 0.82}]

    # Join the pair's hold gates and bring them down to the hold track
    set pad_low [expr {$yp - 6.22}]
    set pad_high [expr {$yp + 6.22}]
    foreach i {2 3} {paint::via via2 $xp($i) $pad_low}
    th::track $pad_low $xp(2) $xp(3)
    th::riser 14.0 $y_h $pad_low

    puts "th: wiring the buffer"

    # Set the pair's tracks
    # The x track runs straight to the output device's gate pads.
    set y_tail [expr {$yp - 5.24}]
    set y_x [expr {$ym + 2.72}]
    set y_d1 [expr {$yp + 5.06}]
    set y_fb [expr {$pad_high + 0.64}]

    # Join the pair's tails, drains and inverting gates
    foreach i {1 2 3 4} {paint::via via2 [expr {$xp($i) + 1.69}] $y_tail}
    foreach i {2 3} {paint::via via2 [expr {$xp($i) - 1.69}] $y_x}
    foreach i {1 4} {
        paint::via via2 [expr {$xp($i) - 1.69}] $y_d1
        paint::vline metal2 $xp($i) $pad_high [expr {$y_fb + 0.15}]
        paint::via via2 $xp($i) $y_fb
    }
    th::track $y_fb $xp(1) $width

    # Tie the pair's dummies to the substrate ring
    foreach i {0 5} {th::plate $xp($i) $yp 12 3}
    paint::rect metal2 0.35 [expr {$yp - 0.3}] $xp(0) [expr {$yp + 0.3}]
    paint::via via1 0.55 $yp
    paint::rect metal2 $xp(5) [expr {$yp - 0.3}] 27.53 [expr {$yp + 0.3}]
    paint::via via1 27.33 $yp

    # Join the mirror's diode, gates, drains and sources
    set y_mirror_x [expr {$ym - 1.11}]
    set y_vdd [expr {$ym - 0.11}]
    paint::rect metal3 [expr {$xm(1) - 1.34}] [expr {$ym + 0.94}] [expr {$xm(4) + 0.15}] [expr {$ym + 1.87}]
    foreach i {1 4} {paint::via via2 [expr {$xm($i) - 1.19}] [expr {$ym + 1.09}]}
    foreach i {1 2 3 4} {
        paint::via via2 $xm($i) [expr {$ym + 1.72}]
        paint::via via2 [expr {$xm($i) + 1.19}] $y_vdd
    }
    foreach i {2 3} {paint::via via2 [expr {$xm($i) - 1.19}] $y_mirror_x}
    th::track $y_mirror_x [expr {$xm(2) - 1.19}] [expr {$xm(3) - 1.19}]
    th::riser 39.1 $y_mirror_x $y_x

    # Tie the mirror's dummies to vdd
    foreach i {0 5} {
        th::plate $xm($i) $ym 3 2
        paint::via via2 $xm($i) $y_vdd
    }

    # Run d1 from the pair to the mirror
    th::track $y_d1 [expr {$xp(1) - 1.69}] 34.6
    th::riser 34.6 $y_d1 [expr {$ym + 1.4}]

    # Run x from the pair drains to the output device's gates
    set x_m5 51.9
    for {set k 0} {$k < 4} {incr k} {paint::via via2 [expr {$x_m5 + 1.46 + 1.38 * $k}] $y_x}
    th::track $y_x [expr {$xp(2) - 1.69}] [expr {$x_m5 + 1.46 + 1.38 * 3}]

    # Join the output device's drains and sources
    set y_m5_out [expr {$ym - 2.01}]
    foreach k {0 2 4} {paint::via via2 [expr {$x_m5 + 0.77 + 1.38 * $k}] $y_m5_out}
    foreach k {1 3} {paint::via via2 [expr {$x_m5 + 0.77 + 1.38 * $k}] $y_vdd}
    th::track $y_vdd $xm(0) [expr {$x_m5 + 0.77 + 1.38 * 3}]
    th::track $y_m5_out [expr {$x_m5 + 0.77}] 59.5

    # Join the sink, cascode and tail rows
    set y_vss 7.4
    set y_out 8.4
    set y_tail_stub 10.4
    set y_n7 11.6
    set y_vbn [expr {$yo - 3.22}]
    set y_vbc [expr {$yo + 3.22}]
    foreach k {1 3} {paint::via via2 [expr {30.45 + 2.38 * $k}] $y_vss}
    paint::via via2 49.51 $y_vss
    foreach k {0 2 4} {paint::via via2 [expr {30.45 + 2.38 * $k}] $y_n7}
    foreach k {1 3} {paint::via via2 [expr {40.79 + 1.38 * $k}] $y_n7}
    foreach k {0 2 4} {paint::via via2 [expr {40.79 + 1.38 * $k}] $y_out}
    foreach x {47.13 51.89} {paint::via via2 $x $y_tail_stub}
    th::track $y_vss 32.83 53.09
    th::track $y_n7 30.45 44.93
    th::track $y_out 40.79 $width
    th::track $y_tail_stub 47.13 51.89

    # Join the bias gates
    for {set k 0} {$k < 4} {incr k} {
        paint::via via2 [expr {31.64 + 2.38 * $k}] $y_vbn
        paint::via via2 [expr {41.48 + 1.38 * $k}] $y_vbc
    }
    foreach x {48.32 50.70} {th::drop $x [expr {$yo - 2.22}] $y_vbn}
    th::track $y_vbn 31.64 $width
    th::track $y_vbc 41.48 $width

    # Run the tail from the pair to the tail device
    th::track $y_tail [expr {$xp(1) + 1.69}] 50.5
    th::riser 50.5 $y_tail_stub $y_tail

    # Join out from the output device to the cascode, the port and the Miller capacitor
    set x_out 59.5
    th::riser $x_out $y_out $y_m5_out
    paint::vline metal4 $x_out 5.25 $y_out 0.5
    paint::via via4 $x_out 5.5 0.4
    paint::rect metal5 59.0 5.0 60.0 6.6

    puts "th: placing the nulling resistor and its section switch"

    # Paint the two sections along the bottom
    # The first runs from x in the west to m in the east, and the second folds
    # back beneath it, so that its heads m and z both face the switch.
    # Magic takes a section's length as its area over its width: 28.95 um for
    # the first, and for the second two legs of 13.425 um and the 0.4 um gap
    # that the fold spans, 27.25 um.
    set y_r1 3.3
    set y_r2 2.4
    set y_r3 1.5
    set x_r1 30.45
    set x_east 59.4
    set x_fold 45.975
    th::leg $x_r1 $x_east $y_r1
    th::head $x_r1 $y_r1 -1
    th::head $x_east $y_r1 1
    foreach y [list $y_r2 $y_r3] {
        th::leg $x_fold $x_east $y
        th::head $x_east $y 1
    }
    paint::rect ppolyres $x_fold [expr {$y_r3 - 0.25}] [expr {$x_fold + 0.5}] [expr {$y_r2 + 0.25}]
    set x_head [expr {$x_east + 0.24}]

    # Place the section switch's NMOS and the inverter's NMOS east of the output stage
    set y_sn 5.9
    paint::mos nmos mzn 56.085 $y_sn 2 0.45 0 viasrc 0 viadrn 0 viagate 0
    paint::mos nmos min 58.3 $y_sn 0.5 0.45 1 viasrc 0 viadrn 0 viagate 0

    # Place the section switch's PMOS and the inverter's PMOS in a well joined to the mirror's
    set y_sp 11.0
    paint::rect nwell 54.3 8.2 61.7 14.62
    th::row pmos mzp 54.9 $y_sp 4 0.45 2 0 viagate 0
    paint::mos pmos mip 59.9 $y_sp 0.5 0.45 0 viasrc 0 viadrn 0 viagate 0

    # Grow the gate contacts that no wire reaches
    foreach {x y} {56.085 4.68 58.3 5.43 56.085 8.78 56.915 8.78 59.9 10.53} {th::cap $x $y -1}

    # Set the columns and tracks of m and z
    set x_m 55.3
    set x_z 56.85
    set y_m 4.9
    set y_z 4.1
    set y_jumper 11.6

    # Join m: both sections' heads, the NMOS drain and the PMOS outer strips
    paint::rect metal1 [expr {$x_head - 0.145}] [expr {$y_r2 - 0.23}] [expr {$x_head + 0.145}] [expr {$y_r1 + 0.23}]
    th::contact $x_head 2.85
    paint::riser $x_head 2.85 $y_m
    th::track $y_m $x_m $x_head
    paint::riser $x_m $y_jumper $y_m
    foreach y [list $y_sn $y_sp] {
        paint::hline metal1 $y $x_m 55.67 0.32
        th::contact $x_m $y
    }
    paint::via via2 $x_m $y_jumper
    th::strip 57.33 $y_jumper
    th::track $y_jumper $x_m 57.33

    # Join z: the second section's far head, the NMOS source and the PMOS middle strip
    set x_climb 61.77
    paint::hline metal1 $y_r3 $x_head [expr {$x_climb + 0.2}]
    th::contact $x_climb $y_r3
    paint::via metal2 $x_climb $y_r3 0.4
    paint::via via2 $x_climb $y_r3
    paint::vline metal3 $x_climb [expr {$y_r3 - 0.2}] [expr {$y_z + 0.15}]
    th::track $y_z $x_z $x_climb
    paint::riser $x_z $y_sp $y_z
    foreach y [list $y_sn $y_sp] {
        paint::hline metal1 $y 56.5 $x_z 0.32
        th::contact $x_z $y
    }

    # Climb from z to the Miller capacitor's top plate
    th::via3 $x_climb $y_r3
    paint::via via4 $x_climb $y_r3 0.4
    paint::rect metal5 61.18 [expr {$y_r3 - 0.82}] 62.82 [expr {$y_r3 + 0.82}]
    paint::via via5 62.0 $y_r3 0.62
    paint::rect metal6 59.0 [expr {$y_r3 - 0.82}] 62.82 9.2

    # Join the resistor's x end to the x track
    set x_rz_x [expr {$x_r1 - 0.24}]
    th::contact $x_rz_x $y_r1
    paint::via metal2 $x_rz_x $y_r1 0.4
    paint::via via2 $x_rz_x $y_r1
    th::riser $x_rz_x $y_r1 $y_x

    # Run lp from its port to the PMOS gates and the inverter's gates
    # The inverter's NMOS gate turns west on Metal1 to its own column, clear of its drain.
    set y_lp 14.0
    th::track $y_lp 56.085 $width
    foreach {x y_gate} [list 56.085 13.22 56.915 13.22 59.9 11.47] {
        th::gate $x $y_gate 1
        paint::vline metal2 $x [expr {$y_gate - 0.045}] [expr {$y_lp + 0.15}] 0.23
        paint::via via2 $x $y_lp
    }
    paint::vline metal1 58.3 6.37 7.0 0.2
    paint::hline metal1 6.9 57.9 58.3 0.32
    th::contact 57.9 6.9
    paint::riser 57.9 6.9 $y_lp

    # Run lpb from the inverter's drains to the NMOS gate
    set y_lpb 7.4
    th::contact 58.715 $y_sn
    paint::riser 58.715 $y_sn $y_lpb
    th::contact 59.485 $y_sp
    paint::riser 59.485 $y_sp $y_lpb
    th::gate 56.085 7.12 1
    paint::riser 56.085 7.22 $y_lpb 0.3
    th::track $y_lpb 56.085 59.485

    # Tie the inverter's sources to the rails
    th::contact 57.885 $y_sn
    paint::riser 57.885 $y_sn $vss_y
    paint::hline metal1 $y_sp 60.315 60.8 0.2
    paint::vline metal1 60.8 [expr {$y_sp - 0.1}] 15.59 0.2
    paint::hline metal1 15.49 59.9 60.8 0.2

    puts "th: wiring the supplies"

    # Draw the rails
    paint::rect metal3 0 0 $width 1.0
    paint::rect metal3 0 [expr {$height - 1.0}] $width $height

    # Tie the switch substrate ring to vss
    foreach x {2.0 4.5} {th::tie $x 0.55}

    # Tie the pair's ring, and the hold capacitor's bottom plate, to vss
    th::tie 24.0 [expr {$ring_bottom + 0.25}]
    th::riser 24.0 $vss_y [expr {$ring_bottom + 0.25}]
    paint::rect metal5 27.2 19.5 28.3 21.5
    paint::via via4 27.9 20.5 0.4
    paint::rect metal4 27.13 20.3 28.1 20.7
    paint::via via3 27.33 20.5
    th::tie 27.33 20.5

    # Tie the output ring to vss
    th::tie 53.09 $y_vss
    th::riser 53.09 $vss_y $y_vss

    # Tie the switch NWell to vdd
    set y_well_tie [expr {$nwell_top - 0.87}]
    th::tie 10.5 $y_well_tie
    th::riser 10.5 $y_well_tie $vdd_y

    # Tie the mirror NWell and the sources to vdd
    th::tie 50.9 25.33
    th::riser 50.9 $y_vdd $vdd_y
    th::via3 50.9 25.33

    puts "th: labelling the ports"

    # Label the ports in the schematic's order
    set ports [list \
        vo 0 [expr {$y_vo - 0.15}] 1.0 [expr {$y_vo + 0.15}] \
        out [expr {$width - 1.0}] [expr {$y_out - 0.15}] $width [expr {$y_out + 0.15}] \
        fb [expr {$width - 1.0}] [expr {$y_fb - 0.15}] $width [expr {$y_fb + 0.15}] \
        trk 0 [expr {$y_trk - 0.15}] 1.0 [expr {$y_trk + 0.15}] \
        trkb 0 [expr {$y_trkb - 0.15}] 1.0 [expr {$y_trkb + 0.15}] \
        lp [expr {$width - 1.0}] [expr {$y_lp - 0.15}] $width [expr {$y_lp + 0.15}] \
        vbn [expr {$width - 1.0}] [expr {$y_vbn - 0.15}] $width [expr {$y_vbn + 0.15}] \
        vbc [expr {$width - 1.0}] [expr {$y_vbc - 0.15}] $width [expr {$y_vbc + 0.15}] \
        vdd 0 [expr {$height - 1.0}] $width $height \
        vss 0 0 $width 1.0]
    paint::label_ports th $ports metal3
}

# Write the layout
set root [pwd]
file mkdir build/layout
file mkdir build/layout/th
cd build/layout/th
file delete {*}[glob -nocomplain *.mag]
drc off
draw_th
select top cell
writeall force
gds write ../th.gds
puts "th: wrote [file normalize ../th.gds]"
cd $root
quit -noprompt
