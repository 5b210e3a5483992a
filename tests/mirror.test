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
