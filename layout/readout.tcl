# Readout macro assembly

source layout/paint.tcl
set paint::block readout
namespace eval readout {
    namespace path ::paint
    variable frame
    variable size
    variable pins
    variable straps
    array set size {
        core {131.38 127.7}
        scnet {81.9 71.6}
        th {63.5 28.6}
        bias {51.3 47.6}
        clkgen {57.6 26.4}
    }
}

# Place a block with its lower-left corner at (x, y), turned a quarter clockwise or not
# Magic's turn of 90 is about the cell's origin, which then lands on the top-left corner.
proc readout::place {cell name x y turned} {
    variable size
    variable frame
    lassign $size($cell) width height
    box values 0 0 0 0
    if {$turned} {
        set id [getcell $cell 90 child 0 0 parent $x [expr {$y + $width}]]
    } else {
        set id [getcell $cell child 0 0 parent $x $y]
    }
    select clear
    select cell $id
    identify $name
    select clear
    set frame($name) [list $x $y $width $turned]
}

# Map a port rectangle of a block's own log into the macro and check it there
# The centre of the mapped rectangle is returned.
proc readout::pin {name port x1 y1 x2 y2} {
    variable frame
    lassign $frame($name) x y width turned
    if {$turned} {
        set rect [list [expr {$x + $y1}] [expr {$y + $width - $x2}] [expr {$x + $y2}] [expr {$y + $width - $x1}]]
    } else {
        set rect [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    lassign $rect a b c d
    anchor $name/$port $a $b
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# Join Metal3 and Metal4 at a point
proc readout::via3 {x y} {
    via metal3 $x $y 0.4
    via via3 $x $y
    via metal4 $x $y 0.4
}

# Join Metal4 and Metal5 at a point
proc readout::via4 {x y} {
    via via4 $x $y 0.4
}

# Tie a Metal3 end to the vss ring on Metal5
proc readout::vss_tie {x y} {
    via3 $x $y
    via4 $x $y
}

# Tie a Metal3 end to the vdd ring on TopMetal1
proc readout::vdd_tie {x y} {
    via3 $x $y
    via4 $x $y
    rect metal5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via via5 $x $y 0.62
}

# Run a Metal3 line down or up from a port into a via3 at a Metal4 track
proc readout::drop {x from track} {
    set low [expr {min($from, $track) - 0.15}]
    set high [expr {max($from, $track) + 0.15}]
    vline metal3 $x $low $high
    via3 $x $track
}

# Draw cell readout with its lower-left corner at the origin
proc readout::draw {} {
    variable pins
    variable straps
    units microns
    load readout -silent
    box values -100 -100 400 400
    select area
    delete

    puts "readout: placing the blocks"

    # Set the floorplan
    # The ring margin keeps the TopMetal1 ring 1.64 um from the blocks' own TopMetal1.
    set margin 5.5
    set gap 6.0
    set clk_x $margin
    set clk_y $margin
    set clk_east [expr {$clk_x + 26.4}]
    set clk_top [expr {$clk_y + 57.6}]
    set net_x $margin
    set net_y [expr {$clk_top + $gap}]
    set net_east [expr {$net_x + 71.6}]
    set net_top [expr {$net_y + 81.9}]
    set core_x 92.0
    set core_y [expr {$net_top - 127.7}]
    set bias_x [expr {$clk_east + 6.8}]
    set bias_y 11.5
    set th_x [expr {$core_x + 12.5}]
    set th_y $core_y
    set width [expr {$core_x + 131.38 + $margin}]
    set height [expr {$net_top + $margin}]

    # Place the blocks
    place clkgen xclkgen $clk_x $clk_y 1
    place scnet xscnet $net_x $net_y 1
    place bias xbias $bias_x $bias_y 1
    place core xcore $core_x $core_y 0
    place th xth $th_x $th_y 1

    # Check the ports from the blocks' logs
    foreach {name port x1 y1 x2 y2} {
        xclkgen clk 0 3.7 1 4.0
        xclkgen nul 0 20.0 1 20.3
        xclkgen rst 20.135 25.4 20.435 26.4
        xclkgen rstb 21.735 25.4 22.035 26.4
        xclkgen exc_p 22.45 25.4 22.75 26.4
        xclkgen exc_pb 23.335 25.4 23.635 26.4
        xclkgen ref_p 11.95 25.4 12.25 26.4
        xclkgen ref_pb 9.735 25.4 10.035 26.4
        xclkgen trk 12.935 25.4 13.235 26.4
        xclkgen trkb 11.335 25.4 11.635 26.4
        xclkgen vdd 0 13.3 35.6 14.3
        xclkgen vss 0 0 57.6 1.0
        xscnet sens 42.22 70.6 44.22 71.6
        xscnet vo 61.1 70.6 61.7 71.6
        xscnet exc 80.9 10.7 81.9 11.0
        xscnet vexh 81.3 25.4 81.9 25.7
        xscnet vexl 81.3 24.8 81.9 25.1
        xscnet rst 80.9 58.25 81.9 58.55
        xscnet rstb 80.9 41.25 81.9 41.55
        xscnet exc_p 80.9 17.35 81.9 17.65
        xscnet exc_pb 80.9 2.85 81.9 3.15
        xscnet ref_p 80.9 31.05 81.9 31.35
        xscnet ref_pb 80.9 18.55 81.9 18.85
        xscnet vdd 75.2 70.6 79.9 71.6
        xscnet vss 0 0 81.9 1.2
        xbias ibias 50.3 27.35 51.3 27.65
        xbias vbn 50.3 37.25 51.3 37.55
        xbias vbc 50.3 41.05 51.3 41.35
        xbias vdd 50.3 45.55 51.3 46.15
        xbias lp 50.3 23.85 51.3 24.15
        xbias vss 0 0 51.3 1.2
        xcore inp 0 110.64 1 110.94
        xcore inn 0 104.2 1 104.5
        xcore vo 39.8 108.79 40.8 109.29
        xcore t0 0 81.53 1 81.83
        xcore t1 0 93.91 1 94.21
        xcore t2 0 97.35 1 97.65
        xcore rst 0 68.55 1 68.85
        xcore rstb 0 69.15 1 69.45
        xcore vbn 0 102.9 1 103.2
        xcore vbc 0 100.46 1 100.76
        xcore vdd 38.0 126.51 47.38 127.7
        xcore vss 44.1 0 47.38 1.2
        xcore lp 51.23 0 51.53 1.0
        xth vo 0 4.25 1 4.55
        xth out 62.5 8.25 63.5 8.55
        xth fb 62.5 26.15 63.5 26.45
        xth trk 0 1.95 1 2.25
        xth trkb 0 1.35 1 1.65
        xth vbn 62.5 5.7 63.5 6.0
        xth vbc 62.5 12.14 63.5 12.44
        xth lp 62.5 13.85 63.5 14.15
        xth vdd 0 27.6 63.5 28.6
        xth vss 0 0 63.5 1.0
    } {
        set at($name/$port) [readout::pin $name $port $x1 $y1 $x2 $y2]
    }
    foreach key [array names at] {
        lassign $at($key) px($key) py($key)
    }

    puts "readout: wiring the phase nets"

    # Set the gap tracks and phase columns
    # Every track runs on Metal4 and every drop on Metal3, so that no two nets meet.
    for {set k 1} {$k <= 7} {incr k} {
        set track($k) [expr {$net_y - 0.6 - 0.7 * ($k - 1)}]
    }
    set k 0
    foreach name {exc_pb exc_p ref_pb rst rstb} {
        set column($name) [expr {$clk_east + 0.7 * [incr k]}]
    }
    set column(ref_p) $px(xscnet/ref_p)
    set column(trk) [expr {$column(ref_p) + 0.7}]
    set column(trkb) [expr {$column(ref_p) + 1.4}]

    # Raise the phase outputs to their tracks
    foreach {name k} {exc_pb 7 exc_p 5 ref_pb 6 rst 1 rstb 2 trk 3 trkb 4} {
        set y $py(xclkgen/$name)
        hline metal4 $y [expr {$clk_east - 0.5}] $column($name)
        via3 $column($name) $y
        drop $column($name) $y $track($k)
    }

    # Run ref_p straight up to the network
    set y $py(xclkgen/ref_p)
    hline metal4 $y [expr {$clk_east - 0.5}] $column(ref_p)
    via3 $column(ref_p) $y
    vline metal3 $column(ref_p) $y [expr {$net_y + 0.5}]

    # Drop the network's phase ports
    foreach {name k} {exc_pb 7 exc_p 5 ref_pb 6 rst 1 rstb 2} {
        set x $px(xscnet/$name)
        drop $x [expr {$net_y + 0.5}] $track($k)
        hline metal4 $track($k) $x $column($name)
    }

    # Run rst and rstb up the channel to the core
    set x_rst [expr {$net_east + 5.7}]
    set x_rstb [expr {$net_east + 4.9}]
    foreach {name k x via_x} [list rst 1 $x_rst [expr {$core_x - 0.4}] rstb 2 $x_rstb [expr {$core_x - 1.2}]] {
        set y $py(xcore/$name)
        hline metal4 $track($k) $column($name) $x
        via3 $x $track($k)
        drop $x $track($k) $y
        hline metal4 $y $x $via_x
        via3 $via_x $y
        hline metal3 $y $via_x [expr {$core_x + 0.5}]
    }

    # Run trk and trkb up beside th
    # The two drops are staggered, since their ports are only 0.6 um apart.
    set th_top [expr {$th_y + 63.5}]
    foreach {name k x rise} [list trk 3 [expr {$th_x - 1.0}] 1.3 trkb 4 [expr {$th_x - 1.7}] 0.6] {
        set y [expr {$th_top + $rise}]
        hline metal4 $track($k) $column($name) $x
        via3 $x $track($k)
        drop $x $track($k) $y
        hline metal4 $y $x $px(xth/$name)
        drop $px(xth/$name) [expr {$th_top - 0.5}] $y
    }

    puts "readout: wiring the drivers and the clock pins"

    # Take the drivers and clock inputs west
    foreach {block name k} {xscnet vexh 1 xscnet vexl 2 xclkgen nul 3 xscnet exc 4 xclkgen clk 5} {
        set x $px($block/$name)
        if {$block eq "xscnet"} {
            drop $x [expr {$net_y + 0.5}] $track($k)
        } else {
            drop $x [expr {$clk_top - 0.5}] $track($k)
        }
        hline metal4 $track($k) 0 $x
    }

    puts "readout: wiring sens and vref"

    # Bring sens down to Metal4
    set x_sens [expr {$net_east + 1.5}]
    set y_sens $py(xscnet/sens)
    set base [expr {$y_sens - 3.5}]
    rect metal7 [expr {$net_east - 1.0}] [expr {$y_sens - 1.0}] [expr {$x_sens + 1.0}] [expr {$y_sens + 1.0}]
    via via6 $x_sens $y_sens 1.9
    rect metal6 [expr {$x_sens - 1.0}] [expr {$base + 0.3}] [expr {$x_sens + 1.0}] [expr {$y_sens + 1.0}]
    via via5 $x_sens [expr {$base + 1.3}] 0.62
    rect metal5 [expr {$x_sens - 0.8}] [expr {$base + 0.4}] [expr {$x_sens + 0.8}] [expr {$base + 2.0}]
    via via4 $x_sens [expr {$base + 0.7}] 0.4

    # Run sens to its pin and to inn
    set y_inn $py(xcore/inn)
    set x_inn [expr {$core_x + 0.5}]
    vline metal4 $x_sens [expr {$base + 0.4}] $height 0.4
    hline metal4 $y_inn $x_sens $x_inn 0.4
    via3 $x_inn $y_inn

    # Shield sens from below
    rect metal3 [expr {$x_sens - 1.0}] $base [expr {$x_sens + 1.0}] [expr {$height - 0.35}]
    rect metal3 $x_sens [expr {$y_inn - 0.7}] [expr {$core_x - 0.3}] [expr {$y_inn + 0.7}]
    foreach x [list [expr {$x_sens - 0.7}] [expr {$x_sens + 0.7}]] {
        vss_tie $x [expr {$height - 0.75}]
    }

    # Run vref to inp
    set x_vref [expr {$core_x - 7.0}]
    set y_inp $py(xcore/inp)
    hline metal3 $y_inp $x_vref [expr {$core_x + 0.5}]
    vline metal3 $x_vref [expr {$y_inp - 0.15}] $height

    puts "readout: wiring the trims and the bias lines"

    # Take the core's lower ports south
    # The highest port turns south furthest west, so that no column crosses a port line.
    set k 0
    foreach name {vbn vbc t2 t1 t0} {
        set x [expr {$core_x - 5.0 + 0.8 * $k}]
        set column($name) $x
        incr k
        set y $py(xcore/$name)
        hline metal3 $y $x [expr {$core_x + 0.5}]
    }
    foreach name {t2 t1 t0} {
        vline metal3 $column($name) 0 [expr {$py(xcore/$name) + 0.15}]
    }

    # Join the bias lines along the bottom
    set y_line(vbn) [expr {$bias_y - 2.0}]
    set y_line(vbc) [expr {$bias_y - 2.7}]
    foreach name {vbn vbc} {
        set y $y_line($name)
        drop $px(xbias/$name) [expr {$bias_y + 0.5}] $y
        hline metal4 $y $px(xbias/$name) $px(xth/$name)
        drop $column($name) $py(xcore/$name) $y
        drop $px(xth/$name) [expr {$th_y + 0.5}] $y
    }

    # Take ibias to its pin
    vline metal3 $px(xbias/ibias) 0 [expr {$bias_y + 0.5}]

    # Run lp from its pin under the core to th and the bias cell
    set y_lp [expr {$bias_y - 3.4}]
    set x_lp $px(xcore/lp)
    vline metal3 $x_lp 0 [expr {$core_y + 0.5}]
    via3 $x_lp $y_lp
    hline metal4 $y_lp $px(xbias/lp) $x_lp
    drop $px(xbias/lp) [expr {$bias_y + 0.5}] $y_lp
    drop $px(xth/lp) [expr {$th_y + 0.5}] $y_lp

    puts "readout: wiring vo, out and fb"

    # Run vo_net to th and its stub
    set y_vo $py(xscnet/vo)
    set x_vo $px(xth/vo)
    hline metal4 $y_vo [expr {$net_east - 0.5}] [expr {$x_vo + 0.15}]
    vline metal4 $x_vo [expr {$th_top - 0.7}] $y_vo
    via3 $x_vo [expr {$th_top - 0.5}]
    via4 $x_vo $y_vo
    rect metal5 [expr {$x_vo - 0.3}] [expr {$y_vo - 0.3}] [expr {$x_vo + 1.6}] [expr {$y_vo + 0.3}]

    # Bring vo_amp down to face it
    set x_amp $px(xcore/vo)
    set x_riser [expr {$x_amp - 0.3}]
    set y_riser [expr {$py(xcore/vo) + 0.2}]
    via4 $x_riser $y_riser
    rect metal5 [expr {$x_riser - 0.3}] [expr {$y_vo - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_riser + 0.2}]
    rect metal5 [expr {$x_vo + 2.4}] [expr {$y_vo - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_vo + 0.3}]

    # Take out to its pin and toward fb
    set y_out [expr {$th_y - 7.3}]
    set x_out $px(xth/out)
    set x_fb $px(xth/fb)
    vline metal3 $x_out 0 [expr {$th_y + 0.5}]
    via3 $x_out $y_out
    hline metal4 $y_out $x_out [expr {$x_fb - 0.8}]

    # Bring fb down to face it
    drop $x_fb [expr {$th_y + 0.5}] [expr {$y_out + 1.2}]
    vline metal4 $x_fb [expr {$y_out - 0.15}] [expr {$y_out + 1.2}]

    puts "readout: wiring the supplies"

    # Draw the rings and the vdd tab
    foreach {layer inset band} {metal5 0 1.5 metal6 2.0 1.8} {
        set a $inset
        set b [expr {$inset + $band}]
        rect $layer $a $a [expr {$width - $a}] $b
        rect $layer $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
        rect $layer $a $a $b [expr {$height - $a}]
        rect $layer [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
    }
    rect metal6 2.0 0 5.0 3.8
    set vss_ring 0.75
    set vdd_ring 2.9

    # Tie the west vss rails
    foreach {x y} [list $clk_x 15.0 $clk_x 35.0 $clk_x 55.0 $net_x 85.0 $net_x 115.0 $net_x 145.0] {
        hline metal3 $y $vss_ring [expr {$x + 0.5}] 0.6
        vss_tie $vss_ring $y
    }

    # Tie vss at the bottom
    foreach {x top} [list [expr {$bias_x + 0.6}] $bias_y [expr {$th_x + 0.5}] $th_y \
            [expr {$core_x + 58.0}] $core_y [expr {$core_x + 93.0}] $core_y [expr {$core_x + 128.0}] $core_y] {
        vline metal3 $x $vss_ring [expr {$top + 0.5}] 0.6
        vss_tie $x $vss_ring
    }

    # Tie vdd at the bottom
    foreach {x top} [list $px(xbias/vdd) $bias_y [expr {$th_x + 28.1}] $th_y] {
        vline metal3 $x $vdd_ring [expr {$top + 0.5}] 0.6
        vdd_tie $x $vdd_ring
    }

    # Tie the core's vdd rail
    foreach dx {8.0 48.0 88.0 128.0} {
        set x [expr {$core_x + $dx}]
        vline metal3 $x [expr {$net_top - 0.5}] [expr {$height - $vdd_ring}] 0.6
        vdd_tie $x [expr {$height - $vdd_ring}]
    }

    # Strap the network's and the phase generator's vdd to the ring
    # The TopMetal1 strap crosses the network's lowest 14 um, which hold no Metal5 or TopMetal1.
    set y_strap [expr {$net_y + 4.4}]
    set x_tie [expr {$net_east - 1.6}]
    vdd_tie $x_tie $y_strap
    rect metal6 2.0 [expr {$y_strap - 1.0}] [expr {$x_tie + 0.82}] [expr {$y_strap + 1.0}]
    set x_rail $px(xclkgen/vdd)
    set y_rail $track(5)
    vline metal3 $x_rail [expr {$clk_top - 0.5}] $y_rail 0.4
    vdd_tie $x_rail $y_rail
    rect metal6 [expr {$x_rail - 1.0}] [expr {$y_rail - 0.82}] [expr {$x_rail + 1.0}] [expr {$y_strap + 1.0}]

    puts "readout: labelling the ports"

    # Label the ports in the schematic's order
    set pins [list \
        vdd metal6 2.0 0 5.0 3.8 \
        vss metal5 0 0 1.5 $height \
        clk metal4 0 [expr {$track(5) - 0.15}] 1.0 [expr {$track(5) + 0.15}] \
        ibias metal3 [expr {$px(xbias/ibias) - 0.15}] 0 [expr {$px(xbias/ibias) + 0.15}] 1.0 \
        vref metal3 [expr {$x_vref - 0.15}] [expr {$height - 1.0}] [expr {$x_vref + 0.15}] $height \
        vexh metal4 0 [expr {$track(1) - 0.15}] 1.0 [expr {$track(1) + 0.15}] \
        vexl metal4 0 [expr {$track(2) - 0.15}] 1.0 [expr {$track(2) + 0.15}] \
        t0 metal3 [expr {$column(t0) - 0.15}] 0 [expr {$column(t0) + 0.15}] 1.0 \
        t1 metal3 [expr {$column(t1) - 0.15}] 0 [expr {$column(t1) + 0.15}] 1.0 \
        t2 metal3 [expr {$column(t2) - 0.15}] 0 [expr {$column(t2) + 0.15}] 1.0 \
        nul metal4 0 [expr {$track(3) - 0.15}] 1.0 [expr {$track(3) + 0.15}] \
        lp metal3 [expr {$x_lp - 0.15}] 0 [expr {$x_lp + 0.15}] 1.0 \
        sens metal4 [expr {$x_sens - 0.2}] [expr {$height - 1.0}] [expr {$x_sens + 0.2}] $height \
        exc metal4 0 [expr {$track(4) - 0.15}] 1.0 [expr {$track(4) + 0.15}] \
        out metal3 [expr {$x_out - 0.15}] 0 [expr {$x_out + 0.15}] 1.0]
    set loops [list \
        vo_amp metal5 [expr {$x_vo + 2.4}] [expr {$y_vo - 0.3}] [expr {$x_vo + 3.4}] [expr {$y_vo + 0.3}] \
        vo_net metal5 [expr {$x_vo + 0.6}] [expr {$y_vo - 0.3}] [expr {$x_vo + 1.6}] [expr {$y_vo + 0.3}] \
        fb metal4 [expr {$x_fb - 0.15}] [expr {$y_out - 0.15}] [expr {$x_fb + 0.15}] [expr {$y_out + 0.85}]]
    label_ports readout [concat $pins $loops]

    # Keep the loop straps for tusqo
    set straps [list \
        metal5 [expr {$x_vo + 1.5}] [expr {$y_vo - 0.3}] [expr {$x_vo + 2.5}] [expr {$y_vo + 0.3}] \
        metal4 [expr {$x_fb - 0.9}] [expr {$y_out - 0.15}] $x_fb [expr {$y_out + 0.15}]]
}

# Draw cell tusqo: the readout with its loop nodes joined
proc readout::draw_top {} {
    variable pins
    variable straps
    load tusqo -silent
    box values -100 -100 400 400
    select area
    delete
    box values 0 0 0 0
    getcell readout child 0 0 parent 0 0

    # Join vo_amp to vo_net and fb to out
    foreach {layer x1 y1 x2 y2} $straps {
        paint::rect $layer $x1 $y1 $x2 $y2
    }

    # Label the pins again on the same rectangles
    foreach {name layer x1 y1 x2 y2} $pins {
        paint::rect $layer $x1 $y1 $x2 $y2
    }
    paint::label_ports tusqo $pins
}

# Write the layouts and the abstract
set root [pwd]
file mkdir build/layout/readout
cd build/layout/readout
file delete {*}[glob -nocomplain *.mag]
drc off
gds readonly true
foreach block {core scnet th bias clkgen} {
    gds read ../$block.gds
}
readout::draw
gds write ../readout.gds
puts "readout: wrote [file normalize ../readout.gds]"
readout::draw_top
gds write ../tusqo.gds
puts "readout: wrote [file normalize ../tusqo.gds]"
port vdd use power
port vss use ground
lef write ../tusqo.lef -hide
puts "readout: wrote [file normalize ../tusqo.lef]"
cd $root
quit -noprompt
