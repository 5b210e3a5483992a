namespace eval floorplan::tsfe {
    variable here [file dirname [file normalize [info script]]]
    variable gap 4.0
    variable device_gap 1.6
    variable pitch 0.8

    variable core_sizes {rppd_w rppd_l rptat_segments rctat_segments res_dummies source_w source_l
        sink_w sink_l sink_cascode mirror_dummies sink_bias_ptat_segments sink_bias_ctat_segments
        a1_pair_w a1_pair_l a2_pair_w a2_pair_l pair_dummies}

    # cells of the block, inner ones first
    variable cells {qsense rref rsnk mp_ptat mp_ctat mn_ptat mn_ctat a1_pair a2_pair a1_pair_ring a2_pair_ring a1amp a2amp}

    # start-up and amplifier bias devices of tsfe_core, as in blocks/tsfe/tsfe.spice
    variable devices {
        xmsu_sense {sg13_lv_pmos 8 20 {su_gate pgate_p VDD VDD}}
        xmb1 {sg13_lv_pmos 1 20 {a1_bias pgate_p VDD VDD}}
        xmb2 {sg13_lv_pmos 1 20 {a2_bias pgate_p VDD VDD}}
        xmsu_inj1 {sg13_lv_pmos 0.15 1.5 {a1_bias su_gate VDD VDD}}
        xmsu_inj2 {sg13_lv_pmos 0.15 1.5 {a2_bias su_gate VDD VDD}}
        xmsu_inj3 {sg13_lv_pmos 0.15 4 {ptat_a su_gate VDD VDD}}
        xmsu_pd {sg13_lv_nmos 0.15 60 {su_gate VDD VSS VSS}}
    }

    # ports of tsfe_core and tsfe in subcircuit order
    variable core_ports {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK ptat_a ptat_b ctat_b pgate_p pgate_c a1_bias a2_bias su_gate}
    variable top_ports {VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK}

    # Channel tracks of tsfe_core, bottom up. The amplifier inputs are
    # Kelvin taps: ptat_a, ptat_b and ctat_b carry the leg currents on
    # their own tracks, and the tracks named .sense join them only at
    # Q1's collector spine and at the heads of rptat and rctat.
    variable core_tracks {VSS snk_pg snk_cg IPTAT_SNK ICTAT_SNK snk_c snk_p ptat_c ptat_a ptat_b ctat_b
        IPTAT_SRC ICTAT_SRC pgate_p pgate_c a1_bias a2_bias su_gate VDD ptat_a.sense ptat_b.sense ctat_b.sense}

    # nets that join tsfe_core and the amplifiers in the top cell
    variable joins {
        ptat_a {core ptat_a a1 INN a2 INN}
        ptat_b {core ptat_b a1 INP}
        ctat_b {core ctat_b a2 INP}
        pgate_p {core pgate_p a1 OUT}
        pgate_c {core pgate_c a2 OUT}
        a1_bias {core a1_bias a1 IBIAS}
        a2_bias {core a2_bias a2 IBIAS}
        VDD {core VDD a1 VDD a2 VDD}
        VSS {core VSS a1 VSS a2 VSS}
    }
}

source [file join $floorplan::tsfe::here amp_layout.tcl]
namespace eval floorplan::tsfe {
    namespace path ::lismat::route
    variable sizes $core_sizes
    lappend sizes {*}$::amps::shared
    foreach amplifier {a1 a2} {
        foreach key $::amps::own {
            lappend sizes ${amplifier}_$key
        }
    }
    set sizes [lsort -unique $sizes]
}

# the primitive call of every cell of tsfe and of the client's cells beside it
proc floorplan::tsfe::calls {sizes} {
    dict with sizes {}
    set calls [dict create]
    dict set calls qsense [list lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap]

    # resistors alone, and interleaved as the block uses them
    dict set calls rptat [list lismat::res_array rptat -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments -dummies $res_dummies]
    dict set calls rctat [list lismat::res_array rctat -dev rppd -w $rppd_w -l $rppd_l -segments $rctat_segments -dummies $res_dummies]
    dict set calls rref [list lismat::res_array rref -dev rppd -w $rppd_w -l $rppd_l -segments $rptat_segments:$rctat_segments -dummies $res_dummies]

    # bias resistors of both sink banks in one array
    dict set calls rsnk [list lismat::res_array rsnk -dev rppd -w $rppd_w -l $rppd_l -segments $sink_bias_ptat_segments:$sink_bias_ctat_segments -dummies $res_dummies]

    dict set calls mp [list lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1]

    # source banks: core legs, sourced output, leg into the sink bank
    dict set calls mp_ptat [list lismat::mirror mp_ptat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1 1} -pattern abba -dummies $mirror_dummies]
    dict set calls mp_ctat [list lismat::mirror mp_ctat -dev sg13_lv_pmos -w $source_w -l $source_l -ratio {1 1 1} -pattern abba -dummies $mirror_dummies]

    # sink banks: reference and output, cascoded, folded in two rows
    dict set calls mn_ptat [list lismat::mirror mn_ptat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode -rows 2]
    dict set calls mn_ctat [list lismat::mirror mn_ctat -dev sg13_lv_nmos -w $sink_w -l $sink_l -ratio {1 1} -pattern abba -dummies $mirror_dummies -cascode $sink_cascode -rows 2]

    dict set calls ain [list lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross]

    # input pairs of the reference amplifiers
    dict set calls a1_pair [list lismat::diffpair a1_pair -dev sg13_lv_nmos -w $a1_pair_w -l $a1_pair_l -pattern cross -dummies $pair_dummies]
    dict set calls a2_pair [list lismat::diffpair a2_pair -dev sg13_lv_nmos -w $a2_pair_w -l $a2_pair_l -pattern cross -dummies $pair_dummies]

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
    }

    # reference amplifiers around their pairs' rings
    foreach amplifier {a1 a2} {
        dict set calls ${amplifier}amp [list amp_layout::draw $amplifier $sizes]
    }
    return $calls
}

proc floorplan::tsfe::size {cell} {
    lassign [lismat::cell_bbox $cell] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# every cell of the block, then tsfe_core and the top cell tsfe
proc floorplan::tsfe::draw {sizes} {
    variable cells
    set calls [calls $sizes]
    set amplifiers {}
    foreach cell $cells {
        set result [{*}[dict get $calls $cell]]
        if {$cell in {a1amp a2amp}} {
            dict set amplifiers [string range $cell 0 1] $result
        }
    }
    set core [core]
    top $core $amplifiers
}

# Rows of tsfe_core, bottom up: the sink banks, the channel, the
# resistors and qsense, the loose PMOS devices with the PTAT source bank,
# and the start-up pull-down with the CTAT source bank.
proc floorplan::tsfe::core {} {
    variable gap
    variable device_gap
    variable pitch
    variable core_tracks
    variable core_ports
    variable devices

    set name tsfe_core
    set state [start $name]

    set state [place $state mn_ptat 0 0]
    set y [expr {[lindex [cell_box $state mn_ptat] 3] + $gap}]
    set state [place $state mn_ctat 0 $y]
    set channel_y1 [expr {[lindex [cell_box $state mn_ctat] 3] + $gap}]
    set track {}
    set index 0
    foreach net $core_tracks {
        dict set track $net [expr {$channel_y1 + ($index + 0.5) * $pitch}]
        incr index
    }
    set channel_y2 [expr {$channel_y1 + $index * $pitch}]

    # resistors and qsense above the channel
    set row_y [expr {$channel_y2 + $gap}]
    set x 0
    set top $row_y
    foreach cell {rref qsense rsnk} {
        set state [place $state $cell $x $row_y {metal2 metal3 metal4}]
        lassign [cell_box $state $cell] - - x2 y2
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }

    # The label of qsense's ring lies at its corner, so the ring's lower
    # side stands in as the port.
    lassign [label $state qsense VSS] layer box
    lassign $box - ly1 - ly2
    lassign [cell_box $state qsense] qx1 - qx2 -
    set centre [expr {($ly1 + $ly2) / 2.0}]
    dict set state cells qsense labels VSS [list metal1 [list [expr {$qx1 + 0.5}] [expr {$centre - 0.2}] [expr {$qx2 - 1.5}] [expr {$centre + 0.2}]]]

    # source banks, each with its loose devices to the right
    set row_y [expr {$top + $gap}]
    # the second row starts further in, so that its pads' columns pass
    # those of the first
    foreach {bank loose x} {mp_ptat {xmsu_sense xmb1 xmb2 xmsu_inj1 xmsu_inj2 xmsu_inj3} 0 mp_ctat {xmsu_pd} 2.4} {
        set top $row_y
        foreach device $loose {
            lassign [dict get $devices $device] model w l
            set state [device $state $device $model [list w $w l $l nf 1 m 1] $x $row_y]
            lassign [cell_box $state $device] - - x y2
            set x [expr {$x + $device_gap}]
            set top [expr {max($top, $y2)}]
        }
        set state [place $state $bank $x $row_y]
        set top [expr {max($top, [lindex [cell_box $state $bank] 3])}]
        set row_y [expr {$top + $gap}]
    }

    set connections {
        mn_ptat DA snk_pg mn_ptat DB IPTAT_SNK mn_ptat G snk_pg mn_ptat CG snk_c mn_ptat S VSS mn_ptat BULK VSS
        mn_ctat DA snk_cg mn_ctat DB ICTAT_SNK mn_ctat G snk_cg mn_ctat CG snk_c mn_ctat S VSS mn_ctat BULK VSS
        rref A1 ptat_b rref A2 ptat_c rref B1 ctat_b rref B2 VSS rref VSS VSS
        rref_sense A1 ptat_b.sense rref_sense B1 ctat_b.sense
        qsense VSS VSS
        rsnk A1 snk_p rsnk A2 snk_pg rsnk B1 snk_c rsnk B2 snk_cg rsnk VSS VSS
        mp_ptat DA ptat_a mp_ptat DB ptat_b mp_ptat DC IPTAT_SRC mp_ptat DD snk_p mp_ptat G pgate_p mp_ptat S VDD mp_ptat BULK VDD
        mp_ctat DA ctat_b mp_ctat DB ICTAT_SRC mp_ctat DC snk_c mp_ctat G pgate_c mp_ctat S VDD mp_ctat BULK VDD
    }
    dict for {device entry} $devices {
        foreach port {D G S B} net [lindex $entry 3] {
            lappend connections $device $port $net
        }
    }

    # Kelvin taps at the heads of rptat and rctat: a Metal2 stub from the
    # head's pad, away from the forcing column
    foreach {port side} {A1 right B1 left} {
        lassign [label $state rref $port] layer box
        lassign $box x1 y1 x2 y2
        if {$side eq "right"} {
            set stub [list $x2 $y1 [expr {$x2 + 1.4}] $y2]
            set tap [list [expr {$x2 + 1.0}] $y1 [expr {$x2 + 1.4}] $y2]
        } else {
            set stub [list [expr {$x1 - 1.4}] $y1 $x1 $y2]
            set tap [list [expr {$x1 - 1.4}] $y1 [expr {$x1 - 1.0}] $y2]
        }
        set state [paint $state rref_sense metal2 $stub]
        dict set state cells rref_sense labels $port [list metal2 $tap]
    }

    foreach cell {mn_ptat mn_ctat rref qsense rsnk mp_ptat mp_ctat} {
        set state [widen $state $cell]
    }

    set state [connect $state $connections $track]
    set state [qsense_taps $state $track]

    # tracks; the ports' run on to the right edge of the core
    set right 0
    dict for {cell entry} [dict get $state cells] {
        if {[dict exists $entry box]} {
            set right [expr {max($right, [lindex [dict get $entry box] 2])}]
        }
    }
    set right [expr {$right + 1.0}]
    foreach net $core_tracks {
        set extra {}
        set port [lindex [split $net .] 0]
        if {$port in $core_ports && ($net eq "$port.sense" || "$port.sense" ni $core_tracks)} {
            lappend extra $right
        }
        set state [track $state $net [dict get $track $net] $extra]
    }
    set index 1
    foreach port $core_ports {
        set net $port
        if {"$port.sense" in $core_tracks} {
            set net $port.sense
        }
        name $port metal4 [dict get $state tracks $net] $index
        incr index
    }
    magic::select clear

    write $name {rref rsnk}
    return $state
}

# Q1's collector spine (A) and the 8x group's (B) are Metal4; both are
# reached on Metal5 from their lower ends. The sense tap of ptat_a is
# taken from the upper end of A, past the last strap, where no current
# flows, and runs down beside qsense.
proc floorplan::tsfe::qsense_taps {state track} {
    lassign [label $state qsense A] - spine_a
    lassign [label $state qsense B] - spine_b
    lassign $spine_a ax1 ay1 ax2 ay2
    lassign $spine_b bx1 by1 bx2 by2
    set ax [expr {($ax1 + $ax2) / 2.0}]
    set bx [expr {($bx1 + $bx2) / 2.0}]
    set state [rise $state ptat_a $ax [expr {$ay1 + 0.3}] [dict get $track ptat_a]]
    set state [rise $state ptat_c $bx [expr {$by1 + 0.3}] [dict get $track ptat_c]]

    set tap_y [expr {$ay2 - 0.3}]
    set side_x [lismat::draw::snap [expr {[lindex [cell_box $state qsense] 2] + 1.2}]]
    lismat::draw::paint via4 [expr {$ax - 0.15}] [expr {$tap_y - 0.15}] [expr {$ax + 0.15}] [expr {$tap_y + 0.15}]
    set jog [list [expr {$ax - 0.2}] [expr {$tap_y - 0.2}] [expr {$side_x + 0.2}] [expr {$tap_y + 0.2}]]
    set sense_y [dict get $track ptat_a.sense]
    set column [list [expr {$side_x - 0.2}] [expr {$sense_y - 0.2}] [expr {$side_x + 0.2}] [expr {$tap_y + 0.2}]]
    if {![clear $state ptat_a.sense metal5 $jog] || ![clear $state ptat_a.sense metal5 $column]} {
        error "floorplan::tsfe: no room for the sense tap of ptat_a above and beside qsense"
    }
    set state [paint $state ptat_a.sense metal5 $jog]
    set state [paint $state ptat_a.sense metal5 $column]
    set state [add $state columns5 ptat_a.sense $side_x]
    return $state
}

# The top cell: tsfe_core below, the channel of joining tracks, and A1 and
# A2 side by side above it. Every joined port leaves its cell on a Metal4
# stub at the cell's side and reaches its track on Metal5.
proc floorplan::tsfe::top {core amplifiers} {
    variable gap
    variable pitch
    variable joins
    variable core_ports
    variable top_ports

    set name tsfe
    set state [start $name]
    set risers [expr {[dict size $joins] * $pitch + 1.2}]

    # tsfe_core and its port tracks in the top cell's um
    lassign [lismat::cell_bbox tsfe_core] cx1 cy1 cx2 cy2
    set core_dx [expr {0 - $cx1}]
    set core_dy [expr {0 - $cy1}]
    magic::load $name
    lismat::draw::place tsfe_core $core_dx $core_dy
    set core_top [expr {$cy2 - $cy1}]
    set core_right [expr {$cx2 - $cx1}]

    set channel_y1 [expr {$core_top + $gap}]
    set track {}
    set index 0
    foreach net [dict keys $joins] {
        dict set track $net [expr {$channel_y1 + ($index + 0.5) * $pitch}]
        incr index
    }
    set channel_y2 [expr {$channel_y1 + $index * $pitch}]

    # amplifiers, each with room on its left for its risers
    set x $risers
    set amp_y [expr {$channel_y2 + $gap}]
    set places {}
    foreach amplifier {a1 a2} {
        set cell ${amplifier}amp
        lassign [lismat::cell_bbox $cell] ax1 ay1 ax2 ay2
        set dx [expr {$x - $ax1}]
        set dy [expr {$amp_y - $ay1}]
        magic::load $name
        lismat::draw::place $cell $dx $dy
        dict set places $amplifier [list $dx $dy $x]
        set x [expr {$x + $ax2 - $ax1 + $risers}]
    }

    # core ports: a stub to the right of the core, then up
    set slot 0
    dict for {net ends} $joins {
        foreach {owner port} $ends {
            if {$owner eq "core"} {
                set source $port
                if {[dict exists $core tracks $port.sense]} {
                    set source $port.sense
                }
                lassign [shift [dict get $core tracks $source] $core_dx $core_dy] tx1 ty1 tx2 ty2
                set riser_x [expr {$core_right + 1.0 + $slot * $pitch}]
                set state [paint $state $net metal4 [list [expr {$tx2 - 0.4}] $ty1 [expr {$riser_x + 0.2}] $ty2]]
                set state [rise $state $net $riser_x [expr {($ty1 + $ty2) / 2.0}] [dict get $track $net]]
            } else {
                lassign [dict get $places $owner] dx dy left
                set amp_state [dict get $amplifiers $owner]
                lassign [shift [dict get $amp_state tracks $port] $dx $dy] tx1 ty1 tx2 ty2
                set riser_x [expr {$left - 1.0 - [lsearch [dict keys $joins] $net] * $pitch}]
                set state [paint $state $net metal4 [list [expr {$riser_x - 0.2}] $ty1 [expr {$tx1 + 0.4}] $ty2]]
                set state [rise $state $net $riser_x [expr {($ty1 + $ty2) / 2.0}] [dict get $track $net]]
            }
        }
        incr slot
    }
    dict for {net -} $joins {
        set state [track $state $net [dict get $track $net]]
    }

    # labels: ports and probed nets on the channel, the core's outputs on stubs
    set index 1
    foreach port $top_ports {
        if {[dict exists $joins $port]} {
            name $port metal4 [dict get $state tracks $port] $index
        } else {
            lassign [shift [dict get $core tracks $port] $core_dx $core_dy] tx1 ty1 tx2 ty2
            set stub [list [expr {$tx2 - 0.4}] $ty1 [expr {$tx2 + 0.6}] $ty2]
            set state [paint $state $port metal4 $stub]
            name $port metal4 $stub $index
        }
        incr index
    }
    foreach net [dict keys $joins] {
        if {$net ni $top_ports} {
            name $net metal4 [dict get $state tracks $net]
        }
    }
    lassign [shift [dict get $core tracks su_gate] $core_dx $core_dy] tx1 ty1 tx2 ty2
    set stub [list [expr {$tx2 - 0.4}] $ty1 [expr {$tx2 + 0.6}] $ty2]
    set state [paint $state su_gate metal4 $stub]
    name su_gate metal4 $stub
    magic::select clear

    write $name {rref rsnk a1_rz a2_rz}
    return $state
}

# Magic leaves the pSD out of an rppd generator cell when it writes that
# cell a second time in a session, so each resistor array's own GDS
# replaces its copy.
proc floorplan::tsfe::write {name resistors} {
    set path [file join [lismat::output] $name.gds]
    lismat::draw::write_gds $name $path
    foreach cell $resistors {
        lismat::ring_inner_gds $name $path $cell [file join [lismat::output] $cell.gds]
    }
    lassign [lismat::cell_bbox $name] x1 y1 x2 y2
    puts [format "%s: outline %.2f x %.2f um, %.0f um2" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
