namespace eval lismat {
    # ring outline in um
    variable ring_gap 1.0
    variable ring_width 0.6
    variable ring_well_margin 0.3

    # Keep the ring's NWell 3.2 um (NBL.c) from an NWell of the inner cell
    # and 1 um (NBL.e) from its active, not the 1.8 um of NW.b1 and the
    # 0.31 um of NW.d: magic writes nBuLay under every NWell with an ntap.
    variable ring_well_space 3.2
    variable ring_active_space 1.0
}

proc lismat::guard_ring {args} {
    variable drawn
    variable ring_gap
    variable ring_width
    variable ring_well_margin
    variable ring_well_space
    variable ring_active_space
    set command "lismat::guard_ring"

    # A star is no cell name, so it marks -name as not given; cell_name
    # checks a name that is.
    set spec {
        {-around word {}}
        {-type {ntap ptap} {}}
        {-name text *}
    }

    # everything is checked before the first file is written
    set options [parse_options $command $spec $args]
    set inner [dict get $options around]
    set type [dict get $options type]
    if {[cellname list exists $inner] eq "0"} {
        error "$command: -around $inner is no cell in magic; draw it with a lismat primitive first"
    }
    if {![dict exists $drawn $inner]} {
        error "$command: -around $inner is a cell in magic, but lismat did not draw it in this session, so its ports and substrate tie are unknown"
    }
    set name [dict get $options name]
    if {$name eq "*"} {
        set name ${inner}_ring
    }
    cell_name $command $name
    if {[cellname list exists $name] ne "0" || [dict exists $drawn $name]} {
        error "$command: cell name $name is taken; give the ring cell another with -name"
    }

    # ring port: a net of its own, or the substrate tie under a ptap ring
    set inner_ports [dict get $drawn $inner ports]
    set substrate [dict get $drawn $inner substrate]
    set ports $inner_ports
    if {$type eq "ptap" && $substrate ne ""} {
        set label $substrate
    } else {
        if {"RING" in $inner_ports} {
            error "$command: $inner already has a port RING, and a $type ring around it needs a new one"
        }
        set label RING
        lappend ports RING
        if {$type eq "ptap"} {
            set substrate RING
        }
    }

    set labels [cell_labels $inner [lsearch -all -inline -not -exact $inner_ports $label]]

    set outdir [output]
    set texts {}
    foreach view {spice cdl} {
        set path [file join $outdir $inner.$view]
        if {![file readable $path]} {
            error "$command: $path is missing; draw $inner into the same output folder first"
        }
        set channel [open $path]
        dict set texts $view [read $channel]
        close $channel
    }

    # ring outline clear of the inner NWell
    lassign [cell_bbox $inner] inner_x1 inner_y1 inner_x2 inner_y2
    set clearance [list $ring_gap $ring_gap $ring_gap $ring_gap]
    if {$type eq "ntap"} {
        set gap [expr {max($ring_gap, $ring_well_margin + $ring_active_space)}]
        set clearance [list $gap $gap $gap $gap]
        set well [cell_nwell $inner]
        if {$well ne ""} {
            set reach [expr {$ring_well_margin + $ring_well_space}]
            lassign $well well_x1 well_y1 well_x2 well_y2
            set clearance [list \
                [expr {max($gap, $reach - ($well_x1 - $inner_x1))}] \
                [expr {max($gap, $reach - ($well_y1 - $inner_y1))}] \
                [expr {max($gap, $reach - ($inner_x2 - $well_x2))}] \
                [expr {max($gap, $reach - ($inner_y2 - $well_y2))}]]
        }
    }
    lassign $clearance left bottom right top
    set ring_x1 [draw::snap [expr {$inner_x1 - $left - $ring_width}]]
    set ring_y1 [draw::snap [expr {$inner_y1 - $bottom - $ring_width}]]
    set ring_x2 [draw::snap [expr {$inner_x2 + $right + $ring_width}]]
    set ring_y2 [draw::snap [expr {$inner_y2 + $top + $ring_width}]]
    set inner_box [list $inner_x1 $inner_y1 $inner_x2 $inner_y2]
    set sides [ring_sides $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width]
    check_ring $sides $inner_box
    set well_sides {}
    if {$type eq "ntap"} {
        set well_sides [ring_sides \
            [draw::snap [expr {$ring_x1 - $ring_well_margin}]] [draw::snap [expr {$ring_y1 - $ring_well_margin}]] \
            [draw::snap [expr {$ring_x2 + $ring_well_margin}]] [draw::snap [expr {$ring_y2 + $ring_well_margin}]] \
            [expr {$ring_width + 2 * $ring_well_margin}]]
        check_ring $well_sides $inner_box
    }

    set instances [list [list $inner $inner $inner_ports {}]]
    set netlist [dict get $texts spice][netlist::subcircuit $name $ports $instances lismat::guard_ring]
    set cdl [dict get $texts cdl][netlist::cdl $name $ports $instances lismat::guard_ring $inner]

    draw::new_cell $name
    draw::place $inner 0 0
    foreach side $well_sides {
        draw::paint nwell {*}$side
    }
    foreach side $sides {
        draw::tap $type {*}$side
    }
    draw::port $label metal1 [expr {[lsearch -exact $ports $label] + 1}] {*}[lindex $sides 0]

    # Label the inner ports again in the top cell, over a copy of their
    # metal: sign-off wants every port labelled in the top cell.
    dict for {port place} $labels {
        lassign $place layer box
        draw::paint $layer {*}$box
        draw::port $port $layer [expr {[lsearch -exact $ports $port] + 1}] {*}$box
    }
    magic::select clear

    draw::write_gds $name [file join $outdir $name.gds]
    ring_inner_gds $name [file join $outdir $name.gds] $inner [file join $outdir $inner.gds]
    netlist::write [file join $outdir $name.spice] $netlist
    netlist::write [file join $outdir $name.cdl] $cdl
    return [register $name $ports $substrate]
}

# Put the inner cell's own GDS, as its call wrote it, into the ring's GDS.
# Magic leaves the pSD out of an rppd generator cell when it writes that
# cell a second time in a session, as it does for the ring.
proc lismat::ring_inner_gds {cell path inner inner_path} {
    if {[catch {draw::klayout inner_gds.py [list path $path inner_path $inner_path]} text]} {
        file delete $path
        error "lismat: the GDS of $inner could not replace its copy in $cell: $text"
    }
}

proc lismat::cell_bbox {cell} {
    magic::load $cell
    magic::select top cell
    set box [magic::select bbox]
    magic::select clear
    return $box
}

# label layer and box of each port
proc lismat::cell_labels {cell ports} {
    magic::load $cell
    set labels {}
    foreach port $ports {
        magic::box values 0 0 0 0
        magic::findlabel $port
        set box [magic::box values]
        magic::select area
        set found ""
        foreach entry [lindex [magic::what -list] 1] {
            lassign $entry text layer
            if {$text eq $port} {
                set found $layer
            }
        }
        magic::select clear
        if {$found eq ""} {
            error "lismat::guard_ring: $cell has no label for its port $port"
        }
        dict set labels $port [list $found $box]
    }
    return $labels
}

# Bounding box of the NWell in a cell and its subcells, or "" where it has
# none. Magic selects paint only in expanded subcells, so a flat copy is probed.
proc lismat::cell_nwell {cell} {
    set probe lismat_ring_probe
    set box [cell_bbox $cell]
    if {[cellname list exists $probe] ne "0"} {
        magic::cellname delete $probe
    }
    magic::flatten -nolabels $probe
    magic::load $probe
    magic::box values {*}$box
    magic::select area nwell
    set well ""
    if {"nwell" in [lindex [magic::what -list] 0]} {
        set well [magic::select bbox]
    }
    magic::select clear
    magic::load $cell
    magic::cellname delete $probe
    return $well
}

# lower, upper, left and right sides
proc lismat::ring_sides {x1 y1 x2 y2 width} {
    list \
        [list $x1 $y1 $x2 [draw::snap [expr {$y1 + $width}]]] \
        [list $x1 [draw::snap [expr {$y2 - $width}]] $x2 $y2] \
        [list $x1 $y1 [draw::snap [expr {$x1 + $width}]] $y2] \
        [list [draw::snap [expr {$x2 - $width}]] $y1 $x2 $y2]
}

# Fails unless four boxes {x1 y1 x2 y2} lie one on each side of the inner
# box and every side meets both of its neighbours along an edge or more.
proc lismat::check_ring {sides inner} {
    set tolerance 1e-6
    if {[llength $sides] != 4} {
        error "ring: [llength $sides] sides given, a closed ring needs 4"
    }
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
    set found {}
    foreach side $sides {
        if {[llength $side] != 4} {
            error "ring: side {$side} is not a box {x1 y1 x2 y2}"
        }
        lassign $side x1 y1 x2 y2
        if {!($x2 - $x1 > $tolerance && $y2 - $y1 > $tolerance)} {
            error "ring: side {$side} is empty or turned over"
        }
        set where {}
        if {$y2 <= $inner_y1 + $tolerance} {
            lappend where lower
        }
        if {$y1 >= $inner_y2 - $tolerance} {
            lappend where upper
        }
        if {$x2 <= $inner_x1 + $tolerance} {
            lappend where left
        }
        if {$x1 >= $inner_x2 - $tolerance} {
            lappend where right
        }
        if {[llength $where] != 1} {
            error "ring: side {$side} does not lie on exactly one side of the inner box {$inner}"
        }
        if {[dict exists $found $where]} {
            error "ring: two sides lie on the $where side of the inner box"
        }
        dict set found $where $side
    }
    foreach {first second} {lower left left upper upper right right lower} {
        lassign [dict get $found $first] a_x1 a_y1 a_x2 a_y2
        lassign [dict get $found $second] b_x1 b_y1 b_x2 b_y2
        set overlap_x [expr {min($a_x2, $b_x2) - max($a_x1, $b_x1)}]
        set overlap_y [expr {min($a_y2, $b_y2) - max($a_y1, $b_y1)}]
        if {$overlap_x < -$tolerance || $overlap_y < -$tolerance} {
            set gap [format %g [expr {max(-$overlap_x, -$overlap_y)}]]
            error "ring: the $first and $second sides do not meet, $gap um apart"
        }
        if {$overlap_x < $tolerance && $overlap_y < $tolerance} {
            error "ring: the $first and $second sides meet at a corner point only"
        }
    }
    return 1
}
