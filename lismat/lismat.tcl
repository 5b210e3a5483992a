namespace eval lismat {
    variable root [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    variable outdir [file join [pwd] build gds]
    variable drawn {}
}

# kit check
if {![info exists ::env(PDK)] || $::env(PDK) ne $::lismat::kit} {
    set found [expr {[info exists ::env(PDK)] ? "'$::env(PDK)'" : "unset"}]
    error "lismat: PDK is $found, but lismat draws for $::lismat::kit only; set PDK=$::lismat::kit and start magic with that kit's rc file"
}
if {[info commands ::tech] ne "" && [tech name] ne $::lismat::kit} {
    error "lismat: magic has technology '[tech name]' loaded, not $::lismat::kit; start magic with the rc file of $::lismat::kit"
}

source [file join $::lismat::root options.tcl]
source [file join $::lismat::root place.tcl]
source [file join $::lismat::root netlist.tcl]
source [file join $::lismat::root draw.tcl]
source [file join $::lismat::root hbt_array.tcl]
source [file join $::lismat::root res_array.tcl]
source [file join $::lismat::root mirror.tcl]
source [file join $::lismat::root diffpair.tcl]
source [file join $::lismat::root guard_ring.tcl]
source [file join $::lismat::root block.tcl]

proc lismat::output {{dir ""}} {
    variable outdir
    if {$dir ne ""} {
        set outdir [file normalize $dir]
    }
    return $outdir
}

# Remember a cell drawn in this session: its ports in subcircuit order and
# the port that ties the substrate, or "" where the cell has no such tie.
proc lismat::register {name ports substrate} {
    variable drawn
    dict set drawn $name [dict create ports $ports substrate $substrate]
    return $name
}

package provide lismat 0.1
