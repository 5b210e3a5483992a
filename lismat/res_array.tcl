namespace eval lismat {
    # resistors that res_array draws, with the kit's smallest width and length in um
    variable res_devices {
        rppd {generator sg13g2::rppd wmin 0.5 lmin 0.5}
    }
    variable kit_resistors {rppd rhigh rsil}
}

proc lismat::res_array {name args} {
    variable res_devices
    variable kit_resistors
    set command "lismat::res_array"
    set spec {
        {-dev word rppd}
        {-w number 1.0}
        {-l number 12}
        {-segments text 8}
        {-dummies count 2}
        {-guard {ptap none} ptap}
    }

    # everything is checked before the first file is written
    cell_name $command $name
    set options [parse_options $command $spec $args]
    set device [check_device $command "a resistor" [dict get $options dev] [dict keys $res_devices] $kit_resistors]
    set width [format %g [dict get $options w]]
    set length [format %g [dict get $options l]]
    foreach {option value limit} [list -w $width wmin -l $length lmin] {
        set minimum [dict get $res_devices $device $limit]
        if {$value < $minimum} {
            error "$command: $option $value is below the kit's minimum of $minimum um for $device"
        }
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$command: $option $value is off the 0.005 um grid"
        }
    }
    set segments [res_segments $command [dict get $options segments]]
    if {[llength $segments] > 4} {
        error "$command: -segments [join $segments :] has [llength $segments] resistors; res_array routes at most 4"
    }
    set order [res_order $command $segments]

    set ports {}
    foreach index [lsearch -all $segments *] {
        set letter [string index ABCD $index]
        lappend ports ${letter}1 ${letter}2
    }
    lappend ports VSS

    set dummies [dict get $options dummies]
    set instances [res_instances $device $width $length $segments $order $dummies]
    set netlist [netlist::subcircuit $name $ports $instances lismat::res_array]
    set cdl [netlist::cdl $name $ports $instances lismat::res_array]
    set outdir [output]
    draw_res_array $name $device $width $length $segments $order $dummies $ports [dict get $options guard]

    draw::write_gds $name [file join $outdir $name.gds]
    netlist::write [file join $outdir $name.spice] $netlist
    netlist::write [file join $outdir $name.cdl] $cdl
    return [register $name $ports VSS]
}

# "8" is one resistor of eight segments; "8:100" interleaves two
proc lismat::res_segments {command text} {
    if {[regexp {^[1-9][0-9]{0,3}$} $text]} {
        return [list [scan $text %d]]
    }
    if {[string first : $text] < 0} {
        error "$command: -segments expects a count above zero such as 8, or counts joined by ':' such as 8:100, got '$text'"
    }
    return [parse_ratio $command -segments $text]
}

# Order of the active segments along the row, one group index a segment.
# Mirror symmetry through the row's centre gives every resistor the same
# centroid; a single resistor is just a row.
proc lismat::res_order {command segments} {
    set total [tcl::mathop::+ {*}$segments]
    if {[llength $segments] == 1} {
        return [lrepeat $total 0]
    }
    set order [lrepeat $total -1]
    foreach unit [place::centroid $command 1 $total $segments] {
        lassign $unit group row column
        lset order $column $group
    }
    res_check_order $segments $order
    return $order
}

# fails unless every resistor of an order has its centroid on the row's centre
proc lismat::res_check_order {segments order} {
    place::check_row $segments $order
}

# Segment positions of each resistor in row order, as {group {position ...}}
proc lismat::res_chains {order dummies} {
    set chains {}
    set position $dummies
    foreach group $order {
        dict lappend chains $group $position
        incr position
    }
    return $chains
}

proc lismat::res_netlist {name device width length segments order dummies ports} {
    set instances [res_instances $device $width $length $segments $order $dummies]
    return [netlist::subcircuit $name $ports $instances lismat::res_array]
}

proc lismat::res_instances {device width length segments order dummies} {
    set parameters [list w ${width}u l ${length}u]
    set instances {}
    set chains [res_chains $order $dummies]
    for {set group 0} {$group < [llength $segments]} {incr group} {
        set letter [string index ABCD $group]
        set count [llength [dict get $chains $group]]
        for {set index 1} {$index <= $count} {incr index} {
            set left [expr {$index == 1 ? "${letter}1" : "${letter}_$index"}]
            set right [expr {$index == $count ? "${letter}2" : "${letter}_[expr {$index + 1}]"}]
            lappend instances [list R$letter$index $device [list $left $right VSS] $parameters]
        }
    }
    for {set index 1} {$index <= 2 * $dummies} {incr index} {
        lappend instances [list RD$index $device {VSS VSS VSS} $parameters]
    }
    return $instances
}

# One segment from the kit's magic generator, without contact bars (bar 0)
# and without vias on the heads; returns its cell and head height.
proc lismat::res_unit {device width length} {
    variable res_devices
    set generator [dict get $res_devices $device generator]
    set scratch lismat_${device}_scratch
    draw::new_cell $scratch
    magic::box values 0 0 0 0
    magic::gencell $generator lismat_unit w $width l $length nx 1 m 1 guard 0 bar 0 vias 0 doports 0
    set cell [lindex [magic::cellname list children $scratch] 0]
    magic::load $cell
    magic::select top cell
    lassign [magic::box values] x1 y1 x2 y2
    set head [expr {(($y2 - $y1) - $length) / 2.0}]
    return [list cell $cell x1 $x1 y1 $y1 x2 $x2 y2 $y2 head $head]
}

proc lismat::draw_res_array {name device width length segments order dummies ports guard} {
    set unit [res_unit $device $width $length]
    foreach key {x1 y1 x2 y2 head} {
        set $key [dict get $unit $key]
    }
    set cell_width [expr {$x2 - $x1}]
    set pitch [expr {$cell_width + 0.8}]
    set total [expr {[llength $order] + 2 * $dummies}]
    set groups [llength $segments]
    set top_head_y1 [expr {$y2 - $head}]

    set stub 0.4
    set track_width 0.4
    set track_pitch 0.8
    set top_track0 [expr {$y2 + 0.5}]
    set bottom_track0 [expr {$y1 - 0.5 - $track_width}]
    set top_edge [expr {$top_track0 + ($groups - 1) * $track_pitch + $track_width}]
    set bottom_edge [expr {$bottom_track0 - ($groups - 1) * $track_pitch}]
    set gap 1.0
    set ring_width 0.6
    set ring_x1 [expr {$x1 - $gap - $ring_width}]
    set ring_x2 [expr {($total - 1) * $pitch + $x2 + $gap + $ring_width}]
    set ring_y1 [expr {$bottom_edge - $gap - $ring_width}]
    set ring_y2 [expr {$top_edge + $gap + $ring_width}]

    draw::new_cell $name
    for {set position 0} {$position < $total} {incr position} {
        draw::place [dict get $unit cell] [expr {$position * $pitch}] 0
    }

    # series chains: jumpers alternate top and bottom, each resistor on its own tracks
    set chains [res_chains $order $dummies]
    for {set group 0} {$group < $groups} {incr group} {
        set letter [string index ABCD $group]
        set positions [dict get $chains $group]
        set top_y1 [expr {$top_track0 + $group * $track_pitch}]
        set bottom_y1 [expr {$bottom_track0 - $group * $track_pitch}]
        set count [llength $positions]
        for {set index 0} {$index < $count} {incr index} {
            set centre [expr {[lindex $positions $index] * $pitch + $x1 + $cell_width / 2.0}]
            res_stub $centre $y1 $head $top_head_y1 $y2 $top_y1 $bottom_y1 $stub top
            res_stub $centre $y1 $head $top_head_y1 $y2 $top_y1 $bottom_y1 $stub bottom
            if {$index + 1 < $count} {
                set next [expr {[lindex $positions [expr {$index + 1}]] * $pitch + $x1 + $cell_width / 2.0}]
                set track_y1 [expr {$index % 2 == 0 ? $top_y1 : $bottom_y1}]
                draw::paint metal2 [expr {$centre - $stub / 2}] $track_y1 [expr {$next + $stub / 2}] [expr {$track_y1 + $track_width}]
            }
        }

        # ends: the first segment's lower head and the last one's free head
        set first [expr {[lindex $positions 0] * $pitch + $x1 + $cell_width / 2.0}]
        set last [expr {[lindex $positions end] * $pitch + $x1 + $cell_width / 2.0}]
        set last_y1 [expr {$count % 2 == 0 ? $bottom_y1 : $top_y1}]
        draw::port ${letter}1 metal2 [expr {2 * $group + 1}] [expr {$first - $stub / 2}] $bottom_y1 [expr {$first + $stub / 2}] [expr {$bottom_y1 + $track_width}]
        draw::port ${letter}2 metal2 [expr {2 * $group + 2}] [expr {$last - $stub / 2}] $last_y1 [expr {$last + $stub / 2}] [expr {$last_y1 + $track_width}]
    }

    # dummies tied to the ring at both heads
    set dummy_positions {}
    for {set index 0} {$index < $dummies} {incr index} {
        lappend dummy_positions $index [expr {$total - 1 - $index}]
    }
    foreach position $dummy_positions {
        set centre [expr {$position * $pitch + $x1 + $cell_width / 2.0}]
        draw::paint metal1 [expr {$centre - $stub / 2}] [expr {$ring_y1 + 0.1}] [expr {$centre + $stub / 2}] [expr {$y1 + $head}]
        draw::paint metal1 [expr {$centre - $stub / 2}] $top_head_y1 [expr {$centre + $stub / 2}] [expr {$ring_y2 - 0.1}]
    }

    if {$guard eq "none"} {
        set left [expr {$x1 + $cell_width / 2.0 - $stub / 2}]
        set right [expr {($total - 1) * $pitch + $x1 + $cell_width / 2.0 + $stub / 2}]
        # the bars are substrate ties too, or the resistors' substrate floats,
        # and a Metal1 side joins them where the ring's left side would be
        draw::tap ptap $left $ring_y1 $right [expr {$ring_y1 + $ring_width}]
        draw::tap ptap $left [expr {$ring_y2 - $ring_width}] $right $ring_y2
        draw::paint metal1 $ring_x1 $ring_y1 $left [expr {$ring_y1 + $ring_width}]
        draw::paint metal1 $ring_x1 [expr {$ring_y2 - $ring_width}] $left $ring_y2
        draw::paint metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
        draw::port VSS metal1 [llength $ports] $left $ring_y1 $right [expr {$ring_y1 + $ring_width}]
    } else {
        draw::tap_ring $guard $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
        draw::port VSS metal1 [llength $ports] $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
    }
    magic::select clear
}

# Metal1 from a head out to the resistor's track on that side, with a via
proc lismat::res_stub {centre y1 head top_head_y1 y2 top_y1 bottom_y1 stub side} {
    set half [expr {$stub / 2}]
    if {$side eq "top"} {
        draw::paint metal1 [expr {$centre - $half}] $top_head_y1 [expr {$centre + $half}] [expr {$top_y1 + $stub}]
        draw::via_stack 1 2 [expr {$centre - $half}] $top_y1 [expr {$centre + $half}] [expr {$top_y1 + $stub}]
    } else {
        draw::paint metal1 [expr {$centre - $half}] $bottom_y1 [expr {$centre + $half}] [expr {$y1 + $head}]
        draw::via_stack 1 2 [expr {$centre - $half}] $bottom_y1 [expr {$centre + $half}] [expr {$bottom_y1 + $stub}]
    }
}
