namespace eval lismat::draw {
    variable grid 0.005
    variable shift {0 0}
}

# snap to the manufacturing grid
proc lismat::draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lismat::draw::box {x1 y1 x2 y2} {
    variable shift
    lassign $shift dx dy
    magic::box values [snap [expr {$x1 + $dx}]]um [snap [expr {$y1 + $dy}]]um [snap [expr {$x2 + $dx}]]um [snap [expr {$y2 + $dy}]]um
}

# offset in um added to every box until the next call
proc lismat::draw::translate {dx dy} {
    variable shift
    set shift [list $dx $dy]
}

proc lismat::draw::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# closed ring of width w whose outer edge is {x1 y1 x2 y2}
proc lismat::draw::ring {layer x1 y1 x2 y2 width} {
    paint $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring with contacts and Metal1; the contact ring sits 0.07 um inside
# the diffusion ring, as the kit's tap contact rule asks.
proc lismat::draw::tap_ring {type x1 y1 x2 y2 width} {
    set inset 0.07
    ring ${type} $x1 $y1 $x2 $y2 $width
    ring ${type}c [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] [expr {$width - 2 * $inset}]
    ring metal1 $x1 $y1 $x2 $y2 $width
}

# tap with contacts and Metal1 over one box, contacts inset as in tap_ring
proc lismat::draw::tap {type x1 y1 x2 y2} {
    set inset 0.07
    paint $type $x1 $y1 $x2 $y2
    paint ${type}c [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    paint metal1 $x1 $y1 $x2 $y2
}

# stacked vias from metal a to metal b over one box
proc lismat::draw::via_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        paint via$level $x1 $y1 $x2 $y2
    }
}

proc lismat::draw::port {name layer index x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
}

# empty edit cell of the given name; an older cell of that name is dropped
proc lismat::draw::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        magic::load lismat_scratch
        magic::cellname delete $name
    }
    magic::load $name
    magic::box values 0 0 0 0
    magic::select clear
}

# place a subcell with its origin at {x y}
proc lismat::draw::place {cell x y {orient ""}} {
    magic::box values 0 0 0 0
    set use [magic::getcell $cell child 0 0 parent [snap $x]um [snap $y]um]
    if {$orient ne ""} {
        magic::$orient
    }
    return $use
}

# GDS of a cell, with the kit's layers that magic leaves out added by KLayout
proc lismat::draw::write_gds {cell path} {
    magic::load $cell
    file delete $path
    magic::gds write $path
    if {![file exists $path]} {
        error "lismat: magic wrote no GDS for $cell at $path"
    }
    if {[catch {klayout gds_fix.py [list path $path]} text]} {
        file delete $path
        error "lismat: the GDS fix-up of $cell failed: $text"
    }
}

# One of lismat's KLayout scripts with its variables {name value ...};
# returns what it printed and fails where KLayout does.
proc lismat::draw::klayout {script variables} {
    set command [list klayout -zz]
    dict for {name value} $variables {
        lappend command -rd $name=$value
    }
    lappend command -r [file join $::lismat::root klayout $script]
    exec {*}$command 2>@1
}
