# Phase generator layout

source layout/paint.tcl
set paint::block clkgen
namespace eval clkgen {namespace path ::paint}

# Paint a vertical line of the given width
proc clkgen::vline {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Set the outline and the rows
# Row 1 has its NMOS on the bottom vss rail, row 2 is mirrored with its
# NMOS on the top vss rail, and both PMOS rows share the vdd rail and the
# NWell between them. Diffusion edges line up on the rail side.
namespace eval clkgen {
    variable height 26.4
    variable rail {1 0.5 vdd 13.8 2 25.9}
    variable edge_n {1 1.4 2 25.0}
    variable edge_p {1 12.9 2 14.7}
    variable side {1 1 2 -1}
    variable track_y
    array set track_y {}
    for {set k 1} {$k <= 7} {incr k} {
        set track_y(1,$k) [expr {3.85 + 0.6 * ($k - 1)}]
    }
    for {set k 1} {$k <= 5} {incr k} {
        set track_y(2,$k) [expr {20.15 + 0.6 * ($k - 1)}]
    }
    variable straps {}
    variable vias {}
}

# Place a one-finger hv MOS with its diffusion edge on the row's rail side
# The gate contacts stay on Metal1 so that Metal2 straps can pass them.
# The proc returns the device's centre y. A flipped device has its drain east of the gate.
proc clkgen::mos {type name x row w l flip} {
    variable edge_n
    variable edge_p
    variable side
    set s [dict get $side $row]
    if {$type eq "nmos"} {
        set yc [expr {[dict get $edge_n $row] + $s * $w / 2.0}]
    } else {
        set yc [expr {[dict get $edge_p $row] - $s * $w / 2.0}]
    }
    paint::mos $type $name $x $yc $w $l $flip viagate 0

    # Grow the gate contact on the rail side to the Metal1 minimum area
    set t [expr {($type eq "nmos" ? -1 : 1) * $s}]
    set inner [expr {$yc + $t * ($w / 2.0 + 0.115)}]
    set outer [expr {$yc + $t * ($w / 2.0 + 0.5)}]
    rect metal1 [expr {$x - 0.215}] [expr {min($inner, $outer)}] [expr {$x + 0.215}] [expr {max($inner, $outer)}]

    # Widen the drain and source contacts of a narrow device outwards to the Metal1 minimum area
    if {$w < 0.5} {
        foreach dir {-1 1} {
            set xc [expr {$x + $dir * ($l / 2.0 + 0.19)}]
            set xo [expr {$xc + $dir * 0.3}]
            rect metal1 [expr {min($xc, $xo)}] [expr {$yc - 0.105}] [expr {max($xc, $xo)}] [expr {$yc + 0.105}]
        }
    }
    return $yc
}

# Raise a drain or source strip on Metal2 to a rail or to a channel track
proc clkgen::strap {row x y net track} {
    variable rail
    variable track_y
    variable straps
    variable vias
    if {$net eq "vss"} {
        set target [dict get $rail $row]
    } elseif {$net eq "vdd"} {
        set target [dict get $rail vdd]
    } elseif {[dict exists $track $net]} {
        set target $track_y($row,[dict get $track $net])
    } else {
        return
    }
    set end [expr {$target + ($target > $y ? 0.15 : -0.15)}]
    vline metal2 $x $y $end
    lappend straps [list $row $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    if {$net eq "vss" || $net eq "vdd"} {
        via via1 $x $target
        via via2 $x $target
    } else {
        via via2 $x $target
        lappend vias [list $row $net $x]
    }
}

# Draw one column: an NMOS towards the row's vss rail, a PMOS towards vdd
# Each spec is {w l gate drain source}. Gates on one net are joined by a
# Metal1 line across the channel. An always-on pair (gate vdd on the NMOS,
# vss on the PMOS) takes its gates to the rails along Metal1 gutters.
# The proc returns the centre y of the NMOS and of the PMOS.
proc clkgen::column {name x row nspec pspec pflip track} {
    variable side
    variable straps
    variable vias
    variable track_y
    variable rail
    set s [dict get $side $row]
    lassign $nspec nw nl ng nd ns
    lassign $pspec pw pl pg pd ps
    set yn [mos nmos ${name}n $x $row $nw $nl 0]
    set yp [mos pmos ${name}p $x $row $pw $pl $pflip]

    # Strap each drain and source
    set first [llength $straps]
    strap $row [expr {$x - ($nl / 2.0 + 0.19)}] $yn $nd $track
    strap $row [expr {$x + ($nl / 2.0 + 0.19)}] $yn $ns $track
    set f [expr {$pflip ? 1 : -1}]
    strap $row [expr {$x + $f * ($pl / 2.0 + 0.19)}] $yp $pd $track
    strap $row [expr {$x - $f * ($pl / 2.0 + 0.19)}] $yp $ps $track

    # Find the gate contacts that face the channel
    set gn [expr {$yn + $s * ($nw / 2.0 + 0.22)}]
    set gp [expr {$yp - $s * ($pw / 2.0 + 0.22)}]
    if {$ng eq "vdd" && $pg eq "vss"} {
        set top [dict get $rail vdd]
        set bottom [dict get $rail $row]
        hline metal1 $gn [expr {$x - 1.1}] [expr {$x - 0.2}] 0.21
        vline metal1 [expr {$x - 0.95}] $gn $top 0.3
        hline metal1 $gp [expr {$x + 0.2}] [expr {$x + 1.1}] 0.21
        vline metal1 [expr {$x + 0.95}] $gp $bottom 0.3
        return [list $yn $yp]
    }
    if {$ng ne $pg} {
        error "clkgen: column $name has gates $ng and $pg"
    }
    vline metal1 $x $gn $gp 0.3
    if {$ng eq "vdd"} {
        set far [expr {$yp + $s * ($pw / 2.0 + 0.22)}]
        vline metal1 $x $far [dict get $rail vdd] 0.3
        return [list $yn $yp]
    }

    # Put the gate's via pad on the side that no strap crosses at the track
    set y $track_y($row,[dict get $track $ng])
    set east 0
    set west 0
    foreach item [lrange $straps $first end] {
        lassign $item r sx y1 y2
        if {$y + 0.15 + 0.21 > $y1 && $y - 0.15 - 0.21 < $y2} {
            if {$sx > $x} {set east 1} else {set west 1}
        }
    }
    if {$east && $west} {
        error "clkgen: column $name has straps on both sides of its gate pad"
    }
    set d [expr {$east ? -1 : 1}]
    rect metal1 [expr {$x - $d * 0.15}] [expr {$y - 0.15}] [expr {$x + $d * 0.25}] [expr {$y + 0.15}]
    via via1 [expr {$x + $d * 0.05}] $y
    rect metal2 [expr {$x - $d * 0.095}] [expr {$y - 0.15}] [expr {$x + $d * 0.405}] [expr {$y + 0.15}]
    via via2 [expr {$x + $d * 0.255}] $y
    lappend vias [list $row $ng [expr {$x + $d * 0.255}]]
    return [list $yn $yp]
}

# Join two facing drain or source strips of a stack on Metal2
proc clkgen::jumper {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 0.1}] [expr {$y + 0.15}]
}

# Draw a tie row: diffusion, contacts and a Metal1 rail
proc clkgen::tie {diffusion contact y x1 x2} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
}

# Draw a Metal3 track through every via that a net has in a row
# extra adds x positions the track must reach, such as riser landings.
proc clkgen::track {row net track {extra {}}} {
    variable vias
    variable track_y
    set xs $extra
    foreach item $vias {
        lassign $item r n x
        if {$r == $row && $n eq $net} {
            lappend xs $x
        }
    }
    if {[llength $xs] == 0} {
        error "clkgen: net $net has no via in row $row"
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    hline metal3 $track_y($row,[dict get $track $net]) $x1 $x2
    return [list $x1 $x2]
}

# Run a Metal4 riser between two Metal3 landings
proc clkgen::riser {x y1 y2} {
    vline metal4 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] 0.3
    via via3 $x $y1
    via via3 $x $y2
}

# Draw cell clkgen with its lower-left corner at the origin
proc draw_clkgen {} {
    variable clkgen::height
    variable clkgen::track_y
    units microns
    load clkgen
    box values -100 -100 300 300
    select area
    delete

    # Set the tracks of each row's channel
    set track1 {clk 1 gtrk 1 trkb 1 trk 1 gexc 1 exc_p 1 exc_pb 1 u1 1 u0 1
        clkn 2 xtrk 2 xexc 2 q1 2 q0 2
        ytrk 3 yexc 3 m1 3
        a 4 b 5 r1 6 r0 7}
    set track2 {nul 1 gref 1 ref_pb 1 ref_p 1 grst 1 rst 1 rstb 1 u3 1 u2 1
        nulb 2 xref 2 xrst 2 q3 2 q2 2
        b 3 yref 3 a 3 c 3 r3 3
        yrst 4 m2 4 r2 5}

    # Set the columns of row 1, west to east
    # Each entry gives the name, the distance from the previous column, the
    # NMOS and PMOS specs {w l gate drain source} and whether the PMOS drain
    # faces east.
    set row1 {
        i1   0   {1 0.45 clk clkn vss}       {2.5 0.45 clk clkn vdd}     0
        i2   1.6 {2 0.45 clkn a vss}         {5 0.45 clkn a vdd}         0
        ntka 1.6 {0.5 0.45 a gtrk vss}       {2.5 0.45 a strk vdd}       1
        ntkb 1.6 {0.5 0.45 b gtrk vss}       {2.5 0.45 b gtrk strk}      1
        stk  1.6 {0.5 0.45 gtrk xtrk vss}    {1.25 0.45 gtrk xtrk vdd}   0
        ttk  2.0 {0.5 0.45 vdd ytrk gtrk}    {1.25 0.45 vss ytrk gtrk}   0
        dtk  2.0 {0.5 0.45 ytrk trkb vss}    {1.25 0.45 ytrk trkb vdd}   0
        etk  1.6 {0.5 0.45 xtrk trk vss}     {1.25 0.45 xtrk trk vdd}    0
        nexa 1.6 {1 0.45 b gexc sexc}        {1.25 0.45 b gexc vdd}      0
        nexb 1.6 {1 0.45 vdd sexc vss}       {1.25 0.45 vdd gexc vdd}    0
        sex  1.6 {0.5 0.45 gexc xexc vss}    {1.25 0.45 gexc xexc vdd}   0
        tex  2.0 {0.5 0.45 vdd yexc gexc}    {1.25 0.45 vss yexc gexc}   0
        dex  2.0 {1 0.45 yexc exc_p vss}     {2.5 0.45 yexc exc_p vdd}   0
        eex  1.6 {1 0.45 xexc exc_pb vss}    {2.5 0.45 xexc exc_pb vdd}  0
        dc1  1.6 {2 0.45 u1 b vss}           {5 0.45 u1 b vdd}           0
        db1  1.6 {1 0.45 q1 u1 vss}          {2.5 0.45 q1 u1 vdd}        0
        da1  1.8 {0.3 1 r1 q1 vss}           {0.75 1 r1 q1 vdd}          0
        dc0  1.8 {2 0.45 u0 m1 vss}          {5 0.45 u0 m1 vdd}          0
        db0  1.6 {1 0.45 q0 u0 vss}          {2.5 0.45 q0 u0 vdd}        0
        da0  1.8 {0.3 1 r0 q0 vss}           {0.75 1 r0 q0 vdd}          0
    }

    # Set the columns of row 2, west to east
    set row2 {
        nu   0   {1 0.45 nul nulb vss}       {2.5 0.45 nul nulb vdd}     0
        nrfa 1.6 {0.5 0.45 b gref vss}       {2.5 0.45 b sref vdd}       1
        nrfb 1.6 {0.5 0.45 nulb gref vss}    {2.5 0.45 nulb gref sref}   1
        srf  1.6 {0.5 0.45 gref xref vss}    {1.25 0.45 gref xref vdd}   0
        trf  2.0 {0.5 0.45 vdd yref gref}    {1.25 0.45 vss yref gref}   0
        drf  2.0 {0.5 0.45 yref ref_pb vss}  {1.25 0.45 yref ref_pb vdd} 0
        erf  1.6 {0.5 0.45 xref ref_p vss}   {1.25 0.45 xref ref_p vdd}  0
        nrsa 1.6 {1 0.45 a grst srst}        {1.25 0.45 a grst vdd}      0
        nrsb 1.6 {1 0.45 c srst vss}         {1.25 0.45 c grst vdd}      0
        srs  1.6 {0.5 0.45 grst xrst vss}    {1.25 0.45 grst xrst vdd}   0
        trs  2.0 {0.5 0.45 vdd yrst grst}    {1.25 0.45 vss yrst grst}   0
        drs  2.0 {0.5 0.45 yrst rst vss}     {1.25 0.45 yrst rst vdd}    0
        ers  1.6 {0.5 0.45 xrst rstb vss}    {1.25 0.45 xrst rstb vdd}   0
        dc3  1.6 {2 0.45 u3 c vss}           {5 0.45 u3 c vdd}           0
        db3  1.6 {1 0.45 q3 u3 vss}          {2.5 0.45 q3 u3 vdd}        0
        da3  1.8 {0.3 1 r3 q3 vss}           {0.75 1 r3 q3 vdd}          0
        dc2  1.8 {2 0.45 u2 m2 vss}          {5 0.45 u2 m2 vdd}          0
        db2  1.6 {1 0.45 q2 u2 vss}          {2.5 0.45 q2 u2 vdd}        0
        da2  1.8 {0.3 1 r2 q2 vss}           {0.75 1 r2 q2 vdd}          0
    }

    puts "clkgen: placing the inverter rows"

    # Place both rows
    foreach row {1 2} columns [list $row1 $row2] track [list $track1 $track2] {
        set x 1.5
        foreach {name gap nspec pspec pflip} $columns {
            set x [expr {$x + $gap}]
            set at($name) $x
            set centre($name) [clkgen::column $name $x $row $nspec $pspec $pflip $track]
        }
    }
    set east [expr {$at(da0) + 1.5}]

    # Join the series nodes of the NAND and NOR stacks
    foreach {upper lower device} {ntka ntkb 1 nexa nexb 0 nrfa nrfb 1 nrsa nrsb 0} {
        clkgen::jumper [expr {$at($upper) + 0.415}] [expr {$at($lower) - 0.415}] \
            [lindex $centre($upper) $device]
    }

    puts "clkgen: drawing wells, ties and rails"

    # Draw the NWell under both PMOS rows and the ties
    paint::rect nwell 0.3 7.28 $east 20.32
    clkgen::tie hvnsubdiff hvnsubdiffcont 13.8 1.0 [expr {$east - 0.7}]
    paint::rect metal1 0.35 13.6 [expr {$east - 0.05}] 14.0
    clkgen::tie hvpsubdiff hvpsubdiffcont 0.5 0.3 $east
    clkgen::tie hvpsubdiff hvpsubdiffcont 25.9 0.3 $east

    # Draw the supply straps on Metal3
    set width 57.6
    paint::rect metal3 0 0 $width 1.0
    paint::rect metal3 0 [expr {$height - 1.0}] $width $height
    paint::rect metal3 0 13.3 $east 14.3

    puts "clkgen: placing the delay resistors and capacitors"

    # Place the four delay resistors as sixteen strips in one ring
    # Each resistor is four strips in series, so both of its ends are at
    # the bottom, where Metal2 risers take them up to the channels. The
    # strips stand 0.72 um apart, so that the resistor blocks added to the
    # GDS around each body keep their 0.31 um spacing.
    set rx 37.0
    box values $rx 0.46 $rx 0.46
    magic::gencell sg13g2::rppd rd w 0.5 l 23.5 bar 0 nx 16 res_spacing 0.72
    for {set k 0} {$k < 16} {incr k} {
        set sx($k) [expr {$rx + 0.81 + 1.22 * $k}]
        paint::anchor rd/R1_$k $sx($k) 25.23
        paint::anchor rd/R2_$k $sx($k) 1.17
    }
    paint::anchor rd/B [expr {($sx(0) + $sx(15)) / 2.0}] 0.46
    for {set n 0} {$n < 4} {incr n} {
        set k [expr {4 * $n}]
        foreach layer {metal1 metal2} {
            paint::hline $layer 25.23 $sx($k) $sx([expr {$k + 1}]) 0.29
            paint::hline $layer 1.17 $sx([expr {$k + 1}]) $sx([expr {$k + 2}]) 0.29
            paint::hline $layer 25.23 $sx([expr {$k + 2}]) $sx([expr {$k + 3}]) 0.29
        }
    }

    # Tie the resistor ring to both vss rails
    paint::rect metal1 [expr {$east - 0.1}] 0.35 [expr {$rx + 0.1}] 0.6
    paint::rect metal1 [expr {$east - 0.1}] 25.8 [expr {$rx + 0.1}] 26.05

    # Raise each resistor end to its track
    # Row 1 takes a, m1, b and the ends r0 and r1, row 2 takes m2 and the ends r2 and r3.
    set ends {0 1 a 3 1 r0 4 1 m1 7 1 r1 8 1 b 11 2 r2 12 2 m2 15 2 r3}
    foreach {k row net} $ends {
        set y $clkgen::track_y($row,[dict get [set track$row] $net])
        clkgen::vline metal2 $sx($k) 1.17 [expr {$y + 0.15}]
        paint::via via2 $sx($k) $y
        set reach($row,$net) $sx($k)
    }

    # Place the delay capacitors in a 2 x 2 array over the resistors
    # The bottom plates all sit on vss and join into one Metal5 sheet, which
    # shields each top plate from the wiring below.
    set side 10.0
    set pitch [expr {$side + 1.24}]
    set sheet_e [expr {$width - 1.26}]
    set cx(1) [expr {$sheet_e - 0.6 - $side / 2.0}]
    set cx(0) [expr {$cx(1) - $pitch}]
    set cy(0) [expr {($height - $pitch) / 2.0}]
    set cy(1) [expr {$cy(0) + $pitch}]
    set caps {cd0 0 0 r0 cd1 1 0 r1 cd2 0 1 r2 cd3 1 1 r3}
    foreach {name i j net} $caps {
        set half [expr {$side / 2.0 + 0.6}]
        box values [expr {$cx($i) - $half}] [expr {$cy($j) - $half}] [expr {$cx($i) - $half}] [expr {$cy($j) - $half}]
        magic::gencell sg13g2::cap_cmim $name w $side l $side
        paint::anchor $name/C1 $cx($i) $cy($j)
    }
    set sheet_w [expr {$cx(0) - $side / 2.0 - 0.6}]
    set sheet_s [expr {$cy(0) - $side / 2.0 - 0.6}]
    set sheet_n [expr {$cy(1) + $side / 2.0 + 0.6}]
    paint::rect metal5 $sheet_w $sheet_s $sheet_e $sheet_n

    # Bring each top plate out to a TopVia1 island beside the sheet
    # The island sits on its node's track, so one via stack joins them.
    set plates [list 0 1 r0 $sheet_w -1 1 1 r1 $sheet_e 1 0 2 r2 $sheet_w -1 1 2 r3 $sheet_e 1]
    foreach {i row net edge dir} $plates {
        set y $clkgen::track_y($row,[dict get [set track$row] $net])
        set xi [expr {$edge + $dir * 0.61}]
        set plate [expr {$cx($i) + $dir * ($side / 2.0 - 0.5)}]
        set outer [expr {$edge + $dir * 1.24}]
        paint::rect metal6 [expr {min($plate, $outer)}] [expr {$y - 0.82}] [expr {max($plate, $outer)}] [expr {$y + 0.82}]
        paint::via via5 $xi $y 0.62
        paint::via via4 $xi $y
        paint::via metal4 $xi $y 0.4
        paint::via via3 $xi $y
        set reach($row,$net) [list $reach($row,$net) $xi]
    }

    # Tie the sheet to the vss straps
    foreach x {38.5 50.5} {
        clkgen::vline metal4 $x 0.35 [expr {$sheet_s + 0.5}] 0.4
        paint::via via3 $x 0.5
        paint::via via4 $x [expr {$sheet_s + 0.3}]
        clkgen::vline metal4 $x [expr {$sheet_n - 0.5}] [expr {$height - 0.35}] 0.4
        paint::via via3 $x [expr {$height - 0.5}]
        paint::via via4 $x [expr {$sheet_n - 0.3}]
    }

    puts "clkgen: wiring the channels"

    # Set the Metal4 risers that take the outputs to the north edge
    # Each rises from its driver's drain strip, and exc_p and ref_p move
    # along their tracks, clear of a riser from the other row.
    set risers {}
    foreach {net row driver shift} {trkb 1 dtk 0 trk 1 etk 0 exc_p 1 dex 0.715 exc_pb 1 eex 0
        ref_pb 2 drf 0 ref_p 2 erf 0.615 rst 2 drs 0 rstb 2 ers 0} {
        lappend risers $net $row [expr {$at($driver) - 0.415 + $shift}]
    }
    foreach {net row x} $risers {
        set y $clkgen::track_y($row,[dict get [set track$row] $net])
        clkgen::vline metal4 $x [expr {$y - 0.15}] $height 0.3
        paint::via via3 $x $y
        set reach($row,$net) $x
        set pin($net) $x
    }
    # Set the risers that take a and b up to row 2
    set crossings [list a [expr {$at(nrsa) + 0.8}] b [expr {$at(nrfa) + 0.8}]]
    foreach {net x} $crossings {
        set y1 $clkgen::track_y(1,[dict get $track1 $net])
        set y2 $clkgen::track_y(2,[dict get $track2 $net])
        clkgen::riser $x $y1 $y2
        lappend reach(1,$net) $x
        lappend reach(2,$net) $x
    }
    set reach(1,clk) 0.25
    set reach(2,nul) 0.25

    # Check that no two risers on Metal4 come closer than their spacing
    set xs {}
    foreach {net row x} $risers {lappend xs $x}
    foreach {net x} $crossings {lappend xs $x}
    set xs [lsort -real $xs]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]] < 0.51} {
            error "clkgen: Metal4 risers at [lindex $xs [expr {$k - 1}]] and [lindex $xs $k] are too close"
        }
    }

    # Draw every track through its vias
    foreach row {1 2} {
        set track [set track$row]
        foreach {net index} $track {
            set extra {}
            if {[info exists reach($row,$net)]} {
                set extra [join $reach($row,$net)]
            }
            set span($row,$net) [clkgen::track $row $net $track $extra]
        }
    }

    # Check that nets sharing a track keep their spacing
    foreach row {1 2} {
        set track [set track$row]
        foreach {net index} $track {
            lassign $span($row,$net) a1 a2
            foreach {other j} $track {
                if {$other eq $net || $j != $index} continue
                lassign $span($row,$other) b1 b2
                if {$a1 < $b1 && $a2 + 0.21 > $b1} {
                    error "clkgen: $net and $other overlap on track $index of row $row"
                }
            }
        }
    }

    puts "clkgen: labelling the ports"

    # Label the ports in the schematic's order
    set clk_y $clkgen::track_y(1,[dict get $track1 clk])
    set nul_y $clkgen::track_y(2,[dict get $track2 nul])
    set ports [list \
        clk metal3 0 [expr {$clk_y - 0.15}] 1.0 [expr {$clk_y + 0.15}] \
        nul metal3 0 [expr {$nul_y - 0.15}] 1.0 [expr {$nul_y + 0.15}]]
    foreach net {rst rstb exc_p exc_pb ref_p ref_pb trk trkb} {
        lappend ports $net metal4 [expr {$pin($net) - 0.15}] [expr {$height - 1.0}] \
            [expr {$pin($net) + 0.15}] $height
    }
    lappend ports vdd metal3 0 13.3 $east 14.3 vss metal3 0 0 $width 1.0
    paint::label_ports clkgen $ports
}

# Write the layout
set root [pwd]
file mkdir build/layout
file mkdir build/layout/clkgen
cd build/layout/clkgen
file delete {*}[glob -nocomplain *.mag]
drc off
draw_clkgen
select top cell
writeall force
gds write ../clkgen.gds
puts "clkgen: wrote [file normalize ../clkgen.gds]"
cd $root
quit -noprompt
