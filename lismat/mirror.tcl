namespace eval lismat {
    # MOS devices that mirror draws, with the kit's smallest finger width and length in um
    variable mos_devices {
        sg13_lv_pmos {diffusion pdiff contact pdc tap ntap wmin 0.15 lmin 0.13}
        sg13_lv_nmos {diffusion ndiff contact ndc tap ptap wmin 0.15 lmin 0.13}
    }
    variable kit_mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos sg13_lv_rfnmos sg13_lv_rfpmos sg13_hv_rfnmos sg13_hv_rfpmos}
    variable mirror_fingers {abba 2 ab 1}

    # finger outline in um
    variable mos_edge 0.36
    variable mos_mid 0.25
    variable mos_island_gap 0.5
    variable mos_contact_width 0.3
    variable mos_cascode_min 1.0
    variable mos_tie_reach 20.0
}

proc lismat::mirror {name args} {
    variable mos_devices
    variable kit_mos
    variable mirror_fingers
    variable mos_cascode_min
    set command "lismat::mirror"
    set spec {
        {-dev word sg13_lv_pmos}
        {-w number 4}
        {-l number 4}
        {-ratio counts {1 1}}
        {-pattern {abba ab} abba}
        {-dummies count 1}
        {-cascode length 0}
        {-rows positive 1}
    }

    # everything is checked before the first file is written
    cell_name $command $name
    set options [parse_options $command $spec $args]
    set device [check_device $command "a MOS device" [dict get $options dev] [dict keys $mos_devices] $kit_mos]
    set ratio [dict get $options ratio]
    if {[llength $ratio] < 2} {
        error "$command: -ratio {$ratio} names one device; a mirror needs at least two"
    }
    if {[llength $ratio] > 8} {
        error "$command: -ratio {$ratio} names [llength $ratio] devices; mirror routes at most 8"
    }
    set pattern [dict get $options pattern]
    set per_unit [dict get $mirror_fingers $pattern]

    lassign [mos_sizes $command $device [dict get $options w] $per_unit [dict get $options l]] finger length
    set cascode [format %g [dict get $options cascode]]
    if {$cascode != 0} {
        if {$cascode < $mos_cascode_min} {
            error "$command: -cascode $cascode is shorter than $mos_cascode_min um, the least that leaves room for its gate contact between the drain and source straps"
        }
        if {![on_grid $cascode]} {
            error "$command: -cascode $cascode is off the 0.005 um grid"
        }
    }
    set rows [dict get $options rows]
    set grid [mirror_grid $command $ratio $per_unit $pattern $rows]
    set order [concat {*}$grid]

    set ports {}
    foreach index [lsearch -all $ratio *] {
        lappend ports D[string index ABCDEFGH $index]
    }
    lappend ports G
    if {$cascode != 0} {
        lappend ports CG
    }
    lappend ports S BULK

    set dummies [dict get $options dummies]
    set frame [mirror_frame $device $finger $length $cascode $grid $dummies $ports]
    check_tie_reach $command $frame
    set instances [mirror_instances $device $finger $length $cascode $order [expr {$dummies * $rows}]]
    set netlist [netlist::subcircuit $name $ports $instances lismat::mirror]
    set cdl [netlist::cdl $name $ports $instances lismat::mirror]
    set outdir [output]
    draw_mirror $name $frame $grid $dummies $ports

    draw::write_gds $name [file join $outdir $name.gds]
    netlist::write [file join $outdir $name.spice] $netlist
    netlist::write [file join $outdir $name.cdl] $cdl
    return [register $name $ports [expr {[dict get $mos_devices $device tap] eq "ptap" ? "BULK" : ""}]]
}

# Finger width and length of a unit of width w in a fingers, checked against
# the kit's minimum, the grid and the contact column
proc lismat::mos_sizes {command device width fingers length} {
    variable mos_devices
    variable mos_contact_width
    set primitive [namespace tail $command]
    set width [format %g $width]
    set finger [format %g [expr {$width / double($fingers)}]]
    set length [format %g $length]
    set minimum [dict get $mos_devices $device wmin]
    if {$finger < $minimum} {
        error "$command: -w $width gives fingers of $finger um, below the kit's minimum of $minimum um for $device"
    }
    if {![on_grid $finger]} {
        error "$command: -w $width gives fingers of $finger um, off the 0.005 um grid"
    }
    if {$finger < $mos_contact_width} {
        error "$command: -w $width gives fingers of $finger um; $primitive needs $mos_contact_width um for a contact column"
    }
    set minimum [dict get $mos_devices $device lmin]
    if {$length < $minimum} {
        error "$command: -l $length is below the kit's minimum of $minimum um for $device"
    }
    if {![on_grid $length]} {
        error "$command: -l $length is off the 0.005 um grid"
    }
    return [list $finger $length]
}

proc lismat::on_grid {value} {
    expr {abs($value / 0.005 - round($value / 0.005)) < 1e-6}
}

# Group of every finger along the row. The pair rule of place::centroid
# fills the row from the centre out; the halves are then reversed so that
# the first device takes the ends, A B C D D C B A for four single units.
proc lismat::mirror_order {command ratio per_unit pattern} {
    return [lindex [mirror_grid $command $ratio $per_unit $pattern 1] 0]
}

# Groups of a bank folded into rows, row 0 first. The pair rule fills the
# rows x columns array and every row has its halves reversed as in
# mirror_order, which keeps the array point symmetric.
proc lismat::mirror_grid {command ratio per_unit pattern rows} {
    set fingers {}
    foreach count $ratio {
        lappend fingers [expr {$count * $per_unit}]
    }
    set total [tcl::mathop::+ {*}$fingers]
    if {$rows > $total} {
        error "$command: -rows $rows asks for more rows than the $total fingers of -ratio {$ratio} in pattern $pattern"
    }
    if {$total % $rows} {
        error "$command: -rows $rows does not split the $total fingers of -ratio {$ratio} in pattern $pattern into equal rows"
    }
    set columns [expr {$total / $rows}]
    set odd 0
    foreach count $fingers {
        incr odd [expr {$count % 2}]
    }
    if {$odd > $total % 2} {
        if {$rows == 1} {
            error "$command: -ratio {$ratio} cannot share one centroid in pattern $pattern: $odd devices have an odd finger count, and a row of $total fingers has [expr {$total % 2}] centre finger"
        }
        error "$command: -rows $rows leaves a device off the centroid: -ratio {$ratio} in pattern $pattern has $odd devices with an odd finger count, and a $rows x $columns array has [expr {$total % 2 ? "one" : "no"}] centre finger"
    }

    set grid [lrepeat $rows [lrepeat $columns -1]]
    foreach unit [place::centroid $command $rows $columns $fingers] {
        lassign $unit group row column
        lset grid $row $column $group
    }
    set half [expr {$columns / 2}]
    set folded {}
    foreach centre_out $grid {
        set order $centre_out
        for {set index 0} {$index < $half} {incr index} {
            lset order $index [lindex $centre_out [expr {$half - 1 - $index}]]
            lset order [expr {$columns - 1 - $index}] [lindex $centre_out [expr {$columns - $half + $index}]]
        }
        lappend folded $order
    }
    mirror_check_grid $fingers $folded
    return $folded
}

# fails unless every device of an order has its centroid on the row's centre
proc lismat::mirror_check_order {fingers order} {
    place::check_row $fingers $order
}

# the same for a folded bank, in both axes
proc lismat::mirror_check_grid {fingers grid} {
    set placement {}
    set row 0
    foreach order $grid {
        set column 0
        foreach group $order {
            lappend placement [list $group $row $column]
            incr column
        }
        incr row
    }
    return [place::check_centroid [llength $grid] [llength [lindex $grid 0]] $fingers $placement]
}

# One instance for every finger, in row order. A cascoded finger has its
# own node between the two gates, because the layout has no contact there.
proc lismat::mirror_instances {device finger length cascode order dummies} {
    set unit [list w ${finger}u l ${length}u ng 1]
    set instances {}
    set seen {}
    foreach group $order {
        set letter [string index ABCDEFGH $group]
        dict incr seen $group
        set index [dict get $seen $group]
        if {$cascode == 0} {
            lappend instances [list M$letter$index $device [list D$letter G S BULK] $unit]
        } else {
            set node ${letter}_$index
            lappend instances [list M$letter$index $device [list $node G S BULK] $unit]
            lappend instances [list C$letter$index $device [list D$letter CG $node BULK] [list w ${finger}u l ${cascode}u ng 1]]
        }
    }
    set dummy_length [dummy_length $length $cascode]
    for {set index 1} {$index <= 2 * $dummies} {incr index} {
        lappend instances [list MDUMMY$index $device {S S S BULK} [list w ${finger}u l ${dummy_length}u ng 1]]
    }
    return $instances
}

# a dummy spans the whole gate stack of a device finger
proc lismat::dummy_length {length cascode} {
    variable mos_mid
    if {$cascode == 0} {
        return $length
    }
    return [format %g [expr {$cascode + $mos_mid + $length}]]
}

proc lismat::mirror_island_width {length cascode} {
    variable mos_edge
    return [expr {2 * $mos_edge + [dummy_length $length $cascode]}]
}

# One finger with its left edge at x. The drain sits on the outer side of
# the row: left for "left", right for "right". Returns the centres of the
# drain and source columns and the x ranges of the gates.
proc lismat::mos_finger {layers x width length cascode drain_side} {
    variable mos_edge
    variable mos_mid
    set diffusion [dict get $layers diffusion]
    set island [mirror_island_width $length $cascode]
    draw::paint $diffusion $x 0 [expr {$x + $island}] $width

    # gate stack from the drain inwards
    set offset $mos_edge
    set cascode_gate {}
    if {$cascode != 0} {
        set cascode_gate [list $offset [expr {$offset + $cascode}]]
        set offset [expr {$offset + $cascode + $mos_mid}]
    }
    set gate [list $offset [expr {$offset + $length}]]
    set drain [expr {$mos_edge / 2 - 0.02}]
    set source [expr {$island - $mos_edge / 2 + 0.02}]

    set result {}
    foreach {key local} [list gate $gate cascode_gate $cascode_gate] {
        if {$local eq ""} {
            dict set result $key {}
            continue
        }
        lassign $local from to
        if {$drain_side eq "right"} {
            lassign [list [expr {$island - $to}] [expr {$island - $from}]] from to
        }
        dict set result $key [list [expr {$x + $from}] [expr {$x + $to}]]
    }
    if {$drain_side eq "right"} {
        lassign [list [expr {$island - $drain}] [expr {$island - $source}]] drain source
    }
    dict set result drain [expr {$x + $drain}]
    dict set result source [expr {$x + $source}]
    foreach centre [list [dict get $result drain] [dict get $result source]] {
        contact_column $layers $centre $width
    }
    return $result
}

proc lismat::contact_column {layers centre width} {
    draw::paint [dict get $layers contact] [expr {$centre - 0.08}] 0.07 [expr {$centre + 0.08}] [expr {$width - 0.07}]
    draw::paint metal1 [expr {$centre - 0.13}] 0.05 [expr {$centre + 0.13}] [expr {$width - 0.02}]
}

# Metal1 from a column down to its Metal2 track, with a via pad there
proc lismat::strap_down {centre width track_y1 track_width} {
    draw::paint metal1 [expr {$centre - 0.13}] $track_y1 [expr {$centre + 0.13}] [expr {$width - 0.02}]
    via_pad $centre $track_y1 $track_width
}

# Metal1 pad with one Via1, enclosed by 0.05 um on every side
proc lismat::via_pad {centre y1 height} {
    draw::paint metal1 [expr {$centre - 0.2}] $y1 [expr {$centre + 0.2}] [expr {$y1 + $height}]
    draw::paint via1 [expr {$centre - 0.15}] [expr {$y1 + 0.05}] [expr {$centre + 0.15}] [expr {$y1 + $height - 0.05}]
}

# A dummy finger whose gate is tied below the row to a Metal1 strap over
# both its columns; returns the columns, which go to the source track.
proc lismat::mos_dummy {layers x width length} {
    set shape [mos_finger $layers $x $width $length 0 left]
    lassign [dict get $shape gate] gate_x1 gate_x2
    draw::paint poly $gate_x1 -0.8 $gate_x2 [expr {$width + 0.18}]
    set centre [expr {($gate_x1 + $gate_x2) / 2}]
    draw::paint poly [expr {$centre - 0.15}] -0.8 [expr {$centre + 0.15}] -0.4
    draw::paint pc [expr {$centre - 0.08}] -0.68 [expr {$centre + 0.08}] -0.52
    set drain [dict get $shape drain]
    set source [dict get $shape source]
    draw::paint metal1 [expr {$drain - 0.13}] -0.8 [expr {$source + 0.13}] -0.4
    return [list $drain $source]
}

# Outline of a bank in um: the rails of one row, the pitch of the rows,
# the straps that join them and the tap ring
proc lismat::mirror_frame {device finger length cascode grid dummies ports} {
    variable mos_devices
    variable mos_island_gap
    set tap [dict get $mos_devices $device tap]
    set devices [llength [lsearch -all -glob $ports D*]]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set island [mirror_island_width $length $cascode]
    set pitch [expr {$island + $mos_island_gap}]

    # rails: gate bar above the row, cascode gate bar and tracks below
    set width $finger
    set bar_height 0.4
    set gate_bar_y1 [expr {$width + 0.4}]
    set gate_bar_y2 [expr {$gate_bar_y1 + $bar_height}]
    set lower_bar_y1 -0.8
    set lower_bar_y2 -0.4
    set track_width 0.4
    set track_pitch 0.8
    set source_y1 -1.6
    set drain_y0 -2.4
    set bottom [expr {$drain_y0 - ($devices - 1) * $track_pitch}]
    set endcap 0.18
    set row_pitch [expr {$gate_bar_y2 - $bottom + 1.0}]
    set row_right [expr {($dummies * 2 + $columns - 1) * $pitch + $island}]

    # one Metal3 strap a net, right of the rows
    set straps {}
    set edge $row_right
    if {$rows > 1} {
        set x [expr {$row_right + 1.6}]
        foreach net [list G {*}[lsearch -all -inline $ports CG] S {*}[lsearch -all -inline -glob $ports D*]] {
            dict set straps $net $x
            set edge [expr {$x + 0.2}]
            set x [expr {$x + 0.8}]
        }
    }

    # tap ring 1 um outside the routing
    set gap 1.0
    set ring_width 0.6
    set ring [list [expr {-$gap - $ring_width}] [expr {$bottom - $gap - $ring_width}] \
        [expr {$edge + $gap + $ring_width}] [expr {($rows - 1) * $row_pitch + $gate_bar_y2 + $gap + $ring_width}]]

    set frame {}
    foreach key {device tap rows island pitch width length cascode bar_height gate_bar_y1 gate_bar_y2
            lower_bar_y1 lower_bar_y2 track_width track_pitch source_y1 drain_y0 endcap
            row_pitch row_right straps ring ring_width} {
        dict set frame $key [set $key]
    }
    return $frame
}

# The ring is the bank's only tie, so the active farthest from it must stay
# within the kit's 20 um (LU.a for ntap, LU.b for ptap).
proc lismat::check_tie_reach {command frame} {
    variable mos_tie_reach
    dict with frame {}
    lassign $ring x1 y1 x2 y2
    set inner [list [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}] [expr {$x2 - $ring_width}] [expr {$y2 - $ring_width}]]
    set far 0.0
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $row_pitch}]
        set reach [tie_distance $inner [list 0 $base $row_right [expr {$base + $width}]]]
        set far [expr {max($far, $reach)}]
    }
    if {$far > $mos_tie_reach} {
        set rule [expr {$tap eq "ntap" ? "LU.a" : "LU.b"}]
        error "$command: -rows $rows with fingers of $width um puts active [format %.2f $far] um from the $tap ring, beyond the $mos_tie_reach um of the kit's rule $rule"
    }
    return $far
}

# farthest that a point of a box lies from the nearest side of a ring,
# given the ring's inner edge
proc lismat::tie_distance {inner box} {
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2
    lassign $box x1 y1 x2 y2
    set reach {}
    foreach {low high from to} [list $ring_x1 $ring_x2 $x1 $x2 $ring_y1 $ring_y2 $y1 $y2] {
        set middle [expr {min(max(($low + $high) / 2.0, $from), $to)}]
        lappend reach [expr {min($middle - $low, $high - $middle)}]
    }
    return [tcl::mathfunc::min {*}$reach]
}

proc lismat::draw_mirror {name frame grid dummies ports} {
    dict with frame {}
    draw::new_cell $name

    # rows stacked upwards, ports on row 0
    set pieces {}
    try {
        set row 0
        foreach order $grid {
            draw::translate 0 [expr {$row * $row_pitch}]
            lappend pieces [draw_mirror_row $frame $order $dummies $ports [expr {$row == 0}]]
            incr row
        }
    } finally {
        draw::translate 0 0
    }

    # A device may have no finger in a row of a deep fold; its port is then
    # labelled on the first row that holds it.
    set row 0
    foreach piece $pieces {
        if {$row > 0} {
            foreach net $ports {
                if {$net ne "BULK" && [dict exists $piece $net] && ![dict exists [lindex $pieces 0] $net] && ![info exists labelled($net)]} {
                    lassign [dict get $piece $net] x1 y1 x2 y2
                    set base [expr {$row * $row_pitch}]
                    set layer [expr {$net eq "G" ? "metal1" : "metal2"}]
                    draw::port $net $layer [expr {[lsearch -exact $ports $net] + 1}] $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
                    set labelled($net) 1
                }
            }
        }
        incr row
    }

    # each row's track out to its strap, with a Via2 up to it
    dict for {net x} $straps {
        set boxes {}
        set row 0
        foreach piece $pieces {
            if {[dict exists $piece $net]} {
                lassign [dict get $piece $net] x1 y1 x2 y2
                set base [expr {$row * $row_pitch}]
                lappend boxes [list $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]]
            }
            incr row
        }
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$net eq "G"} {
                set pad [expr {$x - 0.6}]
                draw::paint metal1 $x2 $y1 [expr {$pad + 0.2}] $y2
                via_pad $pad $y1 [expr {$y2 - $y1}]
                draw::paint metal2 [expr {$pad - 0.2}] $y1 [expr {$x + 0.2}] $y2
            } else {
                draw::paint metal2 $x2 $y1 [expr {$x + 0.2}] $y2
            }
        }
        draw::paint metal3 [expr {$x - 0.2}] [lindex $boxes 0 1] [expr {$x + 0.2}] [lindex $boxes end 3]
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            draw::paint via2 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
        }
    }

    # tap ring of the device's own type; a PMOS bank sits in one NWell with it
    lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
    set port_index [llength $ports]
    if {$tap eq "ntap"} {
        draw::paint nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }
    draw::tap_ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    draw::port BULK metal1 $port_index $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
    magic::select clear
}

# metal of one net, with its port label on the labelled row
proc lismat::mirror_piece {label name layer index x1 y1 x2 y2} {
    draw::paint $layer $x1 $y1 $x2 $y2
    if {$label} {
        draw::port $name $layer $index $x1 $y1 $x2 $y2
    }
}

# One row of fingers with its dummies, gate bars and tracks, with y = 0 at
# the bottom of the fingers. Returns the box of each net's rail or track.
proc lismat::draw_mirror_row {frame order dummies ports label} {
    variable mos_devices
    dict with frame {}
    set layers [dict get $mos_devices $device]
    set devices [llength [lsearch -all -glob $ports D*]]
    set total [llength $order]
    set pieces {}

    # device fingers, drains on the outer side of each half
    set gates {}
    set cascode_gates {}
    set drains {}
    set sources {}
    set position 0
    foreach group $order {
        set x [expr {($dummies + $position) * $pitch}]
        set side [expr {$position < $total / 2 ? "left" : "right"}]
        set shape [mos_finger $layers $x $width $length $cascode $side]
        lassign [dict get $shape gate] gate_x1 gate_x2
        draw::paint poly $gate_x1 -$endcap $gate_x2 $gate_bar_y2
        lappend gates [expr {($gate_x1 + $gate_x2) / 2}]
        if {$cascode != 0} {
            lassign [dict get $shape cascode_gate] gate_x1 gate_x2
            draw::paint poly $gate_x1 $lower_bar_y1 $gate_x2 [expr {$width + $endcap}]
            lappend cascode_gates [expr {($gate_x1 + $gate_x2) / 2}]
        }
        dict lappend drains $group [dict get $shape drain]
        lappend sources [dict get $shape source]
        incr position
    }

    # dummies: every column and the gate on the source rail
    set dummy_positions {}
    for {set index 0} {$index < $dummies} {incr index} {
        lappend dummy_positions $index [expr {$dummies + $total + $index}]
    }
    set dummy_length [dummy_length $length $cascode]
    foreach position $dummy_positions {
        lappend sources {*}[mos_dummy $layers [expr {$position * $pitch}] $width $dummy_length]
    }

    # common gate
    set gate_left [expr {[lindex $gates 0] - 0.2}]
    set gate_right [expr {[lindex $gates end] + 0.2}]
    draw::paint poly $gate_left $gate_bar_y1 $gate_right $gate_bar_y2
    foreach centre $gates {
        draw::paint pc [expr {$centre - 0.08}] [expr {$gate_bar_y1 + 0.12}] [expr {$centre + 0.08}] [expr {$gate_bar_y2 - 0.12}]
    }
    set port_index [expr {$devices + 1}]
    mirror_piece $label G metal1 $port_index $gate_left $gate_bar_y1 $gate_right $gate_bar_y2
    dict set pieces G [list $gate_left $gate_bar_y1 $gate_right $gate_bar_y2]

    # cascode gate
    if {$cascode != 0} {
        set left [expr {[lindex $cascode_gates 0] - 0.25}]
        set right [expr {[lindex $cascode_gates end] + 0.25}]
        draw::paint poly $left $lower_bar_y1 $right $lower_bar_y2
        foreach centre $cascode_gates {
            draw::paint pc [expr {$centre - 0.08}] -0.68 [expr {$centre + 0.08}] -0.52
            via_pad $centre $lower_bar_y1 $bar_height
        }
        mirror_piece $label CG metal2 [incr port_index] $left $lower_bar_y1 $right $lower_bar_y2
        dict set pieces CG [list $left $lower_bar_y1 $right $lower_bar_y2]
    }

    # source rail
    set sources [lsort -real $sources]
    foreach centre $sources {
        strap_down $centre $width $source_y1 $track_width
    }
    set left [expr {[lindex $sources 0] - 0.25}]
    set right [expr {[lindex $sources end] + 0.25}]
    mirror_piece $label S metal2 [incr port_index] $left $source_y1 $right [expr {$source_y1 + $track_width}]
    dict set pieces S [list $left $source_y1 $right [expr {$source_y1 + $track_width}]]

    # one drain track for every device that has a finger in the row
    for {set group 0} {$group < $devices} {incr group} {
        if {![dict exists $drains $group]} {
            continue
        }
        set track_y1 [expr {$drain_y0 - $group * $track_pitch}]
        set centres [lsort -real [dict get $drains $group]]
        foreach centre $centres {
            strap_down $centre $width $track_y1 $track_width
        }
        set left [expr {[lindex $centres 0] - 0.25}]
        set right [expr {[lindex $centres end] + 0.25}]
        set net [lindex $ports $group]
        mirror_piece $label $net metal2 [expr {$group + 1}] $left $track_y1 $right [expr {$track_y1 + $track_width}]
        dict set pieces $net [list $left $track_y1 $right [expr {$track_y1 + $track_width}]]
    }
    return $pieces
}
