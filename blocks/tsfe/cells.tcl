# magic -dnull -noconsole -rcfile <kit magicrc> blocks/tsfe/cells.tcl
# LISMAT_CELLS="qsense rref" draws those cells alone; unset, it draws every cell.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. lismat lismat.tcl]
    source [file join $here monitor_1u.tcl]
    source [file join $here floorplan.tcl]
    file mkdir build/gds
    lismat::output build/gds

    set calls [floorplan::tsfe::calls $monitor_1u]
    set inner [dict create]
    foreach {ring around} {ain_ring ain a1_pair_ring a1_pair a2_pair_ring a2_pair qsense_ring qsense rptat_ring rptat mp_ring mp} {
        dict set inner $ring $around
    }
    foreach amplifier {a1 a2} {
        dict set inner ${amplifier}amp [list ${amplifier}_pair ${amplifier}_pair_ring]
    }

    # A cell built on others needs them drawn in the same session, so a ring
    # or an amplifier drawn alone draws its inner cells again, with the same
    # files.
    set wanted [dict keys $calls]
    if {[info exists env(LISMAT_CELLS)]} {
        set wanted [string trim $env(LISMAT_CELLS)]
        if {$wanted eq ""} {
            error "LISMAT_CELLS is set but names no cell"
        }
        foreach cell $wanted {
            if {![dict exists $calls $cell]} {
                error "LISMAT_CELLS names '$cell', which is no cell of tsfe; the cells are [join [dict keys $calls] {, }]"
            }
            if {[dict exists $inner $cell]} {
                lappend wanted {*}[dict get $inner $cell]
            }
        }
    }

    dict for {cell call} $calls {
        if {$cell in $wanted} {
            {*}$call
        }
    }
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
