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
proc th::row {type name x y w l nf {strips 100}} {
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
        viasrc $strips viadrn $strips
    set pitch [expr {$l + 0.38}]
    set gate [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set node [expr {$k % 2 == 0 ? "D$k" : "S$k"}]
        anchor $name/$node [expr {$x + $x_strip + $k * $pitch}] $y
        anchor $name/G$k [expr {$x + $x_gate + $k * $pitch}] $gate
    }
}

# Grow a short-gate top pad upward to the Metal2 area minimum
proc th::pad {x y} {
    rect metal2 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.55}]
}

# Drop a short-gate pad on Metal2 to a Metal3 track below it
proc th::drop {x y track} {
    rect metal2 [expr {$x - 0.115}] [expr {$track - 0.15}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    via via2 $x $track
}

# Join a Metal1 source or drain strip to a Metal3 track
# The switches keep their strips on Metal1 alone, which halves the side
# coupling between vo and the hold node.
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
    # The phase tracks run below the switches and the hold track above them,
    # so that no phase net crosses the hold node.
    set ys 5.6
    set y_trkb 1.5
    set y_trk 2.1
    set y_vo 4.4
    set y_h 6.9
    set gate_low [expr {$ys - 2.22}]
    set gate_high [expr {$ys + 2.22}]

    # Place the NMOS switch and its dummy in a substrate ring
    paint::ring hvpsubdiff hvpsubdiffcont 0.3 0.3 6.6 [expr {$ys + 3.67}]
    th::row nmos ms1 1.6 $ys 4 0.45 2 0
    paint::nmos md1 4.645 $ys 4 0.45 0

    # Place the PMOS switch and its dummy in an NWell
    set nwell_top [expr {$ys + 5.29}]
    paint::rect nwell 7.6 0.3 19.7 $nwell_top
    paint::ring hvnsubdiff hvnsubdiffcont 8.22 0.92 19.08 [expr {$nwell_top - 0.62}]
    th::row pmos ms2 9.0 $ys 4 0.45 4 0
    th::row pmos md2 14.5 $ys 4 0.45 2 0

    # Set the strip and gate columns of the switches
    set pitch 0.83
    for {set k 0} {$k <= 2} {incr k} {set n1($k) [expr {1.75 + $k * $pitch}]}
    set d1_west 4.23
    set d1_east 5.06
    set d1_gate 4.645
    for {set k 0} {$k <= 4} {incr k} {set p2($k) [expr {9.77 + $k * $pitch}]}
    for {set k 0} {$k <= 2} {incr k} {set pd($k) [expr {15.27 + $k * $pitch}]}
    set g1 [list [expr {1.6 + 0.565}] [expr {1.6 + 0.565 + $pitch}]]
    set g2 {}
    for {set k 0} {$k < 4} {incr k} {lappend g2 [expr {9.0 + 1.185 + $k * $pitch}]}
    set gd [list [expr {14.5 + 1.185}] [expr {14.5 + 1.185 + $pitch}]]

    # Join vo on its track
    foreach x [list $n1(0) $n1(2) $p2(0) $p2(2) $p2(4)] {
        th::strip $x $y_vo
    }
    th::track $y_vo 0 $p2(4)

    # Join the hold node on its track
    foreach x [list $n1(1) $d1_west $d1_east $p2(1) $p2(3) $pd(0) $pd(1) $pd(2)] {
        th::strip $x $y_h
    }

    # Bring each gate down to its phase track, and grow the top pads
    foreach x $g1 {th::drop $x $gate_low $y_trk}
    th::drop $d1_gate $gate_low $y_trkb
    foreach x $g2 {th::drop $x $gate_low $y_trkb}
    foreach x $gd {th::drop $x $gate_low $y_trk}
    foreach x [concat $g1 [list $d1_gate] $g2 $gd] {th::pad $x $gate_high}
    th::track $y_trk 0 [lindex $gd 1]
    th::track $y_trkb 0 [lindex $g2 3]

    puts "th: placing the buffer pair"

    # Place the pair as dummy, M1, M2, M2, M1, dummy
    set ring_bottom [expr {$nwell_top + 0.88}]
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

    puts "th: placing the resistor and capacitors"

    # Place the nulling resistor along the bottom, turned on its side
    box values 29.5 1.76 29.5 1.76
    magic::gencell sg13g2::rppd rz w 0.5 l 31 bar 0
    select clear
    select cell rz
    rotate 90
    select clear
    set y_rz 2.57
    paint::anchor rz/R1 61.77 $y_rz
    paint::anchor rz/R2 30.21 $y_rz
    paint::anchor rz/B 29.5 $y_rz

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
    th::track $y_h $n1(1) $x_hold

    # Shield the open stretch of the hold track from below
    paint::rect metal2 17.5 5.7 28.0 7.5
    paint::via via2 24.0 5.95
    th::via3 24.0 5.95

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

    puts "th: wiring the nulling resistor"

    # Join the resistor's x end to the x track
    set x_rz_x 30.21
    paint::via metal2 $x_rz_x $y_rz 0.4
    paint::via via2 $x_rz_x $y_rz
    th::riser $x_rz_x $y_rz $y_x

    # Climb from the resistor's z end to the Miller capacitor's top plate
    set x_rz_z 61.77
    paint::via metal2 $x_rz_z $y_rz 0.4
    paint::via via2 $x_rz_z $y_rz
    th::via3 $x_rz_z $y_rz
    paint::via via4 $x_rz_z $y_rz 0.4
    paint::rect metal5 61.18 [expr {$y_rz - 0.82}] 62.82 [expr {$y_rz + 0.82}]
    paint::via via5 62.0 $y_rz 0.62
    paint::rect metal6 59.0 [expr {$y_rz - 0.82}] 62.82 9.2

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

    # Tie the resistor's ring to vss
    paint::via metal1 29.5 $y_rz 0.4
    th::tie 29.5 $y_rz
    paint::rect metal3 29.3 $vss_y 29.7 $y_rz

    # Tie the switch NWell to vdd
    set y_well_tie [expr {$nwell_top - 0.87}]
    th::tie 18.14 $y_well_tie
    th::riser 18.14 $y_well_tie $vdd_y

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
