namespace eval lismat::route {
    variable wire 0.4
    variable spacing 0.3

    # GDS layers that the routing keeps clear of
    variable gds_layers {metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 metal6 126/0 mim 36/0}
}

# lismat::block NAME -config CONFIG
#
# Draws a block by the floorplan in blocks/NAME/floorplan.tcl with the
# sizes that blocks/NAME/CONFIG.tcl sets in the variable CONFIG; a CONFIG
# that ends in .tcl is a path to such a file. The floorplan names the
# sizes it needs, and every one is checked before the first file is
# written.
proc lismat::block {name args} {
    variable root
    set blocks_root [file normalize [file join $root .. blocks]]
    set command lismat::block
    set options [parse_options $command {{-config text ""}} $args]
    set config [dict get $options config]
    set folder [file join $blocks_root $name]
    set floorplan [file join $folder floorplan.tcl]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || ![file readable $floorplan]} {
        set known [lmap path [glob -nocomplain -directory $blocks_root */floorplan.tcl] {file tail [file dirname $path]}]
        error "$command: no block '$name'; the blocks are [join [lsort $known] {, }]"
    }
    set sizes [block_config $command $folder $config]
    if {[file extension $config] eq ".tcl"} {
        set config [file rootname [file tail $config]]
    }

    namespace eval ::floorplan {}
    uplevel #0 [list source $floorplan]
    if {[info commands ::floorplan::${name}::draw] eq ""} {
        error "$command: $floorplan defines no ::floorplan::${name}::draw"
    }
    set missing {}
    foreach key [set ::floorplan::${name}::sizes] {
        if {![dict exists $sizes $key]} {
            lappend missing $key
        } elseif {![string is double -strict [dict get $sizes $key]]} {
            error "$command: $config gives $key as '[dict get $sizes $key]', which is no number"
        }
    }
    if {[llength $missing]} {
        error "$command: $config has no [join $missing {, }]; block $name needs them"
    }
    ::floorplan::${name}::draw $sizes
    return [file join [output] $name.gds]
}

# the dict of sizes that a configuration file sets, or a clear error
proc lismat::block_config {command folder config} {
    if {[file extension $config] eq ".tcl"} {
        set path [file normalize $config]
        set config [file rootname [file tail $path]]
        if {![file readable $path]} {
            error "$command: the configuration $path is missing"
        }
    } else {
        set path [file join $folder $config.tcl]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $config]} {
        error "$command: '$config' is no configuration name"
    }
    if {![file readable $path]} {
        set known {}
        foreach file [glob -nocomplain -directory $folder *.tcl] {
            set other [file rootname [file tail $file]]
            set channel [open $file]
            set text [read $channel]
            close $channel
            if {[regexp -line "^set $other " $text]} {
                lappend known $other
            }
        }
        error "$command: no configuration $config in [file tail $folder]; the configurations are [join [lsort $known] {, }]"
    }
    set reader [interp create -safe]
    set status [catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        $reader eval $text
        $reader eval [list set $config]
    } sizes]
    interp delete $reader
    if {$status} {
        error "$command: $path could not be read as a configuration: $sizes"
    }
    if {[catch {dict size $sizes}] || [dict size $sizes] == 0} {
        error "$command: $path sets $config to no list of names and sizes"
    }
    return $sizes
}

# Boxes of some layers of a cell's GDS, flattened, in the cell's own um
proc lismat::route::gds_boxes {path layers} {
    variable gds_layers
    if {![file readable $path]} {
        error "lismat::route: $path is missing; the cell must be drawn first"
    }
    set wanted {}
    foreach layer $layers {
        lappend wanted "[dict get $gds_layers $layer]=$layer"
    }
    if {[catch {::lismat::draw::klayout gds_boxes.py [list path $path wanted [join $wanted ,]]} text]} {
        error "lismat::route: the boxes of $path could not be read: $text"
    }
    set boxes {}
    foreach line [split $text \n] {
        if {[llength $line] == 5 && [lindex $line 0] in $layers} {
            dict lappend boxes [lindex $line 0] [lrange $line 1 4]
        }
    }
    return $boxes
}

# one more entry in the list under two keys
proc lismat::route::add {state key sub value} {
    set list {}
    if {[dict exists $state $key $sub]} {
        set list [dict get $state $key $sub]
    }
    lappend list $value
    dict set state $key $sub $list
    return $state
}

proc lismat::route::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc lismat::route::grow {box by} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

proc lismat::route::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 - 1e-6 && $bx1 < $ax2 - 1e-6 && $ay1 < $by2 - 1e-6 && $by1 < $ay2 - 1e-6}
}

proc lismat::route::union {boxes} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# A placed subcell: origin, bounding box, port labels and the metal that
# the routing must keep clear of, all in the parent's um. The lower left
# corner of the subcell's bounding box goes to {x y}.
proc lismat::route::place {state cell x y {layers {metal2 metal3}}} {
    lassign [::lismat::cell_bbox $cell] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set ports [dict get $::lismat::drawn $cell ports]
    set labels {}
    dict for {port place} [::lismat::cell_labels $cell $ports] {
        lassign $place layer box
        dict set labels $port [list $layer [shift $box $dx $dy]]
    }
    magic::load [dict get $state name]
    ::lismat::draw::place $cell $dx $dy
    set boxes [gds_boxes [file join [::lismat::output] $cell.gds] $layers]
    dict for {layer list} $boxes {
        foreach box $list {
            set state [add $state obstacles $layer [shift $box $dx $dy]]
        }
    }

    dict set state cells $cell [dict create box [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]] labels $labels]
    return $state
}

# A label may mark only a piece of its strap, so each Metal2 port of a
# placed cell takes the whole width of the metal under it, at the
# label's height.
proc lismat::route::widen {state cell} {
    dict for {port entry} [dict get $state cells $cell labels] {
        lassign $entry layer box
        if {$layer ne "metal2" || ![dict exists $state obstacles metal2]} {
            continue
        }
        lassign $box lx1 ly1 lx2 ly2
        set cx [expr {($lx1 + $lx2) / 2.0}]
        set cy [expr {($ly1 + $ly2) / 2.0}]
        foreach metal [dict get $state obstacles metal2] {
            lassign $metal mx1 my1 mx2 my2
            if {$mx1 <= $cx && $cx <= $mx2 && $my1 <= $cy && $cy <= $my2 && $mx2 - $mx1 > $lx2 - $lx1} {
                set lx1 $mx1
                set lx2 $mx2
            }
        }
        dict set state cells $cell labels $port [list $layer [list $lx1 $ly1 $lx2 $ly2]]
    }
    return $state
}

proc lismat::route::cell_box {state cell} {
    dict get $state cells $cell box
}

proc lismat::route::label {state cell port} {
    dict get $state cells $cell labels $port
}

# A box of one net on one layer, kept for the clearance of later wires.
# Wires of the same net keep their spacing too, which leaves no notch.
proc lismat::route::paint {state net layer box} {
    ::lismat::draw::paint $layer {*}$box
    set state [add $state wires $layer [list $net $box]]
    return $state
}

proc lismat::route::clear {state net layer box} {
    variable spacing
    set grown [grow $box $spacing]
    if {[dict exists $state obstacles $layer]} {
        foreach other [dict get $state obstacles $layer] {
            if {[overlaps $grown $other]} {
                return 0
            }
        }
    }
    if {[dict exists $state wires $layer]} {
        foreach entry [dict get $state wires $layer] {
            lassign $entry owner other
            if {[overlaps $grown $other]} {
                return 0
            }
        }
    }
    return 1
}

# Metal3 from a port of a placed cell to the net's track in the channel.
# The column is the first position along the port, from its middle out,
# where the Metal3 and the pad keep their spacing.
proc lismat::route::drop {state net cell port track_y} {
    variable wire
    lassign [label $state $cell $port] layer box
    lassign $box x1 y1 x2 y2
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set half [expr {$wire / 2.0}]
    set middle [expr {($x1 + $x2) / 2.0}]
    set reach [expr {($x2 - $x1 - $wire) / 2.0}]
    if {$reach < -1e-6} {
        error "lismat::route: port $port of $cell is [format %.2f [expr {$x2 - $x1}]] um wide, too narrow for a via"
    }
    set low [expr {min($centre_y, $track_y) - $half}]
    set high [expr {max($centre_y, $track_y) + $half}]
    for {set step 0} {$step * 0.1 <= $reach + 1e-6} {incr step} {
        foreach sign {1 -1} {
            set x [::lismat::draw::snap [expr {$middle + $sign * $step * 0.1}]]
            set column [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
            set pad [list [expr {$x - $half}] [expr {$centre_y - $half}] [expr {$x + $half}] [expr {$centre_y + $half}]]
            if {![clear $state $net metal3 $column]} {
                continue
            }
            if {$layer eq "metal1" && ![clear $state $net metal2 $pad]} {
                continue
            }
            set cut [grow $pad -0.05]
            if {$layer eq "metal1"} {
                set state [paint $state $net metal1 $pad]
                ::lismat::draw::paint via1 {*}$cut
                set state [paint $state $net metal2 $pad]
            } elseif {$layer ne "metal2"} {
                error "lismat::route: port $port of $cell is on $layer; the router takes Metal1 and Metal2 ports"
            }
            ::lismat::draw::paint via2 {*}$cut
            set state [paint $state $net metal3 $column]
            set state [add $state columns $net $x]
            return $state
        }
    }
    set x [::lismat::draw::snap $middle]
    set column [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
    error "lismat::route: no free column for net $net at port $port of $cell; at its middle [blocker $state metal3 $column]"
}

# what keeps a box from being clear, for error messages
proc lismat::route::blocker {state layer box} {
    variable spacing
    set grown [grow $box $spacing]
    foreach key {obstacles wires} {
        if {![dict exists $state $key $layer]} {
            continue
        }
        foreach entry [dict get $state $key $layer] {
            set other [expr {$key eq "wires" ? [lindex $entry 1] : $entry}]
            if {[overlaps $grown $other]} {
                return "$layer {$box} meets [expr {$key eq "wires" ? "the wire of [lindex $entry 0]" : "a cell's"}] {$other}"
            }
        }
    }
    return "$layer {$box} is clear, so its pad is not"
}

# An empty cell to route in, and its routing state
proc lismat::route::start {name} {
    ::lismat::draw::new_cell $name
    dict create name $name obstacles {} wires {} columns {} columns5 {} tracks {} cells {}
}

# Every {cell port net} to the net's track in track (a dict of net and
# y). Narrow ports go first, as they have the fewest columns to choose from.
proc lismat::route::connect {state connections track} {
    set order {}
    foreach {cell port net} $connections {
        lassign [lindex [label $state $cell $port] 1] x1 - x2 -
        lappend order [list [expr {$x2 - $x1}] $cell $port $net]
    }
    foreach entry [lsort -real -index 0 $order] {
        lassign $entry - cell port net
        set state [drop $state $net $cell $port [dict get $track $net]]
    }
    return $state
}

# The net's Metal4 track over its columns, with a Via3 on each Metal3
# column and a Via4 on each Metal5 one; extra widens it to more x.
proc lismat::route::track {state net track_y {extra {}}} {
    variable wire
    set half [expr {$wire / 2.0}]
    set lower {}
    set upper {}
    if {[dict exists $state columns $net]} {
        set lower [dict get $state columns $net]
    }
    if {[dict exists $state columns5 $net]} {
        set upper [dict get $state columns5 $net]
    }
    set xs [concat $lower $upper $extra]
    if {![llength $xs]} {
        error "lismat::route: net $net has no column to its track"
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    set box [list $left [expr {$track_y - $half}] $right [expr {$track_y + $half}]]
    set state [paint $state $net metal4 $box]
    foreach x $lower {
        ::lismat::draw::paint via3 [expr {$x - $half + 0.05}] [expr {$track_y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$track_y + $half - 0.05}]
    }
    foreach x $upper {
        ::lismat::draw::paint via4 [expr {$x - $half + 0.05}] [expr {$track_y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$track_y + $half - 0.05}]
    }
    dict set state tracks $net $box
    return $state
}

# Metal5 from a point on a Metal4 wire to a track at track_y, with a Via4
# at the start; the track's Via4 comes with the track.
proc lismat::route::rise {state net x y track_y} {
    variable wire
    set half [expr {$wire / 2.0}]
    set column [list [expr {$x - $half}] [expr {min($y, $track_y) - $half}] [expr {$x + $half}] [expr {max($y, $track_y) + $half}]]
    if {![clear $state $net metal5 $column]} {
        error "lismat::route: the Metal5 column of $net at x = $x um is not clear"
    }
    ::lismat::draw::paint via4 [expr {$x - $half + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y + $half - 0.05}]
    set state [paint $state $net metal5 $column]
    set state [add $state columns5 $net $x]
    return $state
}

# A pad of a loose device: a bar of the terminal's own metal from {x y}
# out to a pad, kept as the device's port for drop. The pad is 1.6 um
# across the bar's end, so that drop has room to choose its column.
proc lismat::route::device_pad {state device port layer x y side length} {
    variable wire
    set half [expr {$wire / 2.0}]
    set across 0.8
    switch -- $side {
        left {
            set bar [list [expr {$x - $length}] [expr {$y - $half}] $x [expr {$y + $half}]]
            set pad [list [expr {$x - $length}] [expr {$y - $half}] [expr {$x - $length + 2 * $across}] [expr {$y + $half}]]
        }
        right {
            set bar [list $x [expr {$y - $half}] [expr {$x + $length}] [expr {$y + $half}]]
            set pad [list [expr {$x + $length - 2 * $across}] [expr {$y - $half}] [expr {$x + $length}] [expr {$y + $half}]]
        }
        up {
            set bar [list [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $length}]]
            set pad [list [expr {$x - $across}] [expr {$y + $length - $wire}] [expr {$x + $across}] [expr {$y + $length}]]
        }
        down {
            set bar [list [expr {$x - $half}] [expr {$y - $length}] [expr {$x + $half}] $y]
            set pad [list [expr {$x - $across}] [expr {$y - $length}] [expr {$x + $across}] [expr {$y - $length + $wire}]]
        }
        default {
            error "lismat::route: side $side is none of left, right, up and down"
        }
    }
    set state [paint $state $device $layer $bar]
    set state [paint $state $device $layer $pad]
    dict set state cells $device labels $port [list $layer $pad]
    return $state
}

# A device from the kit's Magic generator in its guard ring, with a pad
# for each terminal outside the ring: drain left, source right, gate up
# and body down, off the gate's line. The pads' box has its lower left corner at {left bottom}.
proc lismat::route::device {state name model parameters left bottom} {
    set out 1.0
    set parent [dict get $state name]
    set scratch lismat_device_scratch
    ::lismat::draw::new_cell $scratch
    magic::box values 0 0 0 0
    # Below 0.3 um the generator's source and drain Metal1 is under the
    # kit's least Metal1 area and its Via1 crowds the gate contacts, so
    # those are drawn here instead.
    set narrow [expr {[dict get $parameters w] < 0.3}]
    set own_vias {}
    if {$narrow} {
        set own_vias {viasrc 0 viadrn 0}
    }
    magic::gencell sg13g2::$model probe {*}$parameters {*}$own_vias guard 1 doports 1
    set cell [lindex [magic::cellname list children $scratch] 0]
    if {$cell eq ""} {
        error "lismat::route: the kit's $model generator drew no cell for $name"
    }
    lassign [::lismat::cell_bbox $cell] bx1 by1 bx2 by2
    set terminals [::lismat::cell_labels $cell {D S G B}]
    set x [::lismat::draw::snap [expr {$left + $out - $bx1}]]
    set y [::lismat::draw::snap [expr {$bottom + $out - $by1}]]
    magic::load $parent
    ::lismat::draw::place $cell $x $y

    set body [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]]
    set state [add $state obstacles metal2 $body]
    dict set state cells $name [dict create box [grow $body $out] labels {}]
    foreach {port layer side} {D metal2 left S metal2 right G metal2 up B metal1 down} {
        lassign [lindex [dict get $terminals $port] 1] px py
        if {$port eq "B"} {
            set px [expr {$px - ($bx2 - $bx1) / 4.0}]
        }
        set px [::lismat::draw::snap [expr {$x + $px}]]
        set py [expr {$y + $py}]
        if {$narrow && $port in {D S}} {
            set outward [expr {$side eq "left" ? -1 : 1}]
            set middle [expr {$px + $outward * 0.06}]
            set patch [list [expr {$middle - 0.15}] [expr {$py - 0.275}] [expr {$middle + 0.15}] [expr {$py + 0.275}]]
            set state [paint $state $name metal1 $patch]
            ::lismat::draw::paint via1 [expr {$middle - 0.145}] [expr {$py - 0.145}] [expr {$middle + 0.145}] [expr {$py + 0.145}]
            set px $middle
        }
        switch -- $side {
            left {set length [expr {$px - ($x + $bx1) + $out}]}
            right {set length [expr {($x + $bx2) - $px + $out}]}
            up {set length [expr {($y + $by2) - $py + $out}]}
            down {set length [expr {$py - ($y + $by1) + $out}]}
        }
        set state [device_pad $state $name $port $layer $px $py $side $length]
    }
    return $state
}

# a label on a box of metal in the current cell; index > 0 makes it a port
proc lismat::route::name {net layer box {index 0}} {
    if {$index > 0} {
        ::lismat::draw::port $net $layer $index {*}$box
    } else {
        ::lismat::draw::box {*}$box
        magic::label $net c $layer
    }
}
