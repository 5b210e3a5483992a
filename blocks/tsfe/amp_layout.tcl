namespace eval amp_layout {
    variable here [file dirname [file normalize [info script]]]

    # outline in um
    variable gap 4.0
    variable bias_row_max 160.0
    variable wire 0.4
    variable track_pitch 0.8

    # nets of the amplifier, in the order of its subcircuit's ports first
    variable ports {INP INN OUT IBIAS VDD VSS}
    variable nets {INP INN OUT IBIAS VDD VSS da db tail}
}

source [file join $amp_layout::here amps.tcl]
if {![namespace exists ::lismat::route]} {
    source [file join $amp_layout::here .. .. lismat block.tcl]
}
namespace eval amp_layout {
    namespace path ::lismat::route
}

# The Miller capacitor from the kit's generator, as n x n units; returns
# its cell
proc amp_layout::capacitor {name miller} {
    set scratch ${name}_scratch
    lismat::draw::new_cell $scratch
    magic::box values 0 0 0 0
    set unit [dict get $miller unit]
    set pieces [dict get $miller pieces]
    magic::gencell sg13g2::cap_cmim ${name} w $unit l $unit nx $pieces ny $pieces doports 0
    set cell [lindex [magic::cellname list children $scratch] 0]
    if {$cell eq ""} {
        error "amp_layout: the kit's cap_cmim generator drew no cell"
    }
    return $cell
}

# Bias bank rows: the fewest that keep the row within bias_row_max, or the
# shortest row where no fold does. A fold that the mirror would refuse, for
# its centroid or for its tie reach, is passed over.
proc amp_layout::bias_rows {bias dummies} {
    variable bias_row_max
    set ratio [dict get $bias ratio]
    set finger [expr {[dict get $bias w] / 2.0}]
    set length [dict get $bias l]
    set fingers [expr {2 * [tcl::mathop::+ {*}$ratio]}]
    set pitch [expr {[lismat::mirror_island_width $length 0] + $lismat::mos_island_gap}]
    set ports {}
    foreach index [lsearch -all $ratio *] {
        lappend ports D[string index ABCDEFGH $index]
    }
    lappend ports G S BULK
    set best ""
    set shortest Inf
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        if {$fingers % $rows} {
            continue
        }
        if {[catch {
            set grid [lismat::mirror_grid amp_layout $ratio 2 abba $rows]
            lismat::check_tie_reach amp_layout [lismat::mirror_frame sg13_lv_nmos $finger $length 0 $grid $dummies $ports]
        }]} {
            continue
        }
        set row [expr {($fingers / $rows + 2 * $dummies) * $pitch}]
        if {$row <= $bias_row_max} {
            return $rows
        }
        if {$row < $shortest} {
            set best $rows
            set shortest $row
        }
    }
    if {$best eq ""} {
        error "amp_layout: the mirror accepts no fold of the bias bank {$ratio}"
    }
    return $best
}

proc amp_layout::draw {amplifier sizes} {
    variable gap
    variable track_pitch
    variable wire
    variable ports
    variable nets

    # sizes checked before anything is drawn
    set parts [amps::parts $amplifier $sizes]
    set name ${amplifier}amp
    set ring ${amplifier}_pair_ring
    if {![dict exists $lismat::drawn $ring]} {
        error "amp_layout: $ring is not drawn in this session; draw ${amplifier}_pair and its ring first"
    }
    set mirror_dummies [dict get $parts dummies mirror]
    set res_dummies [dict get $parts dummies res]
    set bias [dict get $parts bias]
    set rows [bias_rows $bias $mirror_dummies]

    # matched groups
    foreach part {load stage} {
        set group [dict get $parts $part]
        lismat::mirror ${amplifier}_$part -dev sg13_lv_pmos -w [dict get $group w] -l [dict get $group l] \
            -ratio [dict get $group ratio] -pattern abba -dummies $mirror_dummies
    }
    lismat::mirror ${amplifier}_bias -dev sg13_lv_nmos -w [dict get $bias w] -l [dict get $bias l] \
        -ratio [dict get $bias ratio] -pattern abba -dummies $mirror_dummies -rows $rows
    set nulling [dict get $parts nulling]
    lismat::res_array ${amplifier}_rz -dev rppd -w [dict get $nulling w] -l [dict get $nulling l] \
        -segments [dict get $nulling segments] -dummies $res_dummies
    set cap [capacitor ${amplifier}_cc [dict get $parts miller]]

    # floorplan: bias bank below, the channel of tracks, pair and load on
    # the left, nulling resistor and second stage on the right, and the
    # capacitor over the right side from the bottom
    set state [start $name]
    set state [place $state ${amplifier}_bias 0 0]
    lassign [cell_box $state ${amplifier}_bias] - - bias_x2 bias_y2
    set channel_y1 [expr {$bias_y2 + $gap}]
    set channel_y2 [expr {$channel_y1 + [llength $nets] * $track_pitch}]
    set upper [expr {$channel_y2 + $gap}]

    set state [place $state $ring 0 $upper]
    lassign [cell_box $state $ring] - - ring_x2 ring_y2
    set state [place $state ${amplifier}_load 0 [expr {$ring_y2 + $gap}]]
    lassign [cell_box $state ${amplifier}_load] - - load_x2 load_y2
    set right [expr {max($ring_x2, $load_x2) + $gap}]
    set state [place $state ${amplifier}_rz $right $upper]
    lassign [cell_box $state ${amplifier}_rz] - - rz_x2 rz_y2
    set state [place $state ${amplifier}_stage $right [expr {$rz_y2 + $gap}]]
    lassign [cell_box $state ${amplifier}_stage] - - stage_x2 stage_y2

    set state [capacitor_place $state $cap $right]

    # tracks of the channel, one a net
    set track {}
    set index 0
    foreach net $nets {
        dict set track $net [expr {$channel_y1 + ($index + 0.5) * $track_pitch}]
        incr index
    }

    # every port to its net's track
    set connections [list \
        $ring DA da $ring DB db $ring GA INN $ring GB INP $ring S tail $ring BULK VSS $ring RING VDD \
        ${amplifier}_load DA da ${amplifier}_load DB db ${amplifier}_load G da ${amplifier}_load S VDD ${amplifier}_load BULK VDD \
        ${amplifier}_stage DA OUT ${amplifier}_stage DB OUT ${amplifier}_stage G db ${amplifier}_stage S VDD ${amplifier}_stage BULK VDD \
        ${amplifier}_bias DA IBIAS ${amplifier}_bias DB tail ${amplifier}_bias DC OUT ${amplifier}_bias G IBIAS \
        ${amplifier}_bias S VSS ${amplifier}_bias BULK VSS \
        ${amplifier}_rz A1 db ${amplifier}_rz VSS VSS]
    set state [connect $state $connections $track]
    set state [capacitor_zero $state $amplifier]
    foreach net $nets {
        set extra {}
        if {$net eq "OUT"} {
            lappend extra [dict get $state cap via_x]
        }
        set state [track $state $net [dict get $track $net] $extra]
    }
    set state [capacitor_out $state [dict get $track OUT]]

    # port labels on the tracks
    set index 1
    foreach port $ports {
        lismat::draw::port $port metal4 $index {*}[dict get $state tracks $port]
        incr index
    }
    magic::select clear

    # Magic leaves the pSD out of the rppd generator cell when it writes it a
    # second time in a session, so the resistor's own GDS replaces its copy.
    set path [file join [lismat::output] $name.gds]
    lismat::draw::write_gds $name $path
    lismat::ring_inner_gds $name $path ${amplifier}_rz [file join [lismat::output] ${amplifier}_rz.gds]
    lassign [lismat::cell_bbox $name] x1 y1 x2 y2
    puts [format "%s: outline %.2f x %.2f um, %.0f um2" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    return $state
}

# The capacitor with its lower left corner at {x 0}; its plates, read back
# from a GDS of the generator cell, are kept for the wiring.
proc amp_layout::capacitor_place {state cap x} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] amp_layout_[pid]_[expr {int(rand() * 1e9)}]]
    file mkdir $folder
    set probe [file join $folder $cap.gds]
    magic::load $cap
    magic::gds write $probe
    set boxes [gds_boxes $probe {metal5 metal6 mim}]
    file delete -force $folder
    lassign [lismat::cell_bbox $cap] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {0 - $y1}]
    magic::load [dict get $state name]
    lismat::draw::place $cap $dx $dy
    foreach layer {metal5 metal6 mim} {
        if {![dict exists $boxes $layer]} {
            error "amp_layout: the capacitor $cap has no $layer"
        }
        set shifted {}
        foreach box [dict get $boxes $layer] {
            lappend shifted [shift $box $dx $dy]
        }
        dict set state cap $layer $shifted
    }

    # one bottom plate over the gaps between the columns
    set plate [union [dict get $state cap metal5]]
    set state [paint $state OUT metal5 $plate]
    dict set state cap plate $plate

    # Via4 to the bottom plate between two columns of MIM, or beside the
    # only one, never under the MIM itself
    set mim [union [dict get $state cap mim]]
    lassign $mim mim_x1 mim_y1 mim_x2 mim_y2
    set xs {}
    foreach box [dict get $state cap mim] {
        lappend xs [lindex $box 0] [lindex $box 2]
    }
    set xs [lsort -real -unique $xs]
    set via_x [expr {([lindex $plate 0] + $mim_x1) / 2.0}]
    for {set index 1} {$index + 1 < [llength $xs]} {incr index 2} {
        set via_x [expr {([lindex $xs $index] + [lindex $xs [expr {$index + 1}]]) / 2.0}]
        break
    }
    dict set state cap via_x [lismat::draw::snap $via_x]
    dict set state cap mim_box $mim
    return $state
}

# bottom plate to the OUT track
proc amp_layout::capacitor_out {state track_y} {
    set x [dict get $state cap via_x]
    lassign [dict get $state cap plate] - plate_y1 - plate_y2
    if {$track_y - 0.2 < $plate_y1 || $track_y + 0.2 > $plate_y2} {
        error "amp_layout: the OUT track at $track_y um does not pass under the capacitor's bottom plate"
    }
    lismat::draw::paint via4 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
    return $state
}

# Top plates joined above the MIM, and taken to the nulling resistor by a
# TopVia1 onto a Metal5 pad above the bottom plate, a Via4 and a Metal4
# jog to the resistor's Metal3 column.
proc amp_layout::capacitor_zero {state amplifier} {
    lassign [dict get $state cap mim_box] mim_x1 mim_y1 mim_x2 mim_y2
    lassign [union [dict get $state cap metal6]] top_x1 top_y1 top_x2 top_y2
    lassign [dict get $state cap plate] plate_x1 plate_y1 plate_x2 plate_y2
    set bridge_y1 [expr {$mim_y2 - 0.4}]
    set bridge_y2 [expr {$top_y2 + 1.0}]
    set state [paint $state zero metal6 [list $top_x1 $bridge_y1 $top_x2 $bridge_y2]]
    set pad_y [expr {$plate_y2 + 2.8}]

    set state [drop $state zero ${amplifier}_rz A2 $pad_y]
    set column [lindex [dict get $state columns zero] end]
    set via4_x [expr {$column + 1.0}]
    set via5_x [expr {min(max($via4_x + 1.6, $top_x1 + 1.3), $top_x2 - 1.3)}]
    if {abs($via5_x - $via4_x) < 1.6} {
        error "amp_layout: no room for the TopVia1 of the top plate beside the Via4 at $via4_x um"
    }
    set left [expr {min($via4_x, $via5_x) - 0.8}]
    set right [expr {max($via4_x, $via5_x) + 0.8}]
    set state [paint $state zero metal4 [list [expr {$column - 0.2}] [expr {$pad_y - 0.4}] [expr {$via4_x + 0.4}] [expr {$pad_y + 0.4}]]]
    lismat::draw::paint via3 [expr {$column - 0.15}] [expr {$pad_y - 0.15}] [expr {$column + 0.15}] [expr {$pad_y + 0.15}]
    set state [paint $state zero metal5 [list $left [expr {$pad_y - 0.8}] $right [expr {$pad_y + 0.8}]]]
    lismat::draw::paint via4 [expr {$via4_x - 0.4}] [expr {$pad_y - 0.4}] [expr {$via4_x + 0.4}] [expr {$pad_y + 0.4}]
    set state [paint $state zero metal6 [list [expr {$via5_x - 1.3}] $bridge_y1 [expr {$via5_x + 1.3}] [expr {$pad_y + 1.3}]]]
    lismat::draw::paint via5 [expr {$via5_x - 0.8}] [expr {$pad_y - 0.8}] [expr {$via5_x + 0.8}] [expr {$pad_y + 0.8}]
    return $state
}
