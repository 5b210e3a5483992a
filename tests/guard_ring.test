package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder guard_ring]
foreach file {options netlist draw guard_ring} {
    source [file join $root lismat $file.tcl]
}

proc subckt_lines {path} {
    lsearch -inline -all [spice_lines $path] .subckt*
}

# instance lines of the last subcircuit of a netlist
proc last_body {path} {
    set lines [spice_lines $path]
    set start [lindex [lsearch -all $lines .subckt*] end]
    lrange $lines [expr {$start + 1}] end-1
}

proc registry_call {call cell} {
    return "$call; lismat::netlist::write \[file join \[lismat::output\] registry.txt\] \[dict get \$lismat::drawn $cell\]"
}

proc registry {name} {
    global scratch
    set channel [open [file join $scratch $name registry.txt]]
    set text [read $channel]
    close $channel
    return $text
}

test client_call {the client's ntap ring around the input pair ain} -body {
    lassign [run_call client {lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross; lismat::guard_ring -around ain -type ntap}] status message files
    list $status $message [lsearch -all -inline -glob $files ain_ring.*]
} -result {0 ok {ain_ring.cdl ain_ring.gds ain_ring.spice}}

test client_ports {ain_ring has the ports of ain, then RING} -body {
    set inner [lindex [subckt_lines [file join $scratch client ain.spice]] 0]
    set expected ".subckt ain_ring [lrange $inner 2 end] RING"
    expr {[lindex [subckt_lines [file join $scratch client ain_ring.spice]] end] eq $expected}
} -result 1

test nmos_ntap {an ntap ring around an NMOS mirror is a net of its own} -body {
    lassign [run_call nmos_ntap {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 4 -ratio {1 1}; lismat::guard_ring -around mn -type ntap}] status message files
    list $status $message $files [subckt_lines [file join $scratch nmos_ntap mn_ring.spice]]
} -result {0 ok {mn.cdl mn.gds mn.spice mn_ring.cdl mn_ring.gds mn_ring.spice} {{.subckt mn DA DB G S BULK} {.subckt mn_ring DA DB G S BULK RING}}}

test nmos_ntap_netlist {the ring's subcircuit holds one call of the inner cell and nothing else} -body {
    list [last_body [file join $scratch nmos_ntap mn_ring.spice]] [last_body [file join $scratch nmos_ntap mn_ring.cdl]]
} -result {{{Xmn DA DB G S BULK mn}} {{Xmn DA DB G S BULK mn}}}

test nmos_ntap_inner_text {the ring's netlists begin with the inner cell's own text} -body {
    set result {}
    foreach view {spice cdl} {
        set inner [spice_lines [file join $scratch nmos_ntap mn.$view]]
        set ring [spice_lines [file join $scratch nmos_ntap mn_ring.$view]]
        lappend result [expr {[lrange $ring 0 [llength $inner]-1] eq $inner}]
    }
    set result
} -result {1 1}

test hbt_ntap {an ntap ring around an hbt_array} -body {
    lassign [run_call hbt_ntap {lismat::hbt_array qsense -ratio 1:8 -pattern centroid3x3; lismat::guard_ring -around qsense -type ntap}] status message files
    list $status $message [lsearch -all -inline -glob $files qsense_ring.*] \
        [lindex [subckt_lines [file join $scratch hbt_ntap qsense_ring.spice]] end] \
        [last_body [file join $scratch hbt_ntap qsense_ring.cdl]]
} -result {0 ok {qsense_ring.cdl qsense_ring.gds qsense_ring.spice} {.subckt qsense_ring A B VSS RING} {{Xqsense A B VSS qsense}}}

test res_ntap {an ntap ring around a res_array} -body {
    lassign [run_call res_ntap {lismat::res_array rptat -segments 8; lismat::guard_ring -around rptat -type ntap}] status message files
    list $status $message [lsearch -all -inline -glob $files rptat_ring.*] \
        [lindex [subckt_lines [file join $scratch res_ntap rptat_ring.spice]] end]
} -result {0 ok {rptat_ring.cdl rptat_ring.gds rptat_ring.spice} {.subckt rptat_ring A1 A2 VSS RING}}

test res_ntap_gds {every resistor body in the ring's GDS keeps its pSD and EXTBlock} -body {
    set script [file join $scratch implants.py]
    set channel [open $script w]
    puts $channel {
import pya
layout = pya.Layout()
layout.read(path)
top = layout.cell("rptat_ring")
def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
bodies = region(128)
print("lismat-implants", bodies.count(), (bodies - region(14)).count(), (bodies - region(111)).count())
}
    close $channel
    set output [exec klayout -zz -rd path=[file join $scratch res_ntap rptat_ring.gds] -r $script 2>@1]
    regexp -inline {lismat-implants \d+ \d+ \d+} $output
} -result {{lismat-implants 12 0 0}}

test res_ptap {a ptap ring around a res_array is on VSS and adds no port} -body {
    lassign [run_call res_ptap {lismat::res_array rptat -segments 8; lismat::guard_ring -around rptat -type ptap}] status message files
    list $status $message [lsearch -all -inline -glob $files rptat_ring.*] \
        [lindex [subckt_lines [file join $scratch res_ptap rptat_ring.spice]] end] \
        [last_body [file join $scratch res_ptap rptat_ring.spice]]
} -result {0 ok {rptat_ring.cdl rptat_ring.gds rptat_ring.spice} {.subckt rptat_ring A1 A2 VSS} {{Xrptat A1 A2 VSS rptat}}}

test pmos_ptap {a ptap ring around a PMOS mirror adds the port RING, which ties the substrate} -body {
    lassign [run_call pmos_ptap [registry_call {lismat::mirror mp -w 4 -l 4 -ratio {1 1 1 1}; lismat::guard_ring -around mp -type ptap} mp_ring]] status message files
    list $status $message [lsearch -all -inline -glob $files mp_ring.*] \
        [lindex [subckt_lines [file join $scratch pmos_ptap mp_ring.spice]] end] [registry pmos_ptap]
} -result {0 ok {mp_ring.cdl mp_ring.gds mp_ring.spice} {.subckt mp_ring DA DB DC DD G S BULK RING} {ports {DA DB DC DD G S BULK RING} substrate RING}}

test nmos_ptap {a ptap ring around an NMOS mirror is on BULK and adds no port} -body {
    lassign [run_call nmos_ptap [registry_call {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 4 -ratio {1 1}; lismat::guard_ring -around mn -type ptap -name mn_guard} mn_guard]] status message files
    list $status $message [lsearch -all -inline -glob $files mn_guard.*] \
        [lindex [subckt_lines [file join $scratch nmos_ptap mn_guard.spice]] end] \
        [last_body [file join $scratch nmos_ptap mn_guard.spice]] [registry nmos_ptap]
} -result {0 ok {mn_guard.cdl mn_guard.gds mn_guard.spice} {.subckt mn_guard DA DB G S BULK} {{Xmn DA DB G S BULK mn}} {ports {DA DB G S BULK} substrate BULK}}

# bad calls stop with a clear error and write nothing beside the inner cell's files
set mn {lismat::mirror mn -dev sg13_lv_nmos -w 4 -l 4 -ratio {1 1}}
set mn_files {mn.cdl mn.gds mn.spice}
foreach {name call expected written} [list \
    around_missing {lismat::guard_ring -around nocell -type ntap} \
        {*-around nocell is no cell in magic*} {} \
    around_not_drawn {load spare; lismat::guard_ring -around spare -type ntap} \
        {*-around spare is a cell in magic, but lismat did not draw it in this session*} {} \
    around_required {lismat::guard_ring -type ntap} \
        {*option -around is required*} {} \
    type_unknown "$mn; lismat::guard_ring -around mn -type nwell" \
        {*-type must be one of ntap, ptap, got 'nwell'*} $mn_files \
    name_in_registry "$mn; lismat::guard_ring -around mn -type ptap -name mn" \
        {*cell name mn is taken*} $mn_files \
    name_in_magic "$mn; load spare; lismat::guard_ring -around mn -type ptap -name spare" \
        {*cell name spare is taken*} $mn_files \
    name_invalid "$mn; lismat::guard_ring -around mn -type ptap -name 9ring" \
        {*'9ring' is not a valid cell name*} $mn_files \
    unknown_option "$mn; lismat::guard_ring -around mn -type ptap -gap 2" \
        {*unknown option '-gap'*} $mn_files \
    missing_value "$mn; lismat::guard_ring -around mn -type" \
        {*option -type has no value*} $mn_files \
] {
    test $name "refused with a clear error, nothing written: $call" -body {
        lassign [run_call $name $call] status message files
        list $status [string match $expected $message] [expr {$files eq $written}] $message
    } -match glob -result [list 1 1 1 *]
}

test name_drawn_twice {a second ring under the same name is refused and the first stays} -body {
    lassign [run_call twice "$mn; lismat::guard_ring -around mn -type ptap; lismat::guard_ring -around mn -type ntap"] status message files
    list $status [string match {*cell name mn_ring is taken*} $message] $files \
        [lindex [subckt_lines [file join $scratch twice mn_ring.spice]] end]
} -result {1 1 {mn.cdl mn.gds mn.spice mn_ring.cdl mn_ring.gds mn_ring.spice} {.subckt mn_ring DA DB G S BULK}}

test kit_nokit {loading lismat with PDK=nokit is refused before guard_ring draws} -body {
    lassign [run_call kit_nokit "$mn; lismat::guard_ring -around mn -type ntap" nokit] status message files
    list $status [string match {*PDK is 'nokit'*} $message] $files
} -result {1 1 {}}

# closure of the ring's sides
set inner {1.6 1.6 8.4 6.4}
set lower {0 0 10 0.6}
set upper {0 7.4 10 8}
set left {0 0 0.6 8}
set right {9.4 0 10 8}

test ring_closed {four sides that meet at every corner pass} -body {
    lismat::check_ring [list $lower $upper $left $right] $inner
} -result 1

test ring_closed_any_order {the order of the sides does not matter} -body {
    lismat::check_ring [list $right $upper $left $lower] $inner
} -result 1

test ring_sides_closed {the sides that guard_ring draws form a closed ring} -body {
    lismat::check_ring [lismat::ring_sides -1.6 -1.6 21.6 11.6 0.6] {0 0 20 10}
} -result 1

test ring_side_missing {a ring without its upper side fails} -body {
    lismat::check_ring [list $lower $left $right] $inner
} -returnCodes error -result {ring: 3 sides given, a closed ring needs 4}

test ring_side_doubled {a ring with the lower side twice and no upper side fails} -body {
    lismat::check_ring [list $lower $lower $left $right] $inner
} -returnCodes error -result {ring: two sides lie on the lower side of the inner box}

test ring_gap_left {a grid step between the lower and the left side fails} -body {
    lismat::check_ring [list $lower $upper {0 0.605 0.6 8} $right] $inner
} -returnCodes error -result {ring: the lower and left sides do not meet, 0.005 um apart}

test ring_gap_right {a grid step between the lower and the right side fails} -body {
    lismat::check_ring [list {0 0 9.395 0.6} $upper $left $right] $inner
} -returnCodes error -result {ring: the right and lower sides do not meet, 0.005 um apart}

test ring_gap_left_reversed {the gap on the left fails with the sides in the other order} -body {
    lismat::check_ring [list $right {0 0.605 0.6 8} $upper $lower] $inner
} -returnCodes error -result {ring: the lower and left sides do not meet, 0.005 um apart}

test ring_gap_right_reversed {the gap on the right fails with the sides in the other order} -body {
    lismat::check_ring [list $right $left $upper {0 0 9.395 0.6}] $inner
} -returnCodes error -result {ring: the right and lower sides do not meet, 0.005 um apart}

test ring_corner_point {sides that touch at a corner point only fail} -body {
    lismat::check_ring [list {0.6 0 10 0.6} $upper {0 0.6 0.6 8} $right] $inner
} -returnCodes error -result {ring: the lower and left sides meet at a corner point only}

test ring_over_inner {a side across the inner box fails} -body {
    lismat::check_ring [list $lower $upper {0 0 2 8} $right] $inner
} -returnCodes error -match glob -result {ring: side {0 0 2 8} does not lie on exactly one side*}

# CDL calls of a subcircuit
test cdl_subcircuit {an instance of a named subcircuit is an X line} -body {
    lismat::netlist::cdl core_ring {A VSS RING} {{core core {A VSS} {}}} test core
} -result {* core_ring, written by test
.subckt core_ring A VSS RING
Xcore A VSS core
.ends core_ring
}

test cdl_subcircuit_one_net {a subcircuit call with every port on one net is kept} -body {
    lindex [split [lismat::netlist::cdl core_ring {VSS} {{core core {VSS VSS} {}}} "" core] \n] 1
} -result {Xcore VSS VSS core}

test cdl_subcircuit_parameters {a subcircuit call with parameters is refused} -body {
    lismat::netlist::cdl core_ring {A VSS} {{core core {A VSS} {w 1u}}} "" core
} -returnCodes error -match glob -result {*instance core calls subcircuit core with parameters w*}

test cdl_subcircuit_not_named {a subcircuit the caller does not name is still refused} -body {
    lismat::netlist::cdl core_ring {A VSS} {{core core {A VSS} {}}}
} -returnCodes error -match glob -result {*model 'core', which has no CDL form*}

cleanupTests
