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

    lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1

    # source banks: core legs, sourced output, leg into the sink bank
    lismat::mirror mp_ptat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1 1} -pattern abba -dummies $mirror_dummies
    lismat::mirror mp_ctat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1} -pattern abba -dummies $mirror_dummies

    # sink banks: reference and output, cascoded
    lismat::mirror mn_ptat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode
    lismat::mirror mn_ctat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode

    lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross
    lismat::guard_ring -around ain -type ntap

    # input pairs of the reference amplifiers
    lismat::diffpair a1_pair -dev sg13_lv_nmos -w $a1_pair_w -l $a1_pair_l -pattern cross -dummies $pair_dummies
    lismat::guard_ring -around a1_pair -type ntap
    lismat::diffpair a2_pair -dev sg13_lv_nmos -w $a2_pair_w -l $a2_pair_l -pattern cross -dummies $pair_dummies
    lismat::guard_ring -around a2_pair -type ntap

    # rings around the other primitives
    lismat::guard_ring -around qsense -type ntap
    lismat::guard_ring -around rptat -type ntap
    lismat::guard_ring -around mp -type ptap
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
