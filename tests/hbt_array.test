package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder hbt_array]

test client_call {the client's call writes the cell and both netlists} -body {
    lassign [run_call client {lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap}] status message files
    list $status $message [lsearch -all -inline -glob $files qsense.*]
} -result {0 ok {qsense.cdl qsense.gds qsense.spice}}

test client_netlist_ports {the netlist's ports are the two groups and VSS} -body {
    lsearch -inline -all [spice_lines [file join $scratch client qsense.spice]] .subckt*
} -result {{.subckt qsense A B VSS}}

test client_netlist_units {one unit on A and eight on B, each a diode to VSS} -body {
    set lines [spice_lines [file join $scratch client qsense.spice]]
    list [llength [lsearch -all -regexp $lines {^XQ\d+ A A VSS VSS npn13G2 }]] \
        [llength [lsearch -all -regexp $lines {^XQ\d+ B B VSS VSS npn13G2 }]] \
        [llength [lsearch -all -regexp $lines {^X}]] \
        [llength [lsearch -all -regexp $lines { m=}]]
} -result {1 8 9 0}

test client_cdl {the CDL holds the same nine units as Q lines} -body {
    set lines [spice_lines [file join $scratch client qsense.cdl]]
    list [lsearch -inline -all $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^QQ\d+ A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1$}]] \
        [llength [lsearch -all -regexp $lines {^QQ\d+ B B VSS VSS npn13G2 le=900e-9 we=70.0n m=1$}]] \
        [llength [lsearch -all -regexp $lines {^[^*.]}]]
} -result {{{.subckt qsense A B VSS}} 1 8 9}

test defaults_only {a call with every option left at its default draws 1:8 in 3x3} -body {
    lassign [run_call defaults {lismat::hbt_array qdefault}] status message files
    set lines [spice_lines [file join $scratch defaults qdefault.spice]]
    list $status $message [llength [lsearch -all -regexp $lines {^XQ\d+ B B VSS VSS npn13G2 }]]
} -result {0 ok 8}

test other_ratio {2:7 in a 3x3 array works} -body {
    lassign [run_call ratio_2_7 {lismat::hbt_array q27 -ratio 2:7}] status message files
    set lines [spice_lines [file join $scratch ratio_2_7 q27.spice]]
    list $status $message [llength [lsearch -all -regexp $lines {^XQ\d+ A A VSS VSS npn13G2 }]] \
        [llength [lsearch -all -regexp $lines {^XQ\d+ B B VSS VSS npn13G2 }]]
} -result {0 ok 2 7}

test other_pattern {1:24 in a 5x5 array works} -body {
    lassign [run_call pattern_5x5 {lismat::hbt_array q24 -ratio 1:24 -pattern centroid5x5}] status message files
    set lines [spice_lines [file join $scratch pattern_5x5 q24.spice]]
    list $status $message [llength [lsearch -all -regexp $lines {^XQ\d+ B B VSS VSS npn13G2 }]]
} -result {0 ok 24}

# Substrate ties on the unit rings: Metal1 pieces that hold a contact on the
# Activ of the shared rings, one where each strap crosses a ring.
proc ring_ties {path} {
    global scratch
    set script [file join $scratch ring_ties.py]
    set channel [open $script w]
    puts $channel {
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
def region(number):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
rings = pya.Region([polygon for polygon in region(1).each() if polygon.holes() > 0])
ties = region(8).interacting(region(6) & rings)
print("lismat-ties", ties.count())
}
    close $channel
    set output [exec klayout -zz -rd path=$path -r $script 2>@1]
    regexp {lismat-ties (\d+)} $output -> count
    return $count
}

foreach {name call cell ties} {
    guard_none_3x3 {lismat::hbt_array qn33 -ratio 1:8 -guard none} qn33 12
    guard_none_2_7 {lismat::hbt_array qn27 -ratio 2:7 -guard none} qn27 12
    guard_none_5x5 {lismat::hbt_array qn55 -ratio 1:24 -pattern centroid5x5 -guard none} qn55 30
    guard_none_2x2 {lismat::hbt_array qn22 -ratio 2:2 -pattern centroid2x2 -guard none} qn22 6
    guard_none_four {lismat::hbt_array qn4 -ratio 1:2:2:4 -guard none} qn4 12
} {
    test $name "without a guard ring every strap ties the unit rings it crosses: $call" -body {
        lassign [run_call $name $call] status message files
        list $status $message [lsearch -all -inline -glob $files $cell.*] [ring_ties [file join $scratch $name $cell.gds]]
    } -result [list 0 ok [list $cell.cdl $cell.gds $cell.spice] $ties]
}

# bad calls stop with a clear error and leave the output folder empty
foreach {name call expected} {
    unknown_option {lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -colour red}
        {*unknown option '-colour'*}
    missing_value {lismat::hbt_array qsense -dev npn13G2 -ratio}
        {*option -ratio has no value*}
    ratio_1_x {lismat::hbt_array qsense -ratio 1:x -pattern centroid3x3}
        {*-ratio expects a ratio of whole numbers above zero*'1:x'*}
    ratio_1_7 {lismat::hbt_array qsense -ratio 1:7 -pattern centroid3x3}
        {*ratio 1:7 has 8 units, but a 3x3 array holds 9*}
    pattern_nosuch {lismat::hbt_array qsense -ratio 1:8 -pattern nosuch}
        {*unknown pattern 'nosuch'*}
    dev_nodevice {lismat::hbt_array qsense -dev nodevice -ratio 1:8}
        {*device 'nodevice' is not an HBT of ihp-sg13g2*}
    guard_nwell {lismat::hbt_array qsense -guard nwell}
        {*-guard must be one of ptap, none*}
    bad_name {lismat::hbt_array 9q -ratio 1:8}
        {*'9q' is not a valid cell name*}
    guard_none_1_3 {lismat::hbt_array qn13 -ratio 1:3 -pattern centroid2x2 -guard none}
        {*ratio 1:3 cannot share one centroid in a 2x2 array: 2 groups have an odd unit count*}
} {
    test $name "refused with a clear error, nothing written: $call" -body {
        lassign [run_call $name $call] status message files
        list $status [string match $expected $message] $files $message
    } -match glob -result [list 1 1 {} *]
}

test kit_nokit {loading lismat with PDK=nokit is refused} -body {
    lassign [run_call kit_nokit {lismat::hbt_array qsense} nokit] status message files
    list $status $message $files
} -result {1 {error lismat: PDK is 'nokit', but lismat draws for ihp-sg13g2 only; set PDK=ihp-sg13g2 and start magic with that kit's rc file} {}}

cleanupTests
