package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies offset_study.tcl]
set scratch [file join $root build tests offset_study]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# a flat extracted tsfe as Magic writes it: A1's input pair on ptat_b
# pieces with drains on xa1_ nets, A2's on ctat_b, a resistor and a PMOS
# with a terminal or gate on ptat_b that are no amplifier input
set flat [join {
    {.subckt tsfe VDD VSS IPTAT_SRC ICTAT_SRC IPTAT_SNK ICTAT_SNK}
    {X47 net_26 ptat_b__label1xt2 VSS rppd l=12u w=1u postsim=1}
    {X132 xa1_db__a_1t1 ptat_b__label1xt3 xa1_tail__a_2t1 VSS sg13_lv_nmos w=10u l=14u}
    {X361 xa1_tail__a_2t0 ptat_b__label1xt4 xa1_db__a_1t0 VSS sg13_lv_nmos w=10u l=14u}
    {X26 xa2_tail__a_3t1 ctat_b__label2xt4 xa2_db__a_4t3 VSS sg13_lv_nmos w=4u l=4u}
    {X5 VDD ptat_b ptat_a VDD sg13_lv_pmos w=4u l=20u}
    {C1 ptat_b VSS 1f}
    {.ends tsfe}} \n]

test insert_lands {each input gate of A1 and A2 moves to a node of its own behind a source} -body {
    set lines [split [offsetstudy::insert $::flat 5 10] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lrange $lines 7 9] [lindex $lines end]
} -result [list {X132 xa1_db__a_1t1 os_a1_0 xa1_tail__a_2t1 VSS sg13_lv_nmos w=10u l=14u} \
    {X361 xa1_tail__a_2t0 os_a1_1 xa1_db__a_1t0 VSS sg13_lv_nmos w=10u l=14u} \
    {X26 xa2_tail__a_3t1 os_a2_0 xa2_db__a_4t3 VSS sg13_lv_nmos w=4u l=4u} \
    {{vos_a1_0 os_a1_0 ptat_b__label1xt3 -0.005} {vos_a1_1 os_a1_1 ptat_b__label1xt4 -0.005} {vos_a2_0 os_a2_0 ctat_b__label2xt4 -0.01}} \
    {.ends tsfe}]

test insert_others_stay {lines that are no amplifier input are left as they are} -body {
    set lines [split [offsetstudy::insert $::flat 5 0] \n]
    list [lindex $lines 1] [lindex $lines 5] [lindex $lines 6]
} -result [list {X47 net_26 ptat_b__label1xt2 VSS rppd l=12u w=1u postsim=1} \
    {X5 VDD ptat_b ptat_a VDD sg13_lv_pmos w=4u l=20u} {C1 ptat_b VSS 1f}]

# the gate sits V below the sensed node, so the amplifier raises the
# resistor side by V; a negative offset turns the source round
test insert_sign {a positive offset holds the gate below the sensed node, a negative one above} -body {
    set plus [lsearch -inline [split [offsetstudy::insert $::flat 5 0] \n] vos_a1_0*]
    set minus [lsearch -inline [split [offsetstudy::insert $::flat -5 0] \n] vos_a1_0*]
    list $plus $minus
} -result {{vos_a1_0 os_a1_0 ptat_b__label1xt3 -0.005} {vos_a1_0 os_a1_0 ptat_b__label1xt3 0.005}}

test insert_no_a1 {a netlist without A1's input devices fails} -body {
    offsetstudy::insert [string map {xa1_ xq1_} $::flat] 5 5
} -returnCodes error -result {offset: the netlist has no input device of A1 (a MOS gate on ptat_b with its drain or source on an xa1_ net)}

test insert_no_a2 {a netlist without A2's input devices fails} -body {
    offsetstudy::insert [string map {ctat_b ctat_x} $::flat] 5 5
} -returnCodes error -result {offset: the netlist has no input device of A2 (a MOS gate on ctat_b with its drain or source on an xa2_ net)}

test insert_no_subckt {a netlist without the subcircuit tsfe fails} -body {
    offsetstudy::insert [string map {{.subckt tsfe } {.subckt other }} $::flat] 5 5
} -returnCodes error -result {offset: the netlist has no subcircuit tsfe}

test insert_garbled_offset {an offset that is no number fails} -body {
    offsetstudy::insert $::flat 5mV 0
} -returnCodes error -result {offset: the offset '5mV' is not a number of mV}

test netlist_missing {a missing netlist fails} -body {
    offsetstudy::prepare [file join [temporaryDirectory] case] [makeFile "* header\n" header.spice] \
        [file join [temporaryDirectory] none cells.spice] 5 5
} -cleanup {
    file delete -force [file join [temporaryDirectory] case]
} -returnCodes error -match glob -result {solve: *none/cells.spice is missing}

# readout tables
proc points {{changes {}}} {
    set lines {"# temp iptat_src ictat_src iptat_snk ictat_snk count error_c tran_count tran_error_c"}
    set count 100
    foreach temp $tempsense::temps {
        set line [list $temp 2.0 2.1 2.0 2.1 $count 0.1 - -]
        incr count 20
        if {[dict exists $changes $temp]} {
            set line [dict get $changes $temp]
        }
        if {$line ne "drop"} {
            lappend lines [join $line " "]
        }
    }
    return [join $lines \n]\n
}

test table_good {a whole table gives its slope, end counts and largest error} -body {
    set path [makeFile [points {90 {90 2.5 1.9 2.5 1.9 360 -0.7 - -} 40 {40 2.2 2.0 2.2 2.0 260 0.5 - -}}] good.txt]
    offsetstudy::figures [offsetstudy::table $path]
} -result {slope_cpc 2.0 n_m40 100 n_90 360 error_c 0.7}

test table_missing {a missing readout table fails} -body {
    offsetstudy::table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {offset: the readout table *none.txt is missing}

test table_fields {a line with a field missing fails} -body {
    offsetstudy::table [makeFile [points {0 {0 2.0 2.1 2.0 2.1 200 - -}}] fields.txt]
} -returnCodes error -match glob -result {offset: a line of * has 8 fields, not 9: *}

test table_number {a count that is no number fails} -body {
    offsetstudy::table [makeFile [points {0 {0 2.0 2.1 2.0 2.1 clipped 0.1 - -}}] number.txt]
} -returnCodes error -match glob -result {offset: * has 'clipped' at 0 C, not a number}

test table_nan {an error of nan fails} -body {
    offsetstudy::table [makeFile [points {0 {0 2.0 2.1 2.0 2.1 200 nan - -}}] nan.txt]
} -returnCodes error -match glob -result {offset: * has 'nan' at 0 C, not a number}

test table_short {a table without a temperature fails} -body {
    offsetstudy::table [makeFile [points {90 drop}] short.txt]
} -returnCodes error -match glob -result {offset: * has no point at 90 C}

test table_twice {a temperature printed twice fails} -body {
    offsetstudy::table [makeFile "[points]90 2.5 1.9 2.5 1.9 360 0.1 - -\n" twice.txt]
} -returnCodes error -match glob -result {offset: * has the point at 90 C twice}

test table_foreign {a temperature outside the table fails} -body {
    offsetstudy::table [makeFile [points {0 {5 2.0 2.1 2.0 2.1 200 0.1 - -}}] foreign.txt]
} -returnCodes error -match glob -result {offset: * has a point at '5' C, not in the table}

# the largest error, both orders
test worst_first {the largest error first is picked} -body {
    offsetstudy::worst_case {a {error_c 1.5} b {error_c 0.4}}
} -result a

test worst_last {the largest error last is picked} -body {
    offsetstudy::worst_case {a {error_c 0.4} b {error_c 1.5}}
} -result b

test worst_none {no case with an error fails} -body {
    offsetstudy::worst_case {a {} b {}}
} -returnCodes error -result {offset: no case has an error figure}

# the check at tt and 27 C: hand change 5 mV / 25 kohm = 0.2 uA
test judge_inside {a change 4.9 % below the hand figure passes} -body {
    offsetstudy::judge a1 {0 {2.0 2.0} 5 {2.1902 2.0} -5 {1.8 2.0}} 0 25000.0
} -result {0.19019999999999992 0.19999999999999998}

test judge_past_below {a change 5.1 % below the hand figure fails} -body {
    offsetstudy::judge a1 {0 {2.0 2.0} 5 {2.1898 2.0} -5 {1.8 2.0}} 0 25000.0
} -returnCodes error -match glob -result {offset: 5 mV at A1 changed the current by 0.1898 uA, *}

test judge_past_above {a change 5.1 % above the hand figure fails} -body {
    offsetstudy::judge a1 {0 {2.0 2.0} 5 {2.2102 2.0} -5 {1.8 2.0}} 0 25000.0
} -returnCodes error -match glob -result {offset: 5 mV at A1 changed the current by 0.2102 uA, *}

test judge_wrong_sign {a current that the negative offset does not lower fails} -body {
    offsetstudy::judge a2 {0 {2.0 2.0} 5 {2.0 2.2} -5 {2.0 2.0}} 1 25000.0
} -returnCodes error -result {offset: -5 mV at A2 did not lower the current (2.0000 uA against 2.0000 uA)}

test judge_reversed {a source in the wrong sense fails} -body {
    offsetstudy::judge a1 {0 {2.0 2.0} 5 {1.8 2.0} -5 {2.2 2.0}} 0 25000.0
} -returnCodes error -match glob -result {offset: 5 mV at A1 changed the current by -0.2000 uA, *}

test hand_rptat {rptat's hand resistance is 260 ohm/sq times its squares} -body {
    offsetstudy::hand_ohm rptat_segments
} -result 24960.0

cleanupTests
