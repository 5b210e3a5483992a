package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {options place netlist res_array} {
    source [file join $root lismat $file.tcl]
}

proc swap {order first second} {
    set value [lindex $order $first]
    lset order $first [lindex $order $second]
    lset order $second $value
    return $order
}

test single {one resistor is a plain row} -body {
    lismat::res_order test 8
} -result {0 0 0 0 0 0 0 0}

test interleave_block {8:100 places eight PTAT segments symmetrically among the CTAT ones} -body {
    set order [lismat::res_order test {8 100}]
    list [llength $order] [llength [lsearch -all $order 0]] [lismat::res_check_order {8 100} $order] \
        [expr {[lreverse $order] eq $order}]
} -result {108 8 1 1}

test interleave_small {2:4 puts the pair of A in the middle} -body {
    lismat::res_order test {2 4}
} -result {1 1 0 0 1 1}

# first place whose right neighbour holds another group
proc unequal {order} {
    for {set index 0} {$index + 1 < [llength $order]} {incr index} {
        if {[lindex $order $index] != [lindex $order $index+1]} {
            return $index
        }
    }
    error "no unequal neighbours in $order"
}

test asymmetric_fails {two unequal neighbours swapped off the mirror fail} -body {
    set order [lismat::res_order test {2 4}]
    set first [unequal $order]
    lismat::res_check_order {2 4} [swap $order $first [expr {$first + 1}]]
} -returnCodes error -match glob -result {*group 0 has its centroid 0 rows and -0.5 columns off the centre*}

test asymmetric_fails_other_order {the same swap named the other way round fails} -body {
    set order [lismat::res_order test {2 4}]
    set first [unequal $order]
    lismat::res_check_order {2 4} [swap $order [expr {$first + 1}] $first]
} -returnCodes error -match glob -result {*group 0 has its centroid*off the centre*}

test asymmetric_block_fails {one PTAT segment of 8:100 moved one place fails} -body {
    set order [lismat::res_order test {8 100}]
    set first [unequal $order]
    lismat::res_check_order {8 100} [swap $order $first [expr {$first + 1}]]
} -returnCodes error -match glob -result {*centroid*off the centre*}

test garbled_order {an order with a group outside the ratio fails} -body {
    lismat::res_check_order {2 4} {1 0 1 1 2 1}
} -returnCodes error -match glob -result {*group 2 is not in ratio 2:4*}

test short_order {an order with a segment missing fails} -body {
    lismat::res_check_order {2 4} {1 0 1 0 1}
} -returnCodes error -match glob -result {*group 1 has 3 units, ratio 2:4 asks for 4*}

test odd_odd_refused {7:49 cannot be made symmetric} -body {
    lismat::res_order test {7 49}
} -returnCodes error -match glob -result {*2 groups have an odd unit count*}

test odd_even_centre {7:50 puts one PTAT segment in the centre} -body {
    set order [lismat::res_order test {7 50}]
    list [lindex $order 28] [lismat::res_check_order {7 50} $order]
} -result {0 1}

test segments_text {-segments takes a count or counts joined by ':'} -body {
    list [lismat::res_segments test 8] [lismat::res_segments test 8:100]
} -result {8 {8 100}}

test segments_zero {-segments 0 is refused} -body {
    lismat::res_segments test 0
} -returnCodes error -match glob -result {test: -segments expects a count above zero*got '0'}

test segments_garbled {-segments with a letter is refused} -body {
    lismat::res_segments test 8:x
} -returnCodes error -match glob -result {*whole numbers above zero*'8:x'}

test chains {each resistor's segments are chained in row order after the dummies} -body {
    lismat::res_chains {1 0 1 1 0 1} 2
} -result {1 {2 4 5 7} 0 {3 6}}

test netlist_chain {the netlist chains every segment once from end 1 to end 2} -body {
    set text [lismat::res_netlist r rppd 1.0 12 {2 4} {1 0 1 1 0 1} 1 {A1 A2 B1 B2 VSS}]
    lrange [split [string trim $text] \n] 1 end
} -result {{.subckt r A1 A2 B1 B2 VSS} {XRA1 A1 A_2 VSS rppd w=1.0u l=12u} {XRA2 A_2 A2 VSS rppd w=1.0u l=12u} {XRB1 B1 B_2 VSS rppd w=1.0u l=12u} {XRB2 B_2 B_3 VSS rppd w=1.0u l=12u} {XRB3 B_3 B_4 VSS rppd w=1.0u l=12u} {XRB4 B_4 B2 VSS rppd w=1.0u l=12u} {XRD1 VSS VSS VSS rppd w=1.0u l=12u} {XRD2 VSS VSS VSS rppd w=1.0u l=12u} {.ends r}}

test bench_squares {the squares in benches/res.sp follow monitor_1u} -body {
    source [file join $root blocks tsfe monitor_1u.tcl]
    set channel [open [file join $root benches res.sp]]
    set deck [read $channel]
    close $channel
    regexp {let ptat_squares = (\S+)} $deck -> ptat
    regexp {let ctat_squares = (\S+)} $deck -> ctat
    dict with monitor_1u {}
    list [expr {$ptat == $rptat_segments * $rppd_l / $rppd_w}] [expr {$ctat == $rctat_segments * $rppd_l / $rppd_w}]
} -result {1 1}

cleanupTests
