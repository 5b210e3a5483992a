package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder mirror]
foreach file {options place netlist mirror} {
    source [file join $root lismat $file.tcl]
}

proc swap {order first second} {
    set value [lindex $order $first]
    lset order $first [lindex $order $second]
    lset order $second $value
    return $order
}

# instance names of a netlist in row order
proc instances {path pattern} {
    lmap line [spice_lines $path] {
        if {![regexp $pattern $line -> name]} {
            continue
        }
        set name
    }
}

# swap two places {row column} of a folded order
proc swap_places {grid first second} {
    set value [lindex $grid {*}$first]
    lset grid {*}$first [lindex $grid {*}$second]
    lset grid {*}$second $value
    return $grid
}

# centroid of every device of a folded order against the bank's centre
proc grid_centroids {grid} {
    set placement {}
    set row 0
    foreach order $grid {
        set column 0
        foreach group $order {
            lappend placement [list $group $row $column]
            incr column
        }
        incr row
    }
    lismat::place::centroids [llength $grid] [llength [lindex $grid 0]] $placement
}

# device of every finger of a netlist in row order, split into rows
proc netlist_grid {path rows} {
    set groups [lmap letter [instances $path {^XM([A-H])\d+ }] {string first $letter ABCDEFGH}]
    set columns [expr {[llength $groups] / $rows}]
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $groups [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# instance lines of the device fingers, without the dummies
proc finger_lines {path} {
    lsearch -all -inline -regexp [spice_lines $path] {^[XM]*[MC][A-H]\d+ }
}

test client_call {the client's call writes the cell and its netlist} -body {
    lassign [run_call client {lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1}] status message files
    list $status $message [lsearch -all -inline -glob $files mp.*]
} -result {0 ok {mp.cdl mp.gds mp.spice}}

test client_ports {drains in ratio order, then gate, source and bulk} -body {
    lsearch -inline -all [spice_lines [file join $scratch client mp.spice]] .subckt*
} -result {{.subckt mp DA DB DC DD G S BULK}}

test client_row {two fingers a unit in the order A B C D D C B A, a dummy at each end} -body {
    instances [file join $scratch client mp.spice] {^X(M[A-Z]+\d+) }
} -result {MA1 MB1 MC1 MD1 MD2 MC2 MB2 MA2 MDUMMY1 MDUMMY2}

test client_sizes {each finger is half the unit width, dummies tied to the source} -body {
    set lines [spice_lines [file join $scratch client mp.spice]]
    list [llength [lsearch -all -regexp $lines {^XM[A-D]\d (D[A-D]) G S BULK sg13_lv_pmos w=2u l=4u ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^XMDUMMY\d S S S BULK sg13_lv_pmos w=2u l=4u ng=1$}]] \
        [llength [lsearch -all -regexp $lines { m=}]]
} -result {8 2 0}

test client_cdl {the CDL view holds every finger and the dummies, whose bulk is a net of its own} -body {
    set lines [spice_lines [file join $scratch client mp.cdl]]
    list [llength [lsearch -all -regexp $lines {^MM[A-D]\d (D[A-D]) G S BULK sg13_lv_pmos w=2u l=4u ng=1 m=1$}]] \
        [llength [lsearch -all -regexp $lines {^MMDUMMY\d S S S BULK sg13_lv_pmos w=2u l=4u ng=1 m=1$}]]
} -result {8 2}

test three_devices {{1 2 1} gives device B four fingers around the centre} -body {
    lassign [run_call three {lismat::mirror m121 -dev sg13_lv_pmos -w 2 -l 4 -ratio {1 2 1}}] status message files
    list $status $message [instances [file join $scratch three m121.spice] {^X(M[A-C]\d+) }]
} -result {0 ok {MA1 MB1 MC1 MB2 MB3 MC2 MB4 MA2}}

test nmos_cascode {an NMOS bank with a cascode over every finger and its own gate port} -body {
    lassign [run_call nmos {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 8 -ratio {1 1} -dummies 2 -cascode 2}] status message files
    set lines [spice_lines [file join $scratch nmos mn.spice]]
    list $status $message [lsearch -inline -all $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^XM[AB]\d ([AB])_\d G S BULK sg13_lv_nmos w=2u l=8u ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^XC[AB]\d D[AB] CG [AB]_\d BULK sg13_lv_nmos w=2u l=2u ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^XMDUMMY\d S S S BULK sg13_lv_nmos w=2u l=10.25u ng=1$}]]
} -result {0 ok {{.subckt mn DA DB G CG S BULK}} 4 4 4}

test pattern_ab {pattern ab places one finger a unit, the odd device in the centre} -body {
    lismat::mirror_order test {2 1 2} 1 ab
} -result {0 2 1 2 0}

test order_client {abba on four single units} -body {
    lismat::mirror_order test {1 1 1 1} 2 abba
} -result {0 1 2 3 3 2 1 0}

test swapped_fails {two fingers of the client's row swapped fail the centroid check} -body {
    set order [lismat::mirror_order test {1 1 1 1} 2 abba]
    lismat::mirror_check_order {2 2 2 2} [swap $order 0 1]
} -returnCodes error -match glob -result {*group 0 has its centroid 0 rows and 0.5 columns off the centre*}

test swapped_fails_other_order {the same swap named the other way round fails} -body {
    set order [lismat::mirror_order test {1 1 1 1} 2 abba]
    lismat::mirror_check_order {2 2 2 2} [swap $order 1 0]
} -returnCodes error -match glob -result {*group 0 has its centroid*off the centre*}

test swapped_inner_fails {the two centre fingers of device D swapped with C fail} -body {
    set order [lismat::mirror_order test {1 1 1 1} 2 abba]
    lismat::mirror_check_order {2 2 2 2} [swap $order 4 5]
} -returnCodes error -match glob -result {*group 2 has its centroid*off the centre*}

test client_rows_one {-rows 1 writes exactly the netlists of the client's call} -body {
    lassign [run_call rows_one {lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1 -rows 1}] status message files
    list $status $message \
        [expr {[spice_lines [file join $scratch rows_one mp.spice]] eq [spice_lines [file join $scratch client mp.spice]]}] \
        [expr {[spice_lines [file join $scratch rows_one mp.cdl]] eq [spice_lines [file join $scratch client mp.cdl]]}]
} -result {0 ok 1 1}

test grid_one_row {one row is the order of mirror_order} -body {
    lismat::mirror_grid test {1 2 1} 2 abba 1
} -result {{0 1 2 1 1 2 1 0}}

test folded_client_order {the client's bank in two rows, device A on two corners} -body {
    lismat::mirror_grid test {1 1 1 1} 2 abba 2
} -result {{0 2 3 1} {1 3 2 0}}

test folded_client_centroids {every device of the client's bank in two rows has its centroid on the centre} -body {
    grid_centroids [lismat::mirror_grid test {1 1 1 1} 2 abba 2]
} -result {{0 2 0.0 0.0} {1 2 0.0 0.0} {2 2 0.0 0.0} {3 2 0.0 0.0}}

test folded_sink_order {the sink bank in two rows} -body {
    lismat::mirror_grid test {1 1} 2 abba 2
} -result {{0 1} {1 0}}

test folded_sink_centroids {both devices of the sink bank in two rows have their centroid on the centre} -body {
    grid_centroids [lismat::mirror_grid test {1 1} 2 abba 2]
} -result {{0 2 0.0 0.0} {1 2 0.0 0.0}}

test folded_four_rows {four rows of {2 2} keep every centroid on the centre} -body {
    grid_centroids [lismat::mirror_grid test {2 2} 2 abba 4]
} -result {{0 4 0.0 0.0} {1 4 0.0 0.0}}

test folded_client_call {the client's bank in two rows writes the cell, a dummy at both ends of each row} -body {
    lassign [run_call folded_client {lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1 -rows 2}] status message files
    list $status $message [lsearch -all -inline -glob $files mp.*] [instances [file join $scratch folded_client mp.spice] {^X(M[A-Z]+\d+) }]
} -result {0 ok {mp.cdl mp.gds mp.spice} {MA1 MC1 MD1 MB1 MB2 MD2 MC2 MA2 MDUMMY1 MDUMMY2 MDUMMY3 MDUMMY4}}

test folded_client_netlist_centroids {the netlist's row order puts every device on the centre} -body {
    grid_centroids [netlist_grid [file join $scratch folded_client mp.spice] 2]
} -result {{0 2 0.0 0.0} {1 2 0.0 0.0} {2 2 0.0 0.0} {3 2 0.0 0.0}}

test folded_client_lines {the folded netlists hold the instance lines of the one-row bank in another order, no m=} -body {
    set folded [file join $scratch folded_client mp]
    set row [file join $scratch client mp]
    set spice [finger_lines $folded.spice]
    set cdl [finger_lines $folded.cdl]
    list [llength $spice] [llength [lsort -unique [lmap line $spice {lindex $line 0}]]] \
        [expr {[lsort $spice] eq [lsort [finger_lines $row.spice]]}] [expr {$spice ne [finger_lines $row.spice]}] \
        [expr {[lsort $cdl] eq [lsort [finger_lines $row.cdl]]}] \
        [llength [lsearch -all -regexp [spice_lines $folded.spice] { m=}]] \
        [llength [lsearch -all -regexp [spice_lines $folded.spice] {^XMDUMMY\d S S S BULK sg13_lv_pmos w=2u l=4u ng=1$}]]
} -result {8 8 1 1 1 0 4}

test folded_sink_call {the sink bank in two rows holds every finger and cascode once} -body {
    lassign [run_call folded_sink {lismat::mirror mn_ptat -dev sg13_lv_nmos -w 10 -l 64 -ratio {1 1} -pattern abba -dummies 1 -cascode 1 -rows 2}] status message files
    lassign [run_call row_sink {lismat::mirror mn_ptat -dev sg13_lv_nmos -w 10 -l 64 -ratio {1 1} -pattern abba -dummies 1 -cascode 1}] row_status
    set folded [file join $scratch folded_sink mn_ptat.spice]
    set spice [finger_lines $folded]
    list $status $message $row_status [llength $spice] [llength [lsort -unique [lmap line $spice {lindex $line 0}]]] \
        [expr {[lsort $spice] eq [lsort [finger_lines [file join $scratch row_sink mn_ptat.spice]]]}] \
        [llength [lsearch -all -regexp [spice_lines $folded] { m=}]] \
        [llength [lsearch -all -regexp [spice_lines $folded] {^XMDUMMY\d S S S BULK sg13_lv_nmos w=5u l=65.25u ng=1$}]]
} -result {0 ok 0 8 8 1 0 4}

test folded_sink_netlist_centroids {the sink bank's netlist order puts both devices on the centre} -body {
    grid_centroids [netlist_grid [file join $scratch folded_sink mn_ptat.spice] 2]
} -result {{0 2 0.0 0.0} {1 2 0.0 0.0}}

# A1's bias bank: {1 2 2} in five rows of two puts the diode's two fingers
# in the middle row alone
test folded_row_without_device {a deep fold leaves a device out of some rows} -body {
    set grid [lismat::mirror_grid test {1 2 2} 2 abba 5]
    list $grid [grid_centroids $grid]
} -result {{{1 2} {1 2} {0 0} {2 1} {2 1}} {{0 2 0.0 0.0} {1 4 0.0 0.0} {2 4 0.0 0.0}}}

test folded_row_without_device_call {a bank whose row 0 lacks a device is drawn with every port labelled and every finger once} -body {
    lassign [run_call folded_gaps {
        lismat::mirror bias -dev sg13_lv_nmos -w 2 -l 4 -ratio {1 2 2} -pattern abba -dummies 1 -rows 5
        lismat::cell_labels bias {DA DB DC G S BULK}
    }] status message files
    set spice [finger_lines [file join $scratch folded_gaps bias.spice]]
    list $status $message [llength $spice] [llength [lsearch -all -regexp $spice {^XMA\d+ DA G S BULK}]]
} -result {0 ok 10 2}

test folded_swap_fails {device A moved to the other row in its column fails the centroid check} -body {
    set grid [lismat::mirror_grid test {1 1 1 1} 2 abba 2]
    lismat::mirror_check_grid {2 2 2 2} [swap_places $grid {0 0} {1 0}]
} -returnCodes error -match glob -result {*group 0 has its centroid 0.5 rows and 0 columns off the centre*}

test folded_swap_fails_other_order {the same swap named the other way round fails} -body {
    set grid [lismat::mirror_grid test {1 1 1 1} 2 abba 2]
    lismat::mirror_check_grid {2 2 2 2} [swap_places $grid {1 0} {0 0}]
} -returnCodes error -match glob -result {*group 0 has its centroid 0.5 rows and 0 columns off the centre*}

test folded_sink_swap_fails {the two fingers of row 0 of the sink bank swapped fail} -body {
    set grid [lismat::mirror_grid test {1 1} 2 abba 2]
    lismat::mirror_check_grid {2 2} [swap_places $grid {0 0} {0 1}]
} -returnCodes error -match glob -result {*group 0 has its centroid 0 rows and 0.5 columns off the centre*}

# bad calls stop with a clear error and leave the output folder empty
foreach {name call expected} {
    dev_nodevice {lismat::mirror mp -dev nodevice -w 4 -l 4 -ratio {1 1 1 1}}
        {*device 'nodevice' is not a MOS device of ihp-sg13g2*}
    dev_hv_pmos {lismat::mirror mp -dev sg13_hv_pmos -w 4 -l 4 -ratio {1 1 1 1}}
        {*sg13_hv_pmos is a MOS device of ihp-sg13g2, but mirror draws only sg13_lv_pmos, sg13_lv_nmos*}
    ratio_letter {lismat::mirror mp -w 4 -l 4 -ratio {1 x 1 1}}
        {*-ratio expects a list of whole numbers above zero such as {1 1 1 1}, got '1 x 1 1'*}
    ratio_colon {lismat::mirror mp -w 4 -l 4 -ratio 1:1}
        {*-ratio expects a list of whole numbers above zero*got '1:1'*}
    ratio_one_device {lismat::mirror mp -w 4 -l 4 -ratio {4}}
        {*-ratio {4} names one device; a mirror needs at least two*}
    ratio_nine_devices {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1 1 1 1 1 1}}
        {*names 9 devices; mirror routes at most 8*}
    pattern_unfilled {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -pattern ab}
        {*-ratio {1 1 1 1} cannot share one centroid in pattern ab: 4 devices have an odd finger count*}
    pattern_unknown {lismat::mirror mp -w 4 -l 4 -ratio {1 1} -pattern cross}
        {*-pattern must be one of abba, ab, got 'cross'*}
    dummies_negative {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -dummies -1}
        {*-dummies expects a whole number of zero or more, got '-1'*}
    width_below_minimum {lismat::mirror mp -w 0.2 -l 4 -ratio {1 1}}
        {*-w 0.2 gives fingers of 0.1 um, below the kit's minimum of 0.15 um for sg13_lv_pmos*}
    width_no_contact {lismat::mirror mp -w 0.5 -l 4 -ratio {1 1}}
        {*-w 0.5 gives fingers of 0.25 um; mirror needs 0.3 um for a contact column*}
    width_off_grid {lismat::mirror mp -w 4.005 -l 4 -ratio {1 1}}
        {*-w 4.005 gives fingers of 2.0025 um, off the 0.005 um grid*}
    length_below_minimum {lismat::mirror mp -w 4 -l 0.12 -ratio {1 1}}
        {*-l 0.12 is below the kit's minimum of 0.13 um for sg13_lv_pmos*}
    length_off_grid {lismat::mirror mp -w 4 -l 4.001 -ratio {1 1}}
        {*-l 4.001 is off the 0.005 um grid*}
    cascode_short {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 4 -ratio {1 1} -cascode 0.5}
        {*-cascode 0.5 is shorter than 1.0 um*}
    cascode_negative {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 4 -ratio {1 1} -cascode -2}
        {*-cascode expects a number of zero or more, got '-2'*}
    unknown_option {lismat::mirror mp -w 4 -l 4 -ratio {1 1} -guard ptap}
        {*unknown option '-guard'*}
    rows_zero {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -rows 0}
        {*-rows expects a whole number above zero, got '0'*}
    rows_word {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -rows two}
        {*-rows expects a whole number above zero, got 'two'*}
    rows_fraction {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -rows 1.5}
        {*-rows expects a whole number above zero, got '1.5'*}
    rows_above_fingers {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -rows 9}
        {*-rows 9 asks for more rows than the 8 fingers of -ratio {1 1 1 1} in pattern abba*}
    rows_uneven {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1} -rows 3}
        {*-rows 3 does not split the 8 fingers of -ratio {1 1 1 1} in pattern abba into equal rows*}
    rows_off_centroid {lismat::mirror mp -w 4 -l 4 -ratio {1 1} -pattern ab -rows 2}
        {*-rows 2 leaves a device off the centroid: -ratio {1 1} in pattern ab has 2 devices with an odd finger count*}
    rows_tie_reach {lismat::mirror mn -dev sg13_lv_nmos -w 10 -l 64 -ratio {4 4} -rows 8}
        {*-rows 8 with fingers of 5 um puts active 39.20 um from the ptap ring, beyond the 20.0 um of the kit's rule LU.b*}
} {
    test $name "refused with a clear error, nothing written: $call" -body {
        lassign [run_call $name $call] status message files
        list $status [string match $expected $message] $files $message
    } -match glob -result [list 1 1 {} *]
}

test kit_nokit {loading lismat with PDK=nokit is refused before mirror draws} -body {
    lassign [run_call kit_nokit {lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1}} nokit] status message files
    list $status [string match {*PDK is 'nokit'*} $message] $files
} -result {1 1 {}}

cleanupTests
