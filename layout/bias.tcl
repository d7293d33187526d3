# Bias mirror layout

source layout/paint.tcl
set paint::block bias
namespace eval bias {namespace path ::paint}

# Place a one-finger hv NMOS centred on x with its active area from y up
# Its only gate contact is on the given side, top or bottom.
proc bias::nmos {name x y w l contact} {
    set active_x [expr {$x - $l / 2.0 - 0.34}]
    if {$contact eq "top"} {
        set inset 0.18
        set top 1
        set bottom 0
    } else {
        set inset 0.37
        set top 0
        set bottom 1
    }
    box values $active_x [expr {$y - $inset}] $active_x [expr {$y - $inset}]
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf 1 guard 0 \
        topc $top botc $bottom viagate 0
    set middle [expr {$y + $w / 2.0}]
    set drain [expr {$x - $l / 2.0 - 0.19}]
    set source [expr {$x + $l / 2.0 + 0.19}]
    anchor $name/D $drain $middle
    anchor $name/S $source $middle
    return [list $drain $source]
}

# Place an rppd strip of the kit's generator with its body from y to y + length
# The strip has a contact head at each end, 0.43 um beyond the body.
proc bias::strip {name x y length} {
    box values $x [expr {$y - 0.43}] $x [expr {$y - 0.43}]
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0 vias 0
    anchor $name/R1 [expr {$x + 0.25}] [expr {$y + $length + 0.28}]
    anchor $name/R2 [expr {$x + 0.25}] [expr {$y - 0.28}]
}

# Paint a contact head above the end of a resistor leg, as the generator draws it
proc bias::head {x y} {
    rect poly $x $y [expr {$x + 0.5}] [expr {$y + 0.43}]
    rect polycont [expr {$x + 0.07}] [expr {$y + 0.2}] [expr {$x + 0.43}] [expr {$y + 0.36}]
    rect metal1 [expr {$x + 0.02}] [expr {$y + 0.095}] [expr {$x + 0.48}] [expr {$y + 0.385}]
}

# Paint an rppd serpentine of an even number of legs with both heads on top
# The generator's own snake option draws a broken end contact, so the body
# is painted here with the generator's head geometry. Legs keep 0.4 um apart,
# where the SalBlock of one leg keeps 0.2 um from the head of the next and
# the EXTBlocks of neighbouring legs touch. Magic's length is the area over
# the width, legs plus the gaps that the bends span.
proc bias::serpentine {x y legs length pitch} {
    set top [expr {$y + $length}]
    for {set k 0} {$k < $legs} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        rect ppolyres $xk $y [expr {$xk + 0.5}] $top
        if {$k < $legs - 1} {
            if {$k % 2 == 0} {
                rect ppolyres $xk $y [expr {$xk + $pitch + 0.5}] [expr {$y + 0.5}]
            } else {
                rect ppolyres $xk [expr {$top - 0.5}] [expr {$xk + $pitch + 0.5}] $top
            }
        }
    }
    head $x $top
    head [expr {$x + ($legs - 1) * $pitch}] $top
}

proc draw_bias {} {
    set units_before [units]
    units microns
    load bias
    box values -100 -100 300 300
    select area
    delete

    # Set the outline
    set width 51.3
    set height 47.6

    puts "bias: placing the decoupling capacitors"

    # Place the vbn and vbc decoupling capacitors in one column
    # Each is 28 um by 22.3 um, the 0.94 pF of a 25 um square, so that the
    # column is no taller than the devices beside it. Their bottom plates
    # join into one vss plate.
    set cap_w 28.0
    set cap_l 22.3
    set cap_x 14.6
    set cap_y(vbn) 11.75
    set cap_y(vbc) 35.85
    paint::unit c1 $cap_x $cap_y(vbn) $cap_w $cap_l
    paint::unit c2 $cap_x $cap_y(vbc) $cap_w $cap_l
    paint::rect metal5 0 23.4 29.2 24.2

    # Tie the bottom plates to the vss strap by a tab east of the column
    # Via4 keeps 0.81 um from the MIM, so it sits on the tab.
    paint::rect metal5 29.1 1.6 30.4 2.8
    paint::via via4 30.0 2.2 0.4
    paint::vline metal4 30.0 0.3 2.5 0.6
    paint::via via3 30.0 0.6

    # Bring each top plate out east on TopMetal1 and down by a staggered stack
    foreach {net x4 y4 x3} [list vbn 30.3 10.15 30.3 vbc 31.4 33.85 31.4] {
        set y $cap_y($net)
        paint::rect metal6 28.0 [expr {$y - 1.0}] 31.8 [expr {$y + 1.0}]
        paint::via via5 30.8 $y 0.62
        paint::rect metal5 29.8 [expr {$y - 2.5}] 31.9 [expr {$y + 0.5}]
        paint::via via4 $x4 $y4 0.4
        set stack($net) [list $x3 [expr {$y4 - 0.3}]]
    }

    puts "bias: placing the resistors"

    # Set the resistor strips, each at 0.9 um pitch
    # R1 is one serpentine of 12 legs with a dummy strip on each side, R2
    # one of 2 legs with its own dummy on each side.
    set pitch 0.9
    set strip_x 31.2
    set leg_y 3.03
    set leg1 22.55
    set leg2 18.8
    for {set k 0} {$k < 18} {incr k} {
        set sx($k) [expr {$strip_x + $pitch * $k}]
    }

    # Draw the substrate ring around the resistors
    set ring_r 1.3
    set ring_r_top 27.31
    paint::ring psubdiff psubdiffcont 30.2 $ring_r 48.5 $ring_r_top

    # Paint R1 and R2 and place their dummies
    bias::serpentine $sx(1) $leg_y 12 $leg1 $pitch
    bias::serpentine $sx(15) $leg_y 2 $leg2 $pitch
    bias::strip rd1 $sx(0) $leg_y $leg1
    bias::strip rd2 $sx(13) $leg_y $leg1
    bias::strip rd3 $sx(14) $leg_y $leg2
    bias::strip rd4 $sx(17) $leg_y $leg2

    # Tie both ends of every dummy strip and the vss end of R1 to the ring
    foreach k {0 13} {
        set xc [expr {$sx($k) + 0.25}]
        paint::vline metal1 $xc [expr {$ring_r + 0.3}] [expr {$leg_y - 0.2}]
        paint::vline metal1 $xc [expr {$leg_y + $leg1 + 0.2}] [expr {$ring_r_top - 0.3}]
    }
    foreach k {14 17} {
        set xc [expr {$sx($k) + 0.25}]
        paint::vline metal1 $xc [expr {$ring_r + 0.3}] [expr {$leg_y - 0.2}]
        paint::vline metal1 $xc [expr {$leg_y + $leg2 + 0.2}] [expr {$ring_r_top - 0.3}]
    }
    paint::vline metal1 [expr {$sx(1) + 0.25}] [expr {$leg_y + $leg1 + 0.2}] [expr {$ring_r_top - 0.3}]

    # Set the tracks between the resistors and the NMOS
    set track(ibias) 27.5
    set track(vbn) 28.1
    set track(vx) 28.7

    # Raise the other resistor ends to their tracks
    foreach {k length net} [list 12 $leg1 vx 15 $leg2 vbn 16 $leg2 ibias] {
        set xc [expr {$sx($k) + 0.25}]
        set yc [expr {$leg_y + $length + 0.24}]
        paint::via via1 $xc $yc
        paint::riser $xc $yc $track($net) 0.3
    }

    puts "bias: placing the NMOS"

    # Draw the substrate ring around the NMOS
    # It reaches further east than the resistor ring, to hold the row of
    # six mirror devices and the switches of the low-power units.
    set ring_n 29.2
    set ring_n_top 38.6
    set ring_n_east 50.8
    paint::ring hvpsubdiff hvpsubdiffcont 30.2 $ring_n $ring_n_east $ring_n_top
    paint::vline metal1 30.45 [expr {$ring_r_top - 0.2}] [expr {$ring_n + 0.2}]

    # Set the NMOS rows, the cascodes and switches below and the vbn mirror above
    set lower 33.0
    set upper 34.5
    set line(vbc) 30.3
    set line(lp) 31.0
    set line(vbn) 37.4
    set d1_y 33.75

    # Place the mirror row, M1 centred between M1A and M1B, dummies at the ends
    # Every unit keeps the 2 um finger of the OTA's tail and sink units that
    # copy it. M3 takes the row's east end beside MD2. The dummies take their
    # gate contact below, where one Metal1 plate ties gate, drain and source
    # to the vss bar.
    foreach {name x w} {dn1 32.5 2 m1a 35.7 2 m1 38.9 2 m1b 42.1 2 dn2 45.3 2 m3 48.5 1} {
        set contact [expr {[string match dn* $name] ? "bottom" : "top"}]
        set strip($name) [bias::nmos $name $x $upper $w 2 $contact]
        set mirror_x($name) $x
        if {$contact eq "bottom"} {
            paint::rect metal1 [expr {$x - 1.34}] 33.6 [expr {$x + 1.34}] [expr {$upper + 0.3}]
        }
    }

    # Place the lower row, every device with its top at the row line
    # Each unit's switch sits under the unit's drain, and M3A's switch
    # faces M3A's drain. MD3 takes its gate contact above, under a plate
    # to the vss bar.
    set low_x(m5) 32.1
    set low_x(ms1a) [expr {[lindex $strip(m1a) 0] - 0.415}]
    set low_x(m2) 36.5
    set low_x(ms1b) [expr {[lindex $strip(m1b) 0] - 0.415}]
    set low_x(ms3a) 42.145
    set low_x(m3a) 44.57
    set low_x(dn3) 47.77
    foreach {name w l contact} {m5 0.5 1 bottom ms1a 1 0.45 bottom m2 2 1 bottom \
            ms1b 1 0.45 bottom ms3a 1 0.45 bottom m3a 1 2 bottom dn3 1 2 top} {
        set strip($name) [bias::nmos $name $low_x($name) [expr {$lower - $w}] $w $l $contact]
    }
    paint::rect metal1 [expr {$low_x(dn3) - 1.34}] [expr {$lower - 0.3}] [expr {$low_x(dn3) + 1.34}] 33.9

    # Tie the mirror and M3A sources to the vss bar between the rows
    paint::rect metal1 30.25 33.6 [expr {$ring_n_east - 0.05}] 33.9
    foreach name {m1a m1 m1b m3} {
        paint::vline metal1 [lindex $strip($name) 1] 33.6 [expr {$upper + 0.3}]
    }
    paint::vline metal1 [lindex $strip(m3a) 1] [expr {$lower - 0.3}] 33.9

    # Join M1's drain, the cascode's source and the switches' drains on d1
    paint::riser [lindex $strip(m1) 0] $upper $d1_y
    paint::riser [lindex $strip(m2) 1] $lower $d1_y
    foreach name {ms1a ms1b} {
        paint::riser [lindex $strip($name) 0] $lower $d1_y
    }
    paint::hline metal3 $d1_y [expr {[lindex $strip(ms1a) 0] - 0.15}] [expr {[lindex $strip(ms1b) 0] + 0.15}]

    # Join each added unit's drain to its switch below, across d1 on Metal2
    foreach {unit switch} {m1a ms1a m1b ms1b} {
        set x [lindex $strip($unit) 0]
        if {abs($x - [lindex $strip($switch) 1]) > 0.003} {
            error "bias: $switch is not under the drain of $unit"
        }
        paint::vline metal2 $x [expr {$lower - 0.5}] [expr {$upper + 0.5}] 0.26
    }

    # Bridge M3A's drain to its switch on Metal1
    set y [expr {$lower - 0.5}]
    paint::hline metal1 $y [expr {[lindex $strip(ms3a) 1] - 0.08}] [expr {[lindex $strip(m3a) 0] + 0.08}] 0.3

    # Wire the cascodes to ibias, vbc and vx
    paint::riser [lindex $strip(m2) 0] [expr {$lower - 2}] $track(ibias)
    paint::riser [lindex $strip(m5) 0] [expr {$lower - 0.5}] $line(vbc)
    paint::riser [lindex $strip(m5) 1] [expr {$lower - 0.5}] $track(vx)
    paint::gate $low_x(m2) [expr {$lower - 2 - 0.22}] $line(vbc)
    paint::gate $low_x(m5) [expr {$lower - 0.5 - 0.22}] $line(vbc)

    # Wire the switch gates to lp
    foreach name {ms1a ms1b ms3a} {
        paint::gate $low_x($name) [expr {$lower - 1 - 0.22}] $line(lp)
    }

    # Wire the mirror gates to vbn
    foreach name {m1a m1 m1b} {
        paint::gate $mirror_x($name) [expr {$upper + 2 + 0.22}] $line(vbn)
    }
    paint::gate $mirror_x(m3) [expr {$upper + 1 + 0.22}] $line(vbn)

    # Take M3A's gate down to the vbn track along R2's riser
    set x_m3a_gate [expr {$sx(15) + 0.25}]
    if {abs($x_m3a_gate - $low_x(m3a)) > 0.9} {
        error "bias: R2's riser at $x_m3a_gate misses the gate of M3A"
    }
    paint::vline metal1 $x_m3a_gate [expr {$lower - 1.8}] [expr {$lower - 1 - 0.22 + 0.08}]
    paint::via via1 $x_m3a_gate [expr {$lower - 1.65}]
    paint::vline metal2 $x_m3a_gate $track(vbn) [expr {$lower - 1.5}] 0.3

    puts "bias: placing the PMOS"

    # Draw the NWell and its tie ring
    set nwell 39.6
    set nwell_top 46.72
    paint::rect nwell 30.2 $nwell 51.26 $nwell_top
    paint::ring hvnsubdiff hvnsubdiffcont 30.82 [expr {$nwell + 0.62}] 50.64 [expr {$nwell_top - 0.62}]

    # Place M4 and M6 side by side between dummy fingers, all 2u/4u
    # The fingers share their diffusions, so the dummies are off devices
    # beside pg and vbc with their gates on vdd.
    set pmos_y 42.6
    set pmos_x 31.82
    box values [expr {$pmos_x - 0.62}] [expr {$pmos_y - 0.62}] [expr {$pmos_x - 0.62}] [expr {$pmos_y - 0.62}]
    magic::gencell sg13g2::sg13_hv_pmos mp w 2 l 4 nf 4 guard 0 topc 1 botc 1 conn_gates 0 viagate 0
    for {set k 0} {$k <= 4} {incr k} {
        set px($k) [expr {$pmos_x + 0.15 + 4.38 * $k}]
        set gx($k) [expr {$pmos_x + 2.34 + 4.38 * $k}]
    }
    paint::anchor mp/D0 $px(0) [expr {$pmos_y + 1.0}]
    paint::anchor mp/S1 $px(1) [expr {$pmos_y + 1.0}]
    paint::anchor mp/S3 $px(3) [expr {$pmos_y + 1.0}]
    paint::anchor mp/G3 $gx(3) [expr {$pmos_y + 2.22}]

    # Wire pg to M4's drain and both gates, and vbc to M6's drain
    set track(vbc) 41.2
    set track(pg) 41.8
    set track(vdd) 45.85
    paint::riser $px(1) $pmos_y $track(pg)
    paint::riser $px(3) $pmos_y $track(vbc)
    foreach k {1 2} {
        paint::gate $gx($k) [expr {$pmos_y - 0.22}] $track(pg)
    }
    paint::hline metal3 $track(pg) [expr {$px(1) - 0.15}] [expr {[lindex $strip(m3) 0] + 0.15}]
    paint::riser [lindex $strip(m3) 0] [expr {$upper + 1}] $track(pg)

    # Lift the drain of M3A's switch to pg on Metal4 over the mirror row
    set x [lindex $strip(ms3a) 0]
    set y [expr {$lower - 0.5}]
    paint::vline metal2 $x [expr {$y - 0.15}] [expr {$y + 0.15}] 0.26
    paint::via via2 $x $y
    paint::via metal3 $x $y 0.4
    paint::via via3 $x $y
    paint::vline metal4 $x [expr {$y - 0.15}] [expr {$track(pg) + 0.15}]
    paint::via via3 $x $track(pg)

    # Tie the sources and the dummy gates to the ring and the vdd track
    foreach k {0 2 4} {
        paint::riser $px($k) [expr {$pmos_y + 2}] $track(vdd)
    }
    foreach k {0 3} {
        paint::vline metal1 $gx($k) [expr {$pmos_y + 2.14}] [expr {$nwell_top - 0.9}]
    }
    set y_tie [expr {$nwell_top - 0.87}]
    paint::rect metal2 31.4 [expr {$y_tie - 0.2}] 50.06 [expr {$y_tie + 0.2}]
    paint::rect via1 31.5 [expr {$y_tie - 0.1}] 49.96 [expr {$y_tie + 0.1}]
    paint::rect via2 31.5 [expr {$y_tie - 0.1}] 49.96 [expr {$y_tie + 0.1}]
    paint::hline metal3 $track(vdd) 31.4 $width 0.6

    puts "bias: wiring the lines"

    # Run the tracks and lines to the stacks, the verticals and the ports
    set x_vbn 48.9
    set x_vbc 49.8
    paint::hline metal3 $track(ibias) [expr {[lindex $strip(m2) 0] - 0.15}] $width
    paint::hline metal3 $track(vbn) [expr {[lindex $stack(vbn) 0] - 0.15}] [expr {$x_vbn + 0.15}]
    paint::hline metal3 $track(vx) [expr {[lindex $strip(m5) 1] - 0.15}] [expr {$sx(12) + 0.4}]
    paint::hline metal3 $line(vbc) [expr {[lindex $strip(m5) 0] - 0.15}] [expr {$x_vbc + 0.15}]
    paint::hline metal3 $line(vbn) 35.55 $width
    paint::hline metal3 $track(vbc) [expr {[lindex $stack(vbc) 0] - 0.15}] $width

    # Join vbn and vbc across the NMOS rows on Metal4 by the east edge
    paint::vline metal4 $x_vbn [expr {$track(vbn) - 0.15}] [expr {$line(vbn) + 0.15}]
    paint::via via3 $x_vbn $track(vbn)
    paint::via via3 $x_vbn $line(vbn)
    paint::vline metal4 $x_vbc [expr {$line(vbc) - 0.15}] [expr {$track(vbc) + 0.15}]
    paint::via via3 $x_vbc $line(vbc)
    paint::via via3 $x_vbc $track(vbc)

    # Bring the capacitor stacks down to their lines
    lassign $stack(vbn) x y
    paint::vline metal4 $x $y [expr {$track(vbn) + 0.15}] 0.6
    paint::via via3 $x $track(vbn)
    lassign $stack(vbc) x y
    paint::vline metal4 $x $y [expr {$track(vbc) + 0.15}] 0.6
    paint::via via3 $x $track(vbc)

    # Bring lp from its port up the east edge to the switch gates
    set x_lp 50.6
    set track(lp) 24.0
    paint::hline metal3 $line(lp) [expr {$low_x(ms1a) - 0.15}] [expr {$x_lp + 0.15}]
    paint::hline metal3 $track(lp) [expr {$width - 1.0}] $width
    paint::vline metal4 $x_lp [expr {$track(lp) - 0.15}] [expr {$line(lp) + 0.15}]
    paint::via via3 $x_lp $track(lp)
    paint::via via3 $x_lp $line(lp)

    puts "bias: wiring the supplies"

    # Draw the vss strap and tie the rings to it
    paint::rect metal3 0 0 $width 1.2
    foreach x {33.0 46.0} {
        paint::vline metal2 $x 0.3 [expr {$ring_r + 0.4}] 0.6
        paint::via via1 $x [expr {$ring_r + 0.25}]
        paint::via via2 $x 0.6
    }

    puts "bias: labelling the ports"

    # Label the ports in the schematic's order
    set ports [list \
        ibias [expr {$width - 1.0}] [expr {$track(ibias) - 0.15}] $width [expr {$track(ibias) + 0.15}] \
        vbn [expr {$width - 1.0}] [expr {$line(vbn) - 0.15}] $width [expr {$line(vbn) + 0.15}] \
        vbc [expr {$width - 1.0}] [expr {$track(vbc) - 0.15}] $width [expr {$track(vbc) + 0.15}] \
        lp [expr {$width - 1.0}] [expr {$track(lp) - 0.15}] $width [expr {$track(lp) + 0.15}] \
        vdd [expr {$width - 1.0}] [expr {$track(vdd) - 0.3}] $width [expr {$track(vdd) + 0.3}] \
        vss 0 0 $width 1.2]
    paint::label_ports bias $ports metal3

    units {*}$units_before
}

# Write the layout
set root [pwd]
file mkdir build/layout/bias
cd build/layout/bias
file delete {*}[glob -nocomplain *.mag]
drc off
draw_bias
select top cell
writeall force
gds write ../bias.gds
puts "bias: wrote [file normalize ../bias.gds]"
cd $root
quit -noprompt
