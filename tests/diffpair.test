package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder diffpair]

test client_call {the client's call writes the cell and both netlists} -body {
    lassign [run_call client {lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross}] status message files
    list $status $message [lsearch -all -inline -glob $files ain.*]
} -result {0 ok {ain.cdl ain.gds ain.spice}}

test client_ports {drains, gates, source and bulk} -body {
    lsearch -inline -all [spice_lines [file join $scratch client ain.spice]] .subckt*
} -result {{.subckt ain DA DB GA GB S BULK}}

test client_quad {A B in the lower row and B A in the upper one, a dummy at each end of both} -body {
    set lines [spice_lines [file join $scratch client ain.spice]]
    list [lmap line [lsearch -all -inline -regexp $lines {^XM[AB]\d}] {lindex $line 0}] \
        [llength [lsearch -all -regexp $lines {^XM([AB])\d D\1 G\1 S BULK sg13_lv_nmos w=4u l=2u ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^XMDUMMY\d S S S BULK sg13_lv_nmos w=4u l=2u ng=1$}]]
} -result {{XMA1 XMB1 XMB2 XMA2} 4 4}

test client_cdl {the CDL view holds the four fingers and the dummies} -body {
    set lines [spice_lines [file join $scratch client ain.cdl]]
    list [llength [lsearch -all -regexp $lines {^MM[AB]\d D[AB] G[AB] S BULK sg13_lv_nmos w=4u l=2u ng=1 m=1$}]] \
        [llength [lsearch -all -regexp $lines {^MMDUMMY\d S S S BULK }]]
} -result {4 4}

test pmos_pair {a PMOS pair with two dummies at each end} -body {
    lassign [run_call pmos {lismat::diffpair pin -dev sg13_lv_pmos -w 6 -l 4 -dummies 2}] status message files
    set lines [spice_lines [file join $scratch pmos pin.spice]]
    list $status $message [llength [lsearch -all -regexp $lines {^XM[AB]\d D[AB] G[AB] S BULK sg13_lv_pmos w=3u l=4u ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^XMDUMMY\d }]]
} -result {0 ok 4 8}

test no_dummies {-dummies 0 leaves the quad alone} -body {
    lassign [run_call bare {lismat::diffpair bare -w 8 -l 2 -dummies 0}] status message files
    list $status $message [llength [lsearch -all -regexp [spice_lines [file join $scratch bare bare.spice]] {^XMDUMMY}]]
} -result {0 ok 0}

# bad calls stop with a clear error and leave the output folder empty
foreach {name call expected} {
    dev_nodevice {lismat::diffpair ain -dev nodevice -w 8 -l 2 -pattern cross}
        {*device 'nodevice' is not a MOS device of ihp-sg13g2*}
    dev_hv_nmos {lismat::diffpair ain -dev sg13_hv_nmos -w 8 -l 2}
        {*sg13_hv_nmos is a MOS device of ihp-sg13g2, but diffpair draws only*}
    pattern_unknown {lismat::diffpair ain -w 8 -l 2 -pattern abba}
        {*-pattern must be one of cross, got 'abba'*}
    width_below_minimum {lismat::diffpair ain -w 0.2 -l 2}
        {*-w 0.2 gives fingers of 0.1 um, below the kit's minimum of 0.15 um for sg13_lv_nmos*}
    width_off_grid {lismat::diffpair ain -w 8.005 -l 2}
        {*-w 8.005 gives fingers of 4.0025 um, off the 0.005 um grid*}
    length_below_minimum {lismat::diffpair ain -w 8 -l 0.1}
        {*-l 0.1 is below the kit's minimum of 0.13 um for sg13_lv_nmos*}
    length_off_grid {lismat::diffpair ain -w 8 -l 2.002}
        {*-l 2.002 is off the 0.005 um grid*}
    dummies_negative {lismat::diffpair ain -w 8 -l 2 -dummies -1}
        {*-dummies expects a whole number of zero or more, got '-1'*}
    unknown_option {lismat::diffpair ain -w 8 -l 2 -ratio 1:1}
        {*unknown option '-ratio'*}
    missing_value {lismat::diffpair ain -w 8 -l}
        {*option -l has no value*}
} {
    test $name "refused with a clear error, nothing written: $call" -body {
        lassign [run_call $name $call] status message files
        list $status [string match $expected $message] $files $message
    } -match glob -result [list 1 1 {} *]
}

test kit_nokit {loading lismat with PDK=nokit is refused before diffpair draws} -body {
    lassign [run_call kit_nokit {lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross} nokit] status message files
    list $status [string match {*PDK is 'nokit'*} $message] $files
} -result {1 1 {}}

cleanupTests
