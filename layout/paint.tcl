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
