# magic -dnull -noconsole -rcfile <kit magicrc> blocks/tsfe/cells.tcl
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. lismat lismat.tcl]
    source [file join $here monitor_1u.tcl]
    lismat::output build/gds
    dict with monitor_1u {}

    lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap

    # resistors alone, and interleaved as the block uses them
    lismat::res_array rptat -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments -dummies $res_dummies
    lismat::res_array rctat -dev rppd -w $rppd_w -l $rppd_l -segments $rctat_segments -dummies $res_dummies
    lismat::res_array rref -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments:$rctat_segments -dummies $res_dummies
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
