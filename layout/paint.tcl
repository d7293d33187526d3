# Painting helpers of the block layouts

namespace eval paint {
    variable block ""
}

# Paint a rectangle in microns
proc paint::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a square via area centred on a point
proc paint::via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint a horizontal line of the given width
proc paint::hline {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Paint a vertical line of the given width
proc paint::vline {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Stop when a generator pin is not where the wiring expects it
# findlabel leaves the box where it was when the label is missing, so
# the box is first parked far outside the cell.
proc paint::anchor {pin x y} {
    variable block
    box values -1000 -1000 -1000 -1000
    findlabel $pin
    lassign [box values] px py
    if {abs($px - $x) > 0.003 || abs($py - $y) > 0.003} {
        error "$block: $pin is at ($px, $py), expected ($x, $y)"
    }
}

# Paint a tie ring 0.5 um wide inside the given outline
proc paint::ring {diffusion contact x1 y1 x2 y2} {
    foreach {inset layer} [list 0 $diffusion 0.1 $contact 0.05 metal1] {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set e [expr {0.5 - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $e}]
        rect $layer $a [expr {$d - $e}] $c $d
        rect $layer $a $b [expr {$a + $e}] $d
        rect $layer [expr {$c - $e}] $b $c $d
    }
}

# Place a one-finger hv MOS centred on (x, y), drain west or flipped east
# Generator options beyond the fixed ones follow as extra arguments.
proc paint::mos {type name x y w l flip args} {
    if {$type eq "nmos"} {
        set dx 0.34
        set dy 0.37
    } else {
        set dx 0.96
        set dy 0.62
    }
    box values [expr {$x - $l / 2.0 - $dx}] [expr {$y - $w / 2.0 - $dy}] \
        [expr {$x - $l / 2.0 - $dx}] [expr {$y - $w / 2.0 - $dy}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 topc 1 botc 1 {*}$args
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set side [expr {$flip ? 1 : -1}]
    anchor $name/D [expr {$x + $side * ($l / 2.0 + 0.19)}] $y
    anchor $name/S [expr {$x - $side * ($l / 2.0 + 0.19)}] $y
    anchor $name/G $x [expr {$y + $w / 2.0 + 0.22}]
}

# Place a one-finger hv nmos centred on (x, y), drain west
# With strips 0 its source and drain stay on Metal1.
proc paint::nmos {name x y w l {strips 100}} {
    mos nmos $name $x $y $w $l 0 viasrc $strips viadrn $strips
}

# Place a one-finger hv pmos centred on (x, y), drain west or flipped east
proc paint::pmos {name x y w l {flip 0}} {
    mos pmos $name $x $y $w $l $flip
}

# Place a cap_cmim of w across and l high, square unless l is given, with its Metal5 plate centred on (x, y)
proc paint::unit {name x y w {l ""}} {
    if {$l eq ""} {
        set l $w
    }
    set half_x [expr {$w / 2.0 + 0.6}]
    set half_y [expr {$l / 2.0 + 0.6}]
    box values [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x - $half_x}] [expr {$y - $half_y}]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    anchor $name/C1 $x $y
    anchor $name/C2 [expr {$x + $w / 2.0 + 0.1}] $y
}

# Raise a strip or pad on Metal2 to a Metal3 track, up or down
proc paint::riser {x y track {width 0.2}} {
    set low [expr {min($y, $track) - 0.15}]
    set high [expr {max($y, $track) + 0.15}]
    vline metal2 $x $low $high $width
    via via2 $x $track
}

# Run a gate contact on Metal1 to a Metal3 line, up or down
proc paint::gate {x ygate line} {
    if {$line > $ygate} {
        vline metal1 $x [expr {$ygate - 0.08}] [expr {$line + 0.15}]
    } else {
        vline metal1 $x [expr {$line - 0.15}] [expr {$ygate + 0.08}]
    }
    via via1 $x $line
    via metal2 $x $line 0.4
    via via2 $x $line
}

# Label the ports in order and report each one
# Entries are name layer x1 y1 x2 y2, or name x1 y1 x2 y2 on the given layer.
proc paint::label_ports {prefix ports {layer ""}} {
    set n 0
    set fields [expr {$layer eq "" ? {name layer x1 y1 x2 y2} : {name x1 y1 x2 y2}}]
    foreach $fields $ports {
        box values $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr n]
        puts [format "%s: port %-6s %s %.3f %.3f %.3f %.3f" $prefix $name $layer $x1 $y1 $x2 $y2]
    }
}
