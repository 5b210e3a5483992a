# magic -dnull -noconsole -rcfile <kit magicrc> blocks/tsfe/cells.tcl
# LISMAT_CELLS="qsense rref" draws those cells alone; unset, it draws every cell.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. .. lismat lismat.tcl]
    source [file join $here monitor_1u.tcl]
    source [file join $here amp_layout.tcl]
    file mkdir build/gds
    lismat::output build/gds
    dict with monitor_1u {}

    set calls [dict create]
    set inner [dict create]

    dict set calls qsense {lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap}

    # resistors alone, and interleaved as the block uses them
    dict set calls rptat {lismat::res_array rptat -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments -dummies $res_dummies}
    dict set calls rctat {lismat::res_array rctat -dev rppd -w $rppd_w -l $rppd_l -segments $rctat_segments -dummies $res_dummies}
    dict set calls rref {lismat::res_array rref -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments:$rctat_segments -dummies $res_dummies}

    # bias resistors of both sink banks in one array
    dict set calls rsnk {lismat::res_array rsnk -dev rppd -w $rppd_w -l $rppd_l -segments $sink_bias_ptat_segments:$sink_bias_ctat_segments -dummies $res_dummies}

    dict set calls mp {lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1}

    # source banks: core legs, sourced output, leg into the sink bank
    dict set calls mp_ptat {lismat::mirror mp_ptat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1 1} -pattern abba -dummies $mirror_dummies}
    dict set calls mp_ctat {lismat::mirror mp_ctat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1} -pattern abba -dummies $mirror_dummies}

    # sink banks: reference and output, cascoded, folded in two rows
    dict set calls mn_ptat {lismat::mirror mn_ptat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode -rows 2}
    dict set calls mn_ctat {lismat::mirror mn_ctat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode -rows 2}

    dict set calls ain {lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross}

    # input pairs of the reference amplifiers
    dict set calls a1_pair {lismat::diffpair a1_pair -dev sg13_lv_nmos -w $a1_pair_w -l $a1_pair_l -pattern cross -dummies $pair_dummies}
    dict set calls a2_pair {lismat::diffpair a2_pair -dev sg13_lv_nmos -w $a2_pair_w -l $a2_pair_l -pattern cross -dummies $pair_dummies}

    # rings: the client's, the pairs' and one around each other primitive
    foreach {ring around type} {
        ain_ring ain ntap
        a1_pair_ring a1_pair ntap
        a2_pair_ring a2_pair ntap
        qsense_ring qsense ntap
        rptat_ring rptat ntap
        mp_ring mp ptap
    } {
        dict set calls $ring [list lismat::guard_ring -around $around -type $type]
        dict set inner $ring $around
    }

    # reference amplifiers around their pairs' rings
    foreach amplifier {a1 a2} {
        dict set calls ${amplifier}amp [list amp_layout::draw $amplifier $monitor_1u]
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
            eval $call
        }
    }
} message]} {
    puts stderr "lismat: $message"
    exit 1
}
exit 0
