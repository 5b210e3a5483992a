# magic -dnull -noconsole -rcfile <kit magicrc> blocks/tsfe/block.tcl
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. lismat lismat.tcl]
    file mkdir build/gds
    lismat::output build/gds
    lismat::block tsfe -config monitor_1u
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
