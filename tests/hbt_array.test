package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder hbt_array]

test client_call {the client's call writes the cell and its netlist} -body {
    lassign [run_call client {lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap}] status message files
    list $status $message [lsearch -all -inline -glob $files qsense.*]
} -result {0 ok {qsense.gds qsense.spice}}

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
