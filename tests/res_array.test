package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder res_array]

test client_call {the client's call writes the cell and both netlists} -body {
    lassign [run_call client {lismat::res_array rptat -dev rppd -w 1.0 -l 12 -segments 8 -dummies 2}] status message files
    list $status $message $files
} -result {0 ok {rptat.cdl rptat.gds rptat.spice}}

test client_netlist {eight segments in series from A1 to A2 and four dummies on VSS} -body {
    set lines [spice_lines [file join $scratch client rptat.spice]]
    list [lsearch -inline -all $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^XRA\d+ \S+ \S+ VSS rppd w=1u l=12u$}]] \
        [llength [lsearch -all -regexp $lines {^XRD\d+ VSS VSS VSS rppd w=1u l=12u$}]] \
        [lindex [split [lindex $lines [lsearch -regexp $lines {^XRA1 }]]] 1] \
        [lindex [split [lindex $lines [lsearch -regexp $lines {^XRA8 }]]] 2]
} -result {{{.subckt rptat A1 A2 VSS}} 8 4 A1 A2}

test client_cdl {the CDL chains the same eight segments and leaves the dummies out} -body {
    set lines [spice_lines [file join $scratch client rptat.cdl]]
    list [lsearch -inline -all $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^RRA\d+ \S+ \S+ VSS rppd w=1u l=12u b=0 m=1$}]] \
        [llength [lsearch -all -regexp $lines {^RRD}]] \
        [lindex [split [lindex $lines [lsearch -regexp $lines {^RRA1 }]]] 1] \
        [lindex [split [lindex $lines [lsearch -regexp $lines {^RRA8 }]]] 2]
} -result {{{.subckt rptat A1 A2 VSS}} 8 0 A1 A2}

test client_gds_extblock {the GDS carries EXTBlock over every resistor body} -body {
    set script [file join $scratch extblock.py]
    set channel [open $script w]
    puts $channel {
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
bodies = pya.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
blocks = pya.Region(top.begin_shapes_rec(layout.layer(111, 0)))
print("lismat-extblock", bodies.count(), (bodies - blocks).count())
}
    close $channel
    set output [exec klayout -zz -rd path=[file join $scratch client rptat.gds] -r $script 2>@1]
    regexp -inline {lismat-extblock \d+ \d+} $output
} -result {{lismat-extblock 12 0}}

test interleaved {8:20 interleaves two resistors with their own ends} -body {
    lassign [run_call interleaved {lismat::res_array rpair -segments 8:20 -dummies 1}] status message files
    set lines [spice_lines [file join $scratch interleaved rpair.spice]]
    list $status $message [lsearch -inline -all $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^XRA}]] [llength [lsearch -all -regexp $lines {^XRB}]] \
        [llength [lsearch -all -regexp $lines {^XRD}]]
} -result {0 ok {{.subckt rpair A1 A2 B1 B2 VSS}} 8 20 2}

# Activ pieces with contacts: the substrate ties of a res_array
proc substrate_ties {path} {
    global scratch
    set script [file join $scratch ties.py]
    set channel [open $script w]
    puts $channel {
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
def region(number):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
print("lismat-ties", region(1).interacting(region(6)).count())
}
    close $channel
    set output [exec klayout -zz -rd path=$path -r $script 2>@1]
    regexp {lismat-ties (\d+)} $output -> count
    return $count
}

foreach {name call cell ties} {
    guard_none {lismat::res_array rbare -segments 8 -dummies 2 -guard none} rbare 2
    guard_none_interleaved {lismat::res_array rpbare -segments 8:20 -dummies 1 -guard none} rpbare 2
    guard_ptap {lismat::res_array rring -segments 8 -dummies 2 -guard ptap} rring 1
} {
    test $name "the substrate is tied with or without the ring: $call" -body {
        lassign [run_call $name $call] status message files
        list $status $message [substrate_ties [file join $scratch $name $cell.gds]]
    } -result [list 0 ok $ties]
}

proc gds_fix {path} {
    global root
    set status [catch {exec klayout -zz -rd path=$path -r [file join $root lismat klayout gds_fix.py] 2>@1} output]
    return [list $status [regexp -inline {lismat: error: [^\n]*|Unable to open file|unknown format} $output]]
}

test fix_missing_file {the GDS fix-up fails on a missing file} -body {
    gds_fix [file join $scratch no_such.gds]
} -result {1 {{Unable to open file}}}

test fix_garbled_file {the GDS fix-up fails on a file that is no GDS} -body {
    file copy -force [file join $root tests cases garbled_gds.txt] [file join $scratch garbled.gds]
    gds_fix [file join $scratch garbled.gds]
} -result {1 {{unknown format}}}

test fix_bare_body {the GDS fix-up fails on a resistor body with no implant around it} -body {
    exec klayout -zz -rd path=[file join $scratch bare.gds] -r [file join $root tests cases bare_polyres.py]
    lindex [gds_fix [file join $scratch bare.gds]] 0
} -result 1

foreach {name call expected} {
    segments_zero {lismat::res_array rptat -dev rppd -w 1.0 -l 12 -segments 0 -dummies 2}
        {*-segments expects a count above zero*got '0'*}
    width_below_minimum {lismat::res_array rptat -dev rppd -w 0.45 -l 12 -segments 8 -dummies 2}
        {*-w 0.45 is below the kit's minimum of 0.5 um for rppd*}
    length_below_minimum {lismat::res_array rptat -dev rppd -w 1.0 -l 0.4 -segments 8}
        {*-l 0.4 is below the kit's minimum of 0.5 um for rppd*}
    dummies_negative {lismat::res_array rptat -dev rppd -w 1.0 -l 12 -segments 8 -dummies -1}
        {*-dummies expects a whole number of zero or more, got '-1'*}
    dev_nodevice {lismat::res_array rptat -dev nodevice -w 1.0 -l 12 -segments 8}
        {*device 'nodevice' is not a resistor of ihp-sg13g2*}
    dev_rhigh {lismat::res_array rptat -dev rhigh -segments 8}
        {*rhigh is a resistor of ihp-sg13g2, but res_array draws only rppd*}
    interleave_asymmetric {lismat::res_array rpair -segments 7:49 -dummies 2}
        {*ratio 7:49 cannot share one centroid*2 groups have an odd unit count*}
    width_off_grid {lismat::res_array rptat -w 1.0001 -segments 8}
        {*-w 1.0001 is off the 0.005 um grid*}
    unknown_option {lismat::res_array rptat -segments 8 -pattern abba}
        {*unknown option '-pattern'*}
    missing_value {lismat::res_array rptat -segments}
        {*option -segments has no value*}
} {
    test $name "refused with a clear error, nothing written: $call" -body {
        lassign [run_call $name $call] status message files
        list $status [string match $expected $message] $files $message
    } -match glob -result [list 1 1 {} *]
}

cleanupTests
