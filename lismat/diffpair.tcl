namespace eval lismat {
    # gate rails between the two rows, from the lower row's active
    variable pair_rails {0.5 1.3 2.1}
    variable pair_channel 3.0
}

proc lismat::diffpair {name args} {
    variable mos_devices
    variable kit_mos
    set command "lismat::diffpair"
    set spec {
        {-dev word sg13_lv_nmos}
        {-w number 8}
        {-l number 2}
        {-pattern {cross} cross}
        {-dummies count 1}
    }

    # everything is checked before the first file is written
    cell_name $command $name
    set options [parse_options $command $spec $args]
    set device [check_device $command "a MOS device" [dict get $options dev] [dict keys $mos_devices] $kit_mos]
    lassign [mos_sizes $command $device [dict get $options w] 2 [dict get $options l]] finger length

    set ports {DA DB GA GB S BULK}
    set dummies [dict get $options dummies]
    set instances [pair_instances $device $finger $length $dummies]
    set netlist [netlist::subcircuit $name $ports $instances lismat::diffpair]
    set cdl [netlist::cdl $name $ports $instances lismat::diffpair]
    set outdir [output]
    draw_pair $name $device $finger $length $dummies

    draw::write_gds $name [file join $outdir $name.gds]
    netlist::write [file join $outdir $name.spice] $netlist
    netlist::write [file join $outdir $name.cdl] $cdl
    return [register $name $ports [expr {[dict get $mos_devices $device tap] eq "ptap" ? "BULK" : ""}]]
}

# A B in the lower row, B A in the upper one, dummies at both ends of each
proc lismat::pair_instances {device finger length dummies} {
    set unit [list w ${finger}u l ${length}u ng 1]
    set instances {}
    foreach {letter index} {A 1 B 1 B 2 A 2} {
        lappend instances [list M$letter$index $device [list D$letter G$letter S BULK] $unit]
    }
    for {set index 1} {$index <= 4 * $dummies} {incr index} {
        lappend instances [list MDUMMY$index $device {S S S BULK} $unit]
    }
    return $instances
}

# One island of two fingers on a shared source, drain A on the left and
# drain B on the right; returns the column centres and gate ranges.
proc lismat::pair_island {layers x width length} {
    variable mos_edge
    set inner 0.4
    set island [expr {2 * $mos_edge + 2 * $length + $inner}]
    draw::paint [dict get $layers diffusion] $x 0 [expr {$x + $island}] $width
    set gate_a [list [expr {$x + $mos_edge}] [expr {$x + $mos_edge + $length}]]
    set gate_b [list [expr {$x + $island - $mos_edge - $length}] [expr {$x + $island - $mos_edge}]]
    set result [dict create \
        drain_a [expr {$x + $mos_edge / 2 - 0.02}] \
        source [expr {$x + $island / 2}] \
        drain_b [expr {$x + $island - $mos_edge / 2 + 0.02}] \
        gate_a $gate_a gate_b $gate_b width $island]
    foreach key {drain_a source drain_b} {
        contact_column $layers [dict get $result $key] $width
    }
    return $result
}

# Half of the quad: one row with its tracks below and its gates reaching
# up into the channel. The upper row is the same cell turned by 180
# degrees, so it reads B A and its tracks lie above.
proc lismat::draw_pair_row {cell layers finger length dummies joiners} {
    variable mos_island_gap
    variable pair_rails
    set island [mirror_island_width $length 0]
    set pitch [expr {$island + $mos_island_gap}]
    set track_width 0.4
    set track_ys {-1.6 -2.4 -3.2}

    draw::new_cell $cell

    # pair island between the dummies
    set x [expr {$dummies * $pitch}]
    set shape [pair_island $layers $x $finger $length]
    set row_width [expr {2 * $dummies * $pitch + [dict get $shape width]}]
    set sources [list [dict get $shape source]]
    for {set index 0} {$index < $dummies} {incr index} {
        lappend sources {*}[mos_dummy $layers [expr {$index * $pitch}] $finger $length]
        lappend sources {*}[mos_dummy $layers [expr {$row_width - $island - $index * $pitch}] $finger $length]
    }

    # gates up to their rails: A to the near rail, B to the middle one
    foreach key {gate_a gate_b} rail [lrange $pair_rails 0 1] {
        lassign [dict get $shape $key] gate_x1 gate_x2
        set rail_y1 [expr {$finger + $rail}]
        set centre [expr {($gate_x1 + $gate_x2) / 2}]
        draw::paint poly $gate_x1 -0.18 $gate_x2 [expr {$rail_y1 + 0.4}]
        draw::paint poly [expr {$centre - 0.15}] $rail_y1 [expr {$centre + 0.15}] [expr {$rail_y1 + 0.4}]
        draw::paint pc [expr {$centre - 0.08}] [expr {$rail_y1 + 0.12}] [expr {$centre + 0.08}] [expr {$rail_y1 + 0.28}]
        via_pad $centre $rail_y1 0.4
    }

    # tracks span the row and the joiners on both sides, so that the
    # turned copy covers the same x range
    set left [expr {-$joiners}]
    set right [expr {$row_width + $joiners}]
    foreach centre $sources {
        strap_down $centre $finger [lindex $track_ys 0] $track_width
    }
    strap_down [dict get $shape drain_a] $finger [lindex $track_ys 1] $track_width
    strap_down [dict get $shape drain_b] $finger [lindex $track_ys 2] $track_width
    foreach y $track_ys {
        draw::paint metal2 $left $y $right [expr {$y + $track_width}]
    }
    if {[dict get $layers tap] eq "ntap"} {
        draw::paint nwell [expr {$left - 1.0}] [expr {[lindex $track_ys end] - 1.0}] [expr {$right + 1.0}] [expr {$finger + [lindex $pair_rails 1] + 0.2}]
    }
    magic::select clear
    return $row_width
}

proc lismat::draw_pair {name device finger length dummies} {
    variable mos_devices
    variable pair_rails
    variable pair_channel
    set layers [dict get $mos_devices $device]
    set joiners 3.0
    set row_cell ${name}_half
    set row_width [draw_pair_row $row_cell $layers $finger $length $dummies $joiners]
    set upper_y [expr {$finger + $pair_channel}]
    set height [expr {$upper_y + $finger}]

    draw::new_cell $name
    draw::place $row_cell 0 0
    magic::box values 0 0 0 0
    magic::getcell $row_cell 180 child 0 0 parent [draw::snap $row_width]um [draw::snap $height]um
    magic::select clear

    # gate rails: A on both outer rails, joined left of the row on Metal1
    set rail_left [expr {-$joiners}]
    set rail_right [expr {$row_width + $joiners}]
    set rails {}
    foreach rail $pair_rails {
        set y1 [expr {$finger + $rail}]
        draw::paint metal2 $rail_left $y1 $rail_right [expr {$y1 + 0.4}]
        lappend rails $y1
    }
    lassign $rails ga_low gb ga_high
    set joint [expr {$rail_left + 0.2}]
    draw::paint metal1 [expr {$joint - 0.2}] $ga_low [expr {$joint + 0.2}] [expr {$ga_high + 0.4}]
    foreach y [list $ga_low $ga_high] {
        draw::paint via1 [expr {$joint - 0.15}] [expr {$y + 0.05}] [expr {$joint + 0.15}] [expr {$y + 0.35}]
    }

    # drains and source: the tracks of both rows joined right of the row on Metal3
    set lower {-1.6 -2.4 -3.2}
    set index 0
    foreach y $lower {
        set upper [expr {$height - $y - 0.4}]
        set centre [expr {$row_width + 0.6 + 0.8 * $index}]
        draw::paint metal3 [expr {$centre - 0.2}] $y [expr {$centre + 0.2}] [expr {$upper + 0.4}]
        foreach level [list $y $upper] {
            draw::paint via2 [expr {$centre - 0.15}] [expr {$level + 0.05}] [expr {$centre + 0.15}] [expr {$level + 0.35}]
        }
        incr index
    }

    # ports, on Metal2 of the top cell over the lower row's tracks and rails
    foreach y [list {*}$lower $ga_low $gb] {
        draw::paint metal2 $rail_left $y $rail_right [expr {$y + 0.4}]
    }
    draw::port DA metal2 1 $rail_left [lindex $lower 1] $rail_right [expr {[lindex $lower 1] + 0.4}]
    draw::port DB metal2 2 $rail_left [lindex $lower 2] $rail_right [expr {[lindex $lower 2] + 0.4}]
    draw::port GA metal2 3 $rail_left $ga_low $rail_right [expr {$ga_low + 0.4}]
    draw::port GB metal2 4 $rail_left $gb $rail_right [expr {$gb + 0.4}]
    draw::port S metal2 5 $rail_left [lindex $lower 0] $rail_right [expr {[lindex $lower 0] + 0.4}]

    # tap ring of the device's own type; a PMOS quad sits in one NWell with it
    set gap 1.0
    set ring_width 0.6
    set ring_x1 [expr {$rail_left - $gap - $ring_width}]
    set ring_x2 [expr {$rail_right + $gap + $ring_width}]
    set ring_y1 [expr {[lindex $lower 2] - $gap - $ring_width}]
    set ring_y2 [expr {$height - [lindex $lower 2] + $gap + $ring_width}]
    set tap [dict get $layers tap]
    if {$tap eq "ntap"} {
        draw::paint nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }
    draw::tap_ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    draw::port BULK metal1 6 $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
    magic::select clear
}
