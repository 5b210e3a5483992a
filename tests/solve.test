package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]
source [file join $root readout tempsense.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests solve]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# a stand-in ngspice that answers a deck from the files in FAKE_ANSWERS:
# run_NAME.log for the run NAME, STEP.log for the step of its sweep line,
# low_STEP.log or low.log for a sweep stopped at low_v, other.log for the
# other solver, else any.log; it notes each deck in calls, copies ic.log to
# the file that wrnodev names and exits with the number in exit_NAME.log or
# exit.log
set fakebin [makeDirectory fakebin]
set channel [open [file join $fakebin ngspice] w]
puts $channel {#!/bin/sh
answers=$FAKE_ANSWERS
name=$(basename "$2" .sp)
echo "$name" >> "$answers/calls"
answer=$(sed -n 's/^dc vdd 0 [^ ]* \([^ ]*\)$/\1/p' "$2")
case $name in
    *_low_*) answer=low_$answer; [ -f "$answers/$answer.log" ] || answer=low ;;
    *_other) [ -f "$answers/other.log" ] && answer=other ;;
esac
[ -f "$answers/run_$name.log" ] && answer=run_$name
[ -f "$answers/$answer.log" ] || answer=any
[ -f "$answers/$answer.log" ] && cat "$answers/$answer.log"
[ -f "$answers/stderr.log" ] && cat "$answers/stderr.log" >&2
saved=$(sed -n 's/^wrnodev //p' "$2")
[ -n "$saved" ] && [ -f "$answers/ic.log" ] && cp "$answers/ic.log" "$saved"
[ -f "$answers/exit_$name.log" ] && exit "$(cat "$answers/exit_$name.log")"
[ -f "$answers/exit.log" ] && exit "$(cat "$answers/exit.log")"
exit 0}
close $channel
file attributes [file join $fakebin ngspice] -permissions 0755

# the script in a folder of its own, ngspice answering from texts
proc faked {case texts script} {
    global env fakebin
    set answers [makeDirectory answers_$case]
    dict for {key text} $texts {
        makeFile $text $key.log $answers
    }
    set saved [list $env(PATH) [pwd]]
    set env(FAKE_ANSWERS) $answers
    set env(PATH) "$fakebin:$env(PATH)"
    cd [makeDirectory run_$case]
    set code [catch {uplevel 1 $script} result]
    set env(PATH) [lindex $saved 0]
    cd [lindex $saved 1]
    return -code $code $result
}

proc calls {case} {
    set path [file join [temporaryDirectory] answers_$case calls]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trim [solve::slurp $path]] \n]
}

proc ended {end {goal 1.2}} {
    return "sweep_end = $end\nsweep_goal = $goal\n"
}

proc notes {starts completions} {
    return [string cat [string repeat "Note: Starting dynamic gmin stepping\n" $starts] \
        [string repeat "Note: Dynamic gmin stepping completed\n" $completions]]
}

set control [join {{option temp = 27} {dc vdd 0 1.2 0.005} {let last = length(v(vdd)) - 1}
    {let value = v(vdd)[last]} {echo "sweep_end = $&value"} {echo "sweep_goal = 1.2"}} \n]

proc sweep {name {control {}}} {
    if {$control eq ""} {
        set control $::control
    }
    return [solve::sweep $name "solve case" {} "r1 vdd 0 1k" $control]
}

# A sweep's low_v follows its temperature: the control's option temp line,
# else SIGNOFF_TEMP, which the cases below without such a line read.
set env(SIGNOFF_TEMP) 90

# low_v by temperature
test low_v_table {low_v at the table's temperatures} -body {
    lmap temp {-40 27 90} {solve::low_v $temp}
} -result {0.57 0.43 0.3}

test low_v_between {low_v between two table points lies on the line through them} -body {
    list [solve::low_v -6.5] [solve::low_v 58.5]
} -result {0.5 0.365}

test low_v_beyond {low_v beyond the table follows its end lines} -body {
    list [solve::low_v -107] [solve::low_v 153]
} -result {0.71 0.17}

test low_v_order {a colder temperature never has a lower low_v} -body {
    set last 10.0
    set rising 0
    foreach temp {-60 -40 -39 0 26 27 28 89 90 91 130} {
        set value [solve::low_v $temp]
        if {$value > $last} {
            incr rising
        }
        set last $value
    }
    set rising
} -result 0

test low_v_garbled {a temperature that is no number fails} -body {
    solve::low_v 27C
} -returnCodes error -result {solve: the temperature '27C' is not a number}

test low_v_nan {a temperature of nan fails} -body {
    solve::low_v nan
} -returnCodes error -result {solve: the temperature 'nan' is not a number}

test temperature_option {an option temp line of the control is taken before SIGNOFF_TEMP} -body {
    solve::temperature "option temp = -40\ndc vdd 0 1.2 0.005"
} -result -40

test temperature_signoff {a control without option temp takes SIGNOFF_TEMP} -body {
    solve::temperature "dc vdd 0 1.2 0.005"
} -result 90

test temperature_none {a control without option temp and no SIGNOFF_TEMP fails} -setup {
    set saved $env(SIGNOFF_TEMP)
    unset env(SIGNOFF_TEMP)
} -body {
    solve::temperature "dc vdd 0 1.2 0.005"
} -cleanup {
    set env(SIGNOFF_TEMP) $saved
} -returnCodes error -result {solve: the sweep has no temperature: no option temp line and no SIGNOFF_TEMP}

# Second method for low_table, on the kit's models: tests/cases/vbe_1na.sp
# at the hbt corners typ, wcs and bcs; each entry is the least Vbe at 1 nA
# less 40 mV, rounded down to 10 mV.
test low_table_kit {low_table follows from Vbe at 1 nA of the kit's npn13G2} -body {
    set folder [file join $scratch vbe_1na]
    file delete -force $folder
    file mkdir $folder
    set libs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    file copy [file join $root tests cases vbe_1na.sp] $folder
    set least {}
    foreach corner {typ wcs bcs} {
        solve::spill [file join $folder header.spice] ".lib [file join $libs cornerHBT.lib] hbt_$corner\n"
        set log [exec sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b vbe_1na.sp 2>&1"]
        foreach temp {-40 27 90} {
            if {![regexp -line "^vbe_1na $temp (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                error "vbe_1na: no Vbe at $temp C for hbt_$corner"
            }
            if {![dict exists $least $temp] || $value < [dict get $least $temp]} {
                dict set least $temp $value
            }
        }
    }
    set table {}
    dict for {temp value} $least {
        lappend table $temp [format %.2f [expr {floor(($value - 0.040) * 100.0 + 1e-9) / 100.0}]]
    }
    file delete -force $folder
    set written [lmap {temp value} $solve::low_table {list $temp [format %.2f $value]}]
    expr {[concat {*}$written] eq $table ? "same" : "kit $table, solve.tcl $solve::low_table"}
} -result same

# the netlist without its capacitors
proc stripped {text} {
    set from [makeFile $text strip_in.spice]
    set to [file join [temporaryDirectory] strip_out.spice]
    set dropped [solve::dc_netlist $from $to]
    set text [solve::slurp $to]
    file delete $to
    list $dropped $text
}

test dc_netlist_drops {capacitor lines and their continuations go, every other line stays} -body {
    stripped [join {{.subckt top a b} {R1 a n1 1k} {C1 n1 b 1.5e-15} {c2 a b 2f} {+ m=1}
        {* a comment} {X1 a b n1 cap_cmim w=5u l=5u} {+ m=1} {C3 a} {+ b 1f} {Q1 a b 0 npn}
        {.ends top}} \n]
} -result [list 3 [join {{.subckt top a b} {R1 a n1 1k} {* a comment} {X1 a b n1 cap_cmim w=5u l=5u}
    {+ m=1} {Q1 a b 0 npn} {.ends top} {}} \n]]

test dc_netlist_none {a netlist without capacitors is copied whole} -body {
    stripped ".subckt top a b\nR1 a b 1k\n+ m=1\n.ends top"
} -result [list 0 ".subckt top a b\nR1 a b 1k\n+ m=1\n.ends top\n"]

test dc_netlist_orphan {a continuation line with no element before it fails} -body {
    stripped "* tsfe\n+ a b 1k\nR1 a b 1k"
} -returnCodes error -match glob -result {solve: * has a continuation line with no element before it: '+ a b 1k'}

test dc_netlist_missing {a missing netlist fails} -body {
    solve::dc_netlist [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {solve: *none.spice is missing}

# error lines
test trouble_error {an Error line voids a run} -body {
    solve::trouble "Circuit: solve case\nsweep_end = 1.2\nError: no such vector ips\n"
} -result {Error: no such vector ips}

test trouble_interrupted {an interrupted simulation voids a run} -body {
    solve::trouble "Circuit: solve case\n  dc simulation interrupted\n"
} -result {dc simulation interrupted}

test trouble_timestep {a time step too small voids a run} -body {
    solve::trouble "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05, timestep = 1.25e-19\n"
} -match glob -result {*Timestep too small*}

test trouble_transient_op {an op reached by a transient voids a run} -body {
    solve::trouble "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
} -result {Note: Transient op started}

test trouble_clean {a clean log has no trouble} -body {
    solve::trouble "Circuit: solve case\n[notes 1 1]Warning: Further gmin increment\n[ended 1.2]"
} -result {}

# homotopy notes
test homotopies_counts {each homotopy note is counted under its own name} -body {
    solve::homotopies [string cat [notes 4 1] [string repeat "Note: Starting true gmin stepping\n" 2] \
        [string repeat "Note: Starting source stepping\n" 3] \
        [string repeat "Warning: Dynamic gmin stepping failed\n" 5]]
} -result {4 1 2 3 5}

test homotopies_none {a log without notes counts none} -body {
    solve::homotopies [ended 1.2]
} -result {0 0 0 0 0}

test newton_zero {a sweep without notes passes and runs nothing} -body {
    faked zero {} {
        set passed [solve::newton_only zero "solve case" {} "r1 vdd 0 1k" {} 0.005 [ended 1.2]]
    }
    list $passed [calls zero]
} -result {1 {}}

test newton_equal {notes equal to those of the sweep stopped at low_v pass} -body {
    faked equal [dict create low [notes 1 1]] {
        set passed [solve::newton_only equal "solve case" {} "r1 vdd 0 1k" "option temp = -40\n" 0.005 \
            "[notes 1 1][ended 1.2]"]
        set deck [solve::slurp equal_low_5mv.sp]
    }
    list $passed [calls equal] [string match "*option temp = -40\ndc vdd 0 0.57 0.005\n*" $deck]
} -result {1 equal_low_5mv 1}

test newton_one_more {one gmin stepping more than below low_v fails} -body {
    faked one_more [dict create low [notes 1 1]] {
        solve::newton_only one_more "solve case" {} "r1 vdd 0 1k" {} 0.005 "[notes 2 1][ended 1.2]"
    }
} -result 0

test newton_one_fewer {one gmin stepping fewer than below low_v fails} -body {
    faked one_fewer [dict create low [notes 2 2]] {
        solve::newton_only one_fewer "solve case" {} "r1 vdd 0 1k" {} 0.005 "[notes 1 2][ended 1.2]"
    }
} -result 0

test newton_reused {the sweep stopped at low_v is run once for each step and reused} -body {
    faked reused [dict create low_0.005 [notes 1 1] low_0.002 [notes 2 1]] {
        set passes {}
        foreach {step starts} {0.005 1 0.005 2 0.002 2 0.002 1} {
            lappend passes [solve::newton_only reused "solve case" {} "r1 vdd 0 1k" {} $step [notes $starts 1]]
        }
    }
    list $passes [calls reused]
} -result {{1 0 1 0} {reused_low_5mv reused_low_2mv}}

# sweeps
test sweep_retry {a sweep that stops short with both solvers is run again at the next step} -body {
    faked retry [dict create 0.005 [ended 0.6] 0.002 "[ended 1.2]answer at 2 mV\n"] {
        lassign [sweep retry] log step
        set tried [solve::slurp retry.txt]
    }
    list $step [regexp {answer at 2 mV} $log] $tried [calls retry]
} -result [list 0.002 1 [string cat "5 mV, deck solver: stopped at 0.600000 V\n5 mV, other solver: stopped at 0.600000 V\n" \
    "2 mV, deck solver: reached 1.2000 V\n"] {retry_5mv retry_5mv_other retry_2mv}]

test sweep_all_short {a sweep that stops short at every step and solver fails naming each} -body {
    faked short [dict create any [ended 0.6]] {
        set code [catch {sweep short} message]
    }
    list $code $message [calls short]
} -result [list 1 [string cat "solve: short failed: 5 mV, deck solver: stopped at 0.600000 V; " \
    "5 mV, other solver: stopped at 0.600000 V; 2 mV, deck solver: stopped at 0.600000 V; " \
    "2 mV, other solver: stopped at 0.600000 V; 1 mV, deck solver: stopped at 0.600000 V; " \
    "1 mV, other solver: stopped at 0.600000 V; 0.5 mV, deck solver: stopped at 0.600000 V; " \
    "0.5 mV, other solver: stopped at 0.600000 V"] \
    {short_5mv short_5mv_other short_2mv short_2mv_other short_1mv short_1mv_other short_0.5mv short_0.5mv_other}]

test sweep_other_solver {a sweep that stops short with KLU reaches its end at the same step without} -body {
    faked other [dict create any [ended 0.69] other "[ended 1.2]answer of the other solver\n"] {
        lassign [solve::sweep other "solve case" {} ".option klu rshunt=1e13\nr1 vdd 0 1k" $::control] log step
        set deck [solve::slurp other_5mv_other.sp]
    }
    list $step [regexp {answer of the other solver} $log] [regexp -line {^\.option rshunt=1e13$} $deck] \
        [regexp -nocase {klu} $deck] [calls other]
} -result {0.005 1 1 0 {other_5mv other_5mv_other}}

test other_solver_klu {KLU is taken out of the circuit that asks for it} -body {
    solve::other_solver ".OPTIONS KLU rshunt=1e13 gmin=1e-13\nr1 vdd 0 1k"
} -result ".OPTIONS rshunt=1e13 gmin=1e-13\nr1 vdd 0 1k"

test other_solver_default {KLU is asked for by a circuit without it} -body {
    solve::other_solver ".option rshunt=1e13\nr1 vdd 0 1k"
} -result ".option rshunt=1e13\nr1 vdd 0 1k\n.option klu"

test sweep_no_end {a log without sweep_end is tried again} -body {
    faked no_end [dict create 0.005 "Circuit: solve case\nsweep_goal = 1.2\n" 0.002 [ended 1.2]] {
        set step [lindex [sweep no_end] 1]
        set tried [solve::slurp no_end.txt]
    }
    list $step $tried
} -result [list 0.002 [string cat "5 mV, deck solver: no sweep_end and sweep_goal in no_end_5mv.log\n" \
    "5 mV, other solver: no sweep_end and sweep_goal in no_end_5mv_other.log\n2 mV, deck solver: reached 1.2000 V\n"]]

test sweep_never_ends {a sweep without sweep_end at every step and solver fails} -body {
    faked never [dict create any "Circuit: solve case\n"] {
        set code [catch {sweep never} message]
    }
    list $code [llength [calls never]]
} -result {1 8}

test sweep_garbled_end {a garbled sweep_end is tried again} -body {
    faked garbled_end [dict create 0.005 [ended 1.2x] 0.002 [ended 1.2]] {
        lindex [sweep garbled_end] 1
    }
} -result 0.002

test sweep_nan_end {a sweep_end of nan at every step and solver fails as one without} -body {
    faked nan_end [dict create any [ended nan]] {
        sweep nan_end
    }
} -returnCodes error -match glob -result {solve: nan_end failed: 5 mV, deck solver: no sweep_end and sweep_goal in nan_end_5mv.log;*}

test sweep_inf_end {a sweep_end of inf at every step and solver fails as one without} -body {
    faked inf_end [dict create any [ended inf]] {
        sweep inf_end
    }
} -returnCodes error -match glob -result {solve: inf_end failed: 5 mV, deck solver: no sweep_end and sweep_goal in inf_end_5mv.log;*}

test sweep_error_line {an Error line with the end reached fails at once} -body {
    faked error_line [dict create 0.005 "[ended 1.2]Error: singular matrix\n" 0.002 [ended 1.2]] {
        set code [catch {sweep error_line} message]
        set tried [solve::slurp error_line.txt]
    }
    list $code $message $tried [calls error_line]
} -result [list 1 {solve: error_line failed: 5 mV, deck solver: Error: singular matrix} \
    "5 mV, deck solver: Error: singular matrix\n" error_line_5mv]

test sweep_exit_code {an ngspice exit code with a clean log fails at once} -body {
    faked exit_code [dict create any [ended 1.2] exit 1] {
        set code [catch {sweep exit_code} message]
    }
    list $code $message [calls exit_code]
} -result {1 {solve: exit_code failed: 5 mV, deck solver: ngspice exited with 1} exit_code_5mv}

test sweep_homotopy_retry {extra gmin stepping above low_v gives a retry} -body {
    faked homotopy [dict create low [notes 1 1] 0.005 "[notes 2 1][ended 1.2]" \
            0.002 "[notes 1 1][ended 1.2]" 0.001 "[notes 3 1][ended 1.2]"] {
        lassign [sweep homotopy] log step
        set tried [solve::slurp homotopy.txt]
    }
    list $step $tried [calls homotopy]
} -result [list 0.002 [string cat "5 mV, deck solver: Newton failed at a point above 0.43 V\n" \
    "5 mV, other solver: Newton failed at a point above 0.43 V\n2 mV, deck solver: reached 1.2000 V\n"] \
    {homotopy_5mv homotopy_deck_low_5mv homotopy_5mv_other homotopy_other_low_5mv homotopy_2mv homotopy_deck_low_2mv}]

test sweep_no_line {a control without a sweep line fails} -body {
    faked no_line [dict create any [ended 1.2]] {
        set code [catch {sweep no_line "option temp = 27\nop\n"} message]
    }
    list $code $message [calls no_line]
} -result {1 {solve: no_line needs exactly one sweep line 'dc vdd 0 END STEP'} {}}

test sweep_two_lines {a control with two sweep lines fails} -body {
    faked two_lines [dict create any [ended 1.2]] {
        sweep two_lines "dc vdd 0 1.2 0.005\ndc vdd 0 1.32 0.005\n"
    }
} -returnCodes error -result {solve: two_lines needs exactly one sweep line 'dc vdd 0 END STEP'}

test sweep_no_step {a sweep line without a step fails} -body {
    faked no_step [dict create any [ended 1.2]] {
        sweep no_step "dc vdd 0 1.2\n"
    }
} -returnCodes error -result {solve: no_step needs exactly one sweep line 'dc vdd 0 END STEP'}

test sweep_goal_within {an end 1e-6 short of the goal is reached} -body {
    faked within [dict create any [ended 1.199999]] {
        lindex [sweep within] 1
    }
} -result 0.005

test sweep_goal_just_past {an end 1.5e-6 short of the goal is retried} -body {
    faked just_past [dict create 0.005 [ended 1.1999985] 0.002 [ended 1.2]] {
        lindex [sweep just_past] 1
    }
} -result 0.002

test sweep_goal_past {an end 1.1 mV short of the goal is retried} -body {
    faked past [dict create 0.005 [ended 1.1989] 0.002 [ended 1.2]] {
        sweep past
        solve::slurp past.txt
    }
} -result [string cat "5 mV, deck solver: stopped at 1.198900 V\n5 mV, other solver: stopped at 1.198900 V\n" \
    "2 mV, deck solver: reached 1.2000 V\n"]

test start_nodesets {a start sweep leaves its last point as node sets} -body {
    faked start [dict create any "[ended 1.2]sweep_iptat_ua = 2.0\n" ic ".ic v(vdd) = 1.2\n"] {
        set step [lindex [solve::start start "solve case" {} "r1 vdd 0 1k" {{option temp = -40}}] 1]
        set nodesets [solve::slurp start.inc]
    }
    list $step $nodesets
} -result [list 0.005 ".nodeset v(vdd)=1.2\n"]

test start_no_nodes {a start sweep whose wrnodev file is missing fails} -body {
    faked start_no_nodes [dict create any "[ended 1.2]sweep_iptat_ua = 2.0\n"] {
        solve::start start_no_nodes "solve case" {} "r1 vdd 0 1k"
    }
} -returnCodes error -result {solve: start_no_nodes.ic is missing}

# runs from a first operating point
set warm_control [join {{* a comment} {optran 1 1 1 0 0 0} op {let a = v(vdd)} {echo "a1_vos_mv = 0.01"}
    {alter r1 r = 2k} op {ac dec 20 0.01 100meg}} \n]

proc warm {name} {
    return [solve::warm $name "solve case" {header.spice} "r1 vdd 0 1k" $::warm_control]
}

test warm_passes {the first op writes node sets and the whole control runs from them} -body {
    faked warm [dict create run_warm "a1_vos_mv = 0.01\n" ic ".ic v(vdd) = 1.2\n"] {
        lassign [warm warm] log how
        set start [solve::slurp warm_start.sp]
        set deck [solve::slurp warm.sp]
        set tried [solve::slurp warm.txt]
        set nodesets [solve::slurp warm_start.inc]
    }
    list $how [string trim $log] [calls warm] \
        [string match "*.control\n* a comment\noptran 1 1 1 0 0 0\nop\nwrnodev warm_start.ic\n.endc*" $start] \
        [string match "*.include header.spice\n.include warm_start.inc\n*" $deck] \
        [string match "*.control\n$::warm_control\n.endc*" $deck] $nodesets $tried
} -result [list warm "a1_vos_mv = 0.01" {warm_start warm} 1 1 1 ".nodeset v(vdd)=1.2\n" \
    "from the first op: passed\n"]

test warm_falls_back {a run from the node sets that fails is followed by the deck as written} -body {
    faked warm_back [dict create run_warm_back "Error: singular matrix\n" \
            run_warm_back_cold "a1_vos_mv = 0.02\n" ic ".ic v(vdd) = 1.2\n"] {
        lassign [warm warm_back] log how
        set cold [solve::slurp warm_back_cold.sp]
        set tried [solve::slurp warm_back.txt]
    }
    list $how [string trim $log] [calls warm_back] [regexp -line {^optran 1 1 1 0 0 0$} $cold] \
        [regexp {warm_back_start.inc} $cold] $tried
} -result [list cold "a1_vos_mv = 0.02" {warm_back_start warm_back warm_back_cold} 1 0 \
    "from the first op: Error: singular matrix\nas written: passed\n"]

test warm_exit_code {a run from the node sets that exits non-zero with a clean log is followed by the deck as written} -body {
    faked warm_exit [dict create exit_warm_exit 1 ic ".ic v(vdd) = 1.2\n"] {
        lassign [warm warm_exit] log how
        set tried [solve::slurp warm_exit.txt]
    }
    list $how $tried
} -result [list cold "from the first op: ngspice exited with 1\nas written: passed\n"]

test warm_both_fail {a deck that fails from the node sets and as written fails naming both} -body {
    faked warm_both [dict create run_warm_both "Error: singular matrix\n" \
            run_warm_both_cold "  op simulation interrupted\n" ic ".ic v(vdd) = 1.2\n"] {
        set code [catch {warm warm_both} message]
    }
    list $code $message [calls warm_both]
} -result [list 1 "solve: warm_both failed: from the first op: Error: singular matrix; as written: op simulation interrupted" \
    {warm_both_start warm_both warm_both_cold}]

test warm_start_fails {a first op that fails ends the bench without further runs} -body {
    faked warm_start [dict create run_warm_start_start "Note: Transient op started\n" ic ".ic v(vdd) = 1.2\n"] {
        set code [catch {warm warm_start} message]
    }
    list $code $message [calls warm_start]
} -result [list 1 "solve: warm_start failed at its first op: Note: Transient op started (see warm_start_start.log)" \
    warm_start_start]

test warm_no_nodes {a first op whose wrnodev file is missing fails} -body {
    faked warm_no_nodes {} {
        warm warm_no_nodes
    }
} -returnCodes error -result {solve: warm_no_nodes_start.ic is missing}

test warm_no_op {a control without an op line fails before any run} -body {
    faked warm_no_op {} {
        set code [catch {solve::warm warm_no_op "solve case" {} "r1 vdd 0 1k" "ac dec 20 1 1meg"} message]
    }
    list $code $message [calls warm_no_op]
} -result {1 {solve: warm_no_op has no op line to start from} {}}

# runs and decks
test ngspice_logs {a run returns its exit code and standard output before standard error} -body {
    faked logs [dict create any "sweep_end = 1.2\n" stderr "Note: model notes\n" exit 2] {
        set result [solve::ngspice logs "solve case\n.end\n"]
        lappend result [solve::slurp logs.sp]
    }
} -result [list 1 "sweep_end = 1.2\n\nNote: model notes\n" "solve case\n.end\n"]

test deck_lines {a deck has its title, includes, circuit and control in order} -body {
    solve::deck "solve case" {header.spice cells.spice} "r1 vdd 0 1k" "op"
} -result "solve case\n.include header.spice\n.include cells.spice\nr1 vdd 0 1k\n.control\nop\n.endc\n.end\n"

test parts_split {a deck splits into title, circuit and control} -body {
    solve::parts [file join $cases solve_deck.sp]
} -result [list "solve parts case" ".include header.spice\nr1 vdd 0 1k" "dc vdd 0 1.2 0.005\necho \"sweep_end = 1.2\""]

test parts_no_control {a deck without .control fails} -body {
    solve::parts [file join $cases solve_no_control.sp]
} -returnCodes error -match glob -result {*has no .control block closed by .endc}

test parts_no_endc {a deck whose .control is not closed fails} -body {
    solve::parts [file join $cases solve_no_endc.sp]
} -returnCodes error -match glob -result {*has no .control block closed by .endc}

test parts_missing {a missing deck fails} -body {
    solve::parts [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result {*no_such_deck.sp is missing}

# node sets
test nodesets_good {one .nodeset line for each .ic line of wrnodev} -body {
    set to [file join [temporaryDirectory] good.inc]
    list [solve::nodesets [file join $cases solve_wrnodev.ic] $to] [solve::slurp $to]
} -cleanup {
    removeFile good.inc
} -result [list 3 ".nodeset v(vdd)=1.2\n.nodeset v(xdut.ptat_a)=0.686212\n.nodeset v(xdut.x1.net7)=-1.52e-12\n"]

test nodesets_garbled {a line that is no node voltage fails} -body {
    solve::nodesets [file join $cases solve_wrnodev_garbled.ic] [file join [temporaryDirectory] garbled.inc]
} -returnCodes error -match glob -result {*is no node voltage: '.ic v(xdut.ptat_a) 0.686212'}

test nodesets_nan {a node voltage of nan fails} -body {
    solve::nodesets [file join $cases solve_wrnodev_nan.ic] [file join [temporaryDirectory] nan.inc]
} -returnCodes error -match glob -result {*is no node voltage: '.ic v(xdut.ptat_a) = nan'}

test nodesets_empty {an empty file fails} -body {
    solve::nodesets [file join $cases solve_wrnodev_empty.ic] [file join [temporaryDirectory] empty.inc]
} -returnCodes error -match glob -result {*holds no node voltage}

test nodesets_missing {a missing file fails} -body {
    solve::nodesets [file join $cases no_such_wrnodev.ic] [file join [temporaryDirectory] missing.inc]
} -returnCodes error -match glob -result {*no_such_wrnodev.ic is missing}

# environment
test environment_unset {a command without SIGNOFF_DIR fails} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set env(SIGNOFF_DIR) ""
} -body {
    solve::environment
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {solve: SIGNOFF_DIR is not set}

test environment_missing_netlist {a netlist that is missing fails} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set env(SIGNOFF_NETLIST) [file join [temporaryDirectory] no_such_cells.spice]
    set env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    solve::environment
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -match glob -result {solve: SIGNOFF_NETLIST names *no_such_cells.spice, which is missing}

# loop bench
test same_point_inside_above {an op 0.999e-3 above the sweep passes} -body {
    format %.6f [loop::same_point 2.0 [expr {2.0 * (1 + 0.999e-3)}]]
} -result 0.000999

test same_point_inside_below {an op 0.999e-3 below the sweep passes} -body {
    format %.6f [loop::same_point 2.0 [expr {2.0 * (1 - 0.999e-3)}]]
} -result 0.000999

test same_point_past_above {an op 1.001e-3 above the sweep fails} -body {
    loop::same_point 2.0 [expr {2.0 * (1 + 1.001e-3)}]
} -returnCodes error -result {loop: the operating point of the AC runs has 2.002 uA of I_PTAT, the sweep 2 uA}

test same_point_past_below {an op 1.001e-3 below the sweep fails} -body {
    loop::same_point 2.0 [expr {2.0 * (1 - 1.001e-3)}]
} -returnCodes error -result {loop: the operating point of the AC runs has 1.998 uA of I_PTAT, the sweep 2 uA}

test same_point_zero {a sweep that ends with no current fails} -body {
    loop::same_point 0.0 0.0
} -returnCodes error -result {loop: the sweep ends with 0 uA of I_PTAT}

test same_point_negative {a sweep that ends with a negative current fails} -body {
    loop::same_point -2.0 -2.0
} -returnCodes error -result {loop: the sweep ends with -2 uA of I_PTAT}

test loop_values {name = number lines are read, other lines left} -body {
    loop::values "Circuit: loop\nop_iptat_ua = 2.01\nnote: a = b c\nptat_loop_pm_deg = 61.2\n"
} -result {op_iptat_ua 2.01 ptat_loop_pm_deg 61.2}

test number_good {a number is returned} -body {
    loop::number {ptat_loop_pm_deg 61.2} ptat_loop_pm_deg
} -result 61.2

test number_missing {a missing figure fails} -body {
    loop::number {ptat_loop_pm_deg 61.2} op_iptat_ua
} -returnCodes error -result {loop: op_iptat_ua is missing}

test number_nan {a figure of nan fails} -body {
    loop::number {op_iptat_ua -nan} op_iptat_ua
} -returnCodes error -result {loop: op_iptat_ua is '-nan', not a number}

test number_garbled {a garbled figure fails} -body {
    loop::number {op_iptat_ua 2.0x1} op_iptat_ua
} -returnCodes error -result {loop: op_iptat_ua is '2.0x1', not a number}

# tempsense points
test solved_valid {only point lines with four numbers are taken} -body {
    tempsense::solved [join {
        {point -40 1.69462 2.46049 1.69768 2.46145}
        {point -30 1.76819  1.77103 2.42029}
        {point -20 1.8417 nan 1.8443 2.37876}
        {point -10 1.91516 2.33589 -nan 2.3369}
        {point 0 $&ips $&ics $&ipk $&ick}
        {point 10 2.06 2.25 2.06 2.25 2.06}
        {point 20 2.13 2.21 inf 2.21}
        {points 30 2.2 2.17 2.2 2.17}
        {point 40 2.28 2.12 2.28 2.13}
    } \n]
} -result {{point -40 1.69462 2.46049 1.69768 2.46145} {point 40 2.28 2.12 2.28 2.13}}

proc draw {sweep op} {
    tempsense::same_draw "[ended 1.2]sweep_iptat_ua = $sweep\n" "point -40 $op 2.46 1.69 2.46\npoint -30 1.77 2.42 1.77 2.42\n"
}

test same_draw_inside_above {an op at -40 C 0.999e-3 above its sweep passes} -body {
    draw 2.0 2.001998
} -result {}

test same_draw_inside_below {an op at -40 C 0.999e-3 below its sweep passes} -body {
    draw 2.0 1.998002
} -result {}

test same_draw_past_above {an op at -40 C 1.001e-3 above its sweep fails} -body {
    draw 2.0 2.002002
} -returnCodes error -result {tempsense: the op at -40 C has 2.002002 uA of I_PTAT, its sweep 2.0 uA}

test same_draw_past_below {an op at -40 C 1.001e-3 below its sweep fails} -body {
    draw 2.0 1.997998
} -returnCodes error -result {tempsense: the op at -40 C has 1.997998 uA of I_PTAT, its sweep 2.0 uA}

test same_draw_zero {a sweep with no current fails} -body {
    draw 0 0
} -returnCodes error -match glob -result {tempsense: the op at -40 C has 0 uA*}

test same_draw_no_sweep {a start log without sweep_iptat_ua fails} -body {
    tempsense::same_draw [ended 1.2] "point -40 2.0 2.46 1.69 2.46\n"
} -returnCodes error -result {tempsense: no I_PTAT of the sweep or of the op at -40 C}

test same_draw_no_point {a log without the point at -40 C fails} -body {
    tempsense::same_draw "sweep_iptat_ua = 2.0\n" "point -30 2.0 2.42 1.77 2.42\n"
} -returnCodes error -result {tempsense: no I_PTAT of the sweep or of the op at -40 C}

test same_draw_nan {a sweep_iptat_ua of nan fails} -body {
    draw nan 2.0
} -returnCodes error -result {tempsense: no I_PTAT of the sweep or of the op at -40 C}

cleanupTests
