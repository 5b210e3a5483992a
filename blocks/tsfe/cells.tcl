# magic -dnull -noconsole -rcfile <kit magicrc> blocks/tsfe/cells.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. .. lismat lismat.tcl]
    lismat::output build/gds

    lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
