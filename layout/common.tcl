# ----------------------------------------------------------------------
# common.tcl  drawing procs shared by the block layouts
# ----------------------------------------------------------------------

# Magic's internal grid is 5 nm
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
               [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# centred on the grid, so that rounding never trims a cut below its size
proc cut {kind x y} {
    set h [dict get {mcon 17 via1 26 via2 28 via3 32} $kind]
    set xc [u $x]
    set yc [u $y]
    box values [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    sky130::${kind}_draw
}

proc tie {x y} {
    cut mcon $x $y
    cut via1 $x $y
}

proc label_port {name layer x y index} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $index
}
