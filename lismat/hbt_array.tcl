namespace eval lismat {
    # HBTs that hbt_array draws, with the PCell parameters of one unit
    variable hbt_devices {
        npn13G2 {pcell {Nx=1} spice {Nx 1 le 0.9u we 0.07u}}
    }
    variable kit_hbts {npn13G2 npn13G2L npn13G2V pnpMPA}
}

proc lismat::hbt_array {name args} {
    variable hbt_devices
    variable kit_hbts
    set command "lismat::hbt_array"
    set spec {
        {-dev word npn13G2}
        {-ratio ratio 1:8}
        {-pattern word centroid3x3}
        {-guard {ptap none} ptap}
    }

    # everything is checked before the first file is written
    cell_name $command $name
    set options [parse_options $command $spec $args]
    set device [check_device $command "an HBT" [dict get $options dev] [dict keys $hbt_devices] $kit_hbts]
    set ratio [dict get $options ratio]
    if {[llength $ratio] > 4} {
        error "$command: ratio [join $ratio :] has [llength $ratio] groups; hbt_array routes at most 4"
    }
    lassign [place::grid_of $command [dict get $options pattern]] rows columns
    set placement [place::centroid $command $rows $columns $ratio]
    place::check_centroid $rows $columns $ratio $placement

    set ports {}
    foreach index [lsearch -all $ratio *] {
        lappend ports [string index ABCD $index]
    }
    lappend ports VSS

    set unit [hbt_unit $device]
    set outdir [output]
    set instances [hbt_instances $device $ports $placement]
    set netlist [netlist::subcircuit $name $ports $instances lismat::hbt_array]
    set cdl [netlist::cdl $name $ports $instances lismat::hbt_array]
    draw_hbt_array $name $unit $rows $columns $ports $placement [dict get $options guard]

    draw::write_gds $name [file join $outdir $name.gds]
    netlist::write [file join $outdir $name.spice] $netlist
    netlist::write [file join $outdir $name.cdl] $cdl
    return [register $name $ports VSS]
}

proc lismat::hbt_instances {device ports placement} {
    variable hbt_devices
    set parameters [dict get $hbt_devices $device spice]
    set instances {}
    set index 0
    foreach unit $placement {
        lassign $unit group row column
        set net [lindex $ports $group]
        lappend instances [list Q[incr index] $device [list $net $net VSS VSS] $parameters]
    }
    return $instances
}

# One unit from the kit's PCell, read into magic as a read-only cell.
# Returns a dict of its outline and terminal boxes in um.
proc lismat::hbt_unit {device} {
    variable hbt_devices
    set cell lismat_$device
    set folder [file join [output] units]
    file mkdir $folder
    set path [file join $folder $cell.gds]
    set script [file join $::lismat::root klayout pcell_unit.py]
    set kit_klayout [file join $::env(PDK_ROOT) $::lismat::kit libs.tech klayout]
    set parameters [dict get $hbt_devices $device pcell]

    # The kit's PCell library writes preprocessed modules under fixed names
    # in the temporary folder, so parallel runs need a folder each.
    set temporary [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lismat_[pid]_[expr {int(rand() * 1e9)}]]
    file mkdir $temporary
    set failed [catch {exec env KLAYOUT_PATH=$kit_klayout TMPDIR=$temporary klayout -zz -rd device=$device \
            -rd cell=$cell -rd out=$path -rd params=$parameters -r $script 2>@1} text]
    file delete -force $temporary
    if {$failed} {
        error "lismat: the PCell of $device failed in klayout: $text"
    }
    set info {}
    foreach line [split $text \n] {
        if {[regexp {^lismat: (outline|inner|base|collector|emitter) (\S+) (\S+) (\S+) (\S+)$} $line -> kind x1 y1 x2 y2]} {
            dict set info $kind [list $x1 $y1 $x2 $y2]
        }
    }
    foreach kind {outline inner base collector emitter} {
        if {![dict exists $info $kind]} {
            error "lismat: the PCell of $device gave no $kind box: $text"
        }
    }
    if {[cellname list exists $cell] eq "0"} {
        set readonly [gds readonly]
        gds readonly true
        gds read $path
        gds readonly $readonly
    }
    dict set info cell $cell
    return $info
}

proc lismat::draw_hbt_array {name unit rows columns ports placement guard} {
    set groups [expr {[llength $ports] - 1}]
    lassign [dict get $unit outline] outline_x1 outline_y1 outline_x2 outline_y2
    lassign [dict get $unit inner] inner_x1 inner_y1 inner_x2 inner_y2
    lassign [dict get $unit base] base_x1 base_y1 base_x2 base_y2
    lassign [dict get $unit collector] collector_x1 collector_y1 collector_x2 collector_y2
    lassign [dict get $unit emitter] emitter_x1 emitter_y1 emitter_x2 emitter_y2

    # neighbours share their substrate rings
    set pitch_x [expr {($outline_x2 - $outline_x1) - ($inner_x1 - $outline_x1)}]
    set pitch_y [expr {($outline_y2 - $outline_y1) - ($inner_y1 - $outline_y1)}]

    # diode tie left of the terminals, tracks in the gap above each row
    set strip_x2 [expr {min($base_x1, $collector_x1) - 0.2}]
    set strip_x1 [expr {$strip_x2 - 0.3}]
    set pad_x1 [expr {$strip_x1 - 0.05}]
    set pad_x2 [expr {$strip_x2 + 0.05}]
    set track_y0 [expr {$collector_y2 + 0.6}]
    set track_pitch 0.8
    set track_width 0.4
    set top_track [expr {$track_y0 + ($groups - 1) * $track_pitch + $track_width}]
    if {$top_track + 0.3 > $pitch_y + $base_y1} {
        error "lismat::hbt_array: $groups tracks do not fit between the rows of $name"
    }
    set strap_half 0.45

    set array_x1 $outline_x1
    set array_y1 $outline_y1
    set array_x2 [expr {($columns - 1) * $pitch_x + $outline_x2}]
    set array_y2 [expr {max(($rows - 1) * $pitch_y + $outline_y2, ($rows - 1) * $pitch_y + $top_track)}]
    set gap 0.8
    set ring_width 0.6
    set ring_x1 [expr {$array_x1 - $gap - $ring_width}]
    set ring_y1 [expr {$array_y1 - $gap - $ring_width}]
    set ring_x2 [expr {$array_x2 + $gap + $ring_width}]
    set ring_y2 [expr {$array_y2 + $gap + $ring_width}]
    set spine_width 0.6
    set spine_pitch 1.2
    set spine_x0 [expr {$ring_x2 + 0.6}]

    draw::new_cell $name

    # units and their diode ties
    set rows_of_group {}
    foreach entry $placement {
        lassign $entry group row column
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        draw::place [dict get $unit cell] $x $y
        dict lappend rows_of_group $group $row

        set track_y1 [expr {$y + $track_y0 + $group * $track_pitch}]
        set track_y2 [expr {$track_y1 + $track_width}]
        draw::paint metal1 [expr {$x + $strip_x1}] [expr {$y + $base_y1}] [expr {$x + $strip_x2}] $track_y2
        draw::paint metal1 [expr {$x + $strip_x1}] [expr {$y + $collector_y1}] [expr {$x + $collector_x1 + 0.1}] [expr {$y + $collector_y2}]
        draw::paint metal1 [expr {$x + $strip_x1}] [expr {$y + $base_y1}] [expr {$x + $base_x1 + 0.1}] [expr {$y + $base_y2}]
        draw::paint metal1 [expr {$x + $pad_x1}] $track_y1 [expr {$x + $pad_x2}] $track_y2
        draw::via_stack 1 3 [expr {$x + $pad_x1}] $track_y1 [expr {$x + $pad_x2}] $track_y2
    }

    # emitter straps down to the ring
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        draw::paint metal2 [expr {$x - $strap_half}] $ring_y1 [expr {$x + $strap_half}] $ring_y2
        if {$guard ne "none"} {
            foreach y [list $ring_y1 [expr {$ring_y2 - $ring_width}]] {
                draw::via_stack 1 2 [expr {$x - $strap_half}] [expr {$y + 0.1}] [expr {$x + $strap_half}] [expr {$y + $ring_width - 0.1}]
            }
        }
    }

    # Without the guard ring nothing taps the substrate, and the PCell's own
    # ring has no contacts; each strap contacts every unit ring it crosses.
    if {$guard eq "none"} {
        set unit_ring [expr {$inner_y1 - $outline_y1}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            for {set row 0} {$row <= $rows} {incr row} {
                set y [expr {$row * $pitch_y + $outline_y1}]
                draw::tap ptap [expr {$x - $strap_half}] $y [expr {$x + $strap_half}] [expr {$y + $unit_ring}]
                draw::via_stack 1 2 [expr {$x - $strap_half}] [expr {$y + 0.1}] [expr {$x + $strap_half}] [expr {$y + $unit_ring - 0.1}]
            }
        }
    }

    # group tracks and spines
    for {set group 0} {$group < $groups} {incr group} {
        set spine_x1 [expr {$spine_x0 + $group * $spine_pitch}]
        set spine_x2 [expr {$spine_x1 + $spine_width}]
        set low {}
        set high {}
        foreach row [lsort -unique -integer [dict get $rows_of_group $group]] {
            set track_y1 [expr {$row * $pitch_y + $track_y0 + $group * $track_pitch}]
            set track_y2 [expr {$track_y1 + $track_width}]
            draw::paint metal3 $pad_x1 $track_y1 $spine_x2 $track_y2
            draw::via_stack 3 4 $spine_x1 $track_y1 $spine_x2 $track_y2
            if {$low eq "" || $track_y1 < $low} {
                set low $track_y1
            }
            if {$high eq "" || $track_y2 > $high} {
                set high $track_y2
            }
        }
        draw::paint metal4 $spine_x1 [expr {min($low, $ring_y1)}] $spine_x2 [expr {max($high, $ring_y2)}]
        draw::port [lindex $ports $group] metal4 [expr {$group + 1}] $spine_x1 [expr {min($low, $ring_y1)}] $spine_x2 [expr {max($high, $ring_y2)}]
    }

    # substrate ring, which also carries the emitters
    if {$guard eq "none"} {
        set strap_y1 $ring_y1
        draw::paint metal2 [expr {-$strap_half}] $ring_y1 [expr {($columns - 1) * $pitch_x + $strap_half}] [expr {$ring_y1 + $ring_width}]
        draw::port VSS metal2 [llength $ports] [expr {-$strap_half}] $ring_y1 [expr {($columns - 1) * $pitch_x + $strap_half}] [expr {$ring_y1 + $ring_width}]
    } else {
        draw::tap_ring $guard $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
        draw::port VSS metal1 [llength $ports] $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
    }
    magic::select clear
}
