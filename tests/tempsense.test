package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root readout tempsense.tcl]
source [file join $root readout fit.tcl]
set config [file join $root blocks tsfe monitor_1u.tcl]

# a log line for every temperature at the currents of the committed tt table
proc log {{drop {}} {changes {}}} {
    set table [fit::table [file join $::root tests cases tempsense_tt_table.txt]]
    set text "Circuit: tsfe temperature table\n"
    foreach temp $tempsense::temps {
        if {$temp eq $drop} continue
        set set [dict get $table $temp]
        if {[dict exists $changes $temp]} { set set [dict get $changes $temp] }
        append text "point $temp $set\n"
    }
    return $text
}

test table_complete {14 points parse into a table} -body {
    dict size [tempsense::points [log]]
} -result 14

test table_13_points {a table with 13 points fails} -body {
    tempsense::points [log -20]
} -returnCodes error -match glob -result {*13 of 14 points, none at -20 C*}

test table_twice {a point printed twice fails} -body {
    tempsense::points "[log]point 90 2.6 1.9 2.6 1.9\n"
} -returnCodes error -match glob -result {*printed twice*}

test table_stray {a point off the table's temperatures fails} -body {
    tempsense::points "[log]point 95 2.6 1.9 2.6 1.9\n"
} -returnCodes error -match glob -result {*not in the table*}

test table_garbled {a garbled point fails} -body {
    tempsense::points [log {} {30 {2.2 -nan 2.2 2.1}}]
} -returnCodes error -match glob -result {*has no number*}

test ngspice_error {an ngspice error line is found} -body {
    tempsense::failed "[log]Error: no such vector ips\n"
} -result {Error: no such vector ips}

test ngspice_timestep {a time step too small is found} -body {
    tempsense::failed "doAnalyses: TRAN:  Timestep too small; time = 2e-05\n"
} -match glob -result {*Timestep too small*}

test ngspice_clean {a clean log has no failure} -body {
    tempsense::failed [log]
} -result {}

# 2.184 uA at 27 C scaled to -40 C: 2.184 x 233.15 / 300.15 = 1.6965 uA
test hand_scaled {the hand figure scales with absolute temperature} -body {
    format %.4f [tempsense::hand $config -40]
} -result 1.6965

test alive_at_floor {PTAT outputs just above half of the hand figure are alive} -body {
    tempsense::alive [dict create -40 {0.849 2.4 0.849 2.4}] $config
} -result {}

test dead_below_floor {a sunk PTAT output just below half of the hand figure fails} -body {
    tempsense::alive [dict create -40 {0.849 2.4 0.848 2.4}] $config
} -returnCodes error -match glob -result {*iptat_snk 0.848 uA at -40 C is below half*}

test dead_sourced {a sourced PTAT output below half of the hand figure fails} -body {
    tempsense::alive [dict create 90 {1.3 1.9 2.6 1.9}] $config
} -returnCodes error -match glob -result {*iptat_src 1.3 uA at 90 C*}

test hand_missing {a missing hand figure fails} -body {
    tempsense::hand [file join $root tests cases no_monitor.tcl] 27
} -returnCodes error -match glob -result {*is missing*}

test hand_without_key {a configuration without iptat_ua fails} -body {
    tempsense::hand [makeFile "set monitor_1u {ictat_ua 2.176}\n" no_iptat.tcl] 27
} -returnCodes error -match glob -result {*no hand figure iptat_ua*}

# wrdata columns: time and current for each output, sunk currents negative;
# a current rising linearly by 1 nA per cycle has each cycle's mean at its centre
proc window_file {name {rows 3611} {garble {}}} {
    set text ""
    for {set index 0} {$index < $rows} {incr index} {
        set time [expr {$index * 20e-9}]
        set current [expr {2e-6 + 1e-9 * $time / 100e-9}]
        set line [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
            $time $current $time 1.9e-6 $time [expr {-$current}] $time -1.9e-6]
        if {$index == $garble} { set line [lrange $line 0 6] }
        append text $line\n
    }
    makeFile $text $name
}

test window_mean {the first cycle's mean is the current at 21.05 us} -body {
    set sets [tempsense::window [window_file window.txt]]
    list [llength $sets] [format %.4f [lindex $sets 0 0]] [format %.4f [lindex $sets 0 2]] \
        [format %.4f [lindex $sets end 1]]
} -result [list 512 [format %.4f [expr {2.0 + 1e-3 * 210.5}]] [format %.4f [expr {2.0 + 1e-3 * 210.5}]] 1.9000]

test window_short {a file that ends before the window does fails} -body {
    tempsense::window [window_file short.txt 3600]
} -returnCodes error -match glob -result {*has 3600 rows*}

test window_garbled {a row with seven fields fails} -body {
    tempsense::window [window_file garbled.txt 3611 2000]
} -returnCodes error -match glob -result {*has 7 fields*}

test window_missing {a missing file fails} -body {
    tempsense::window [file join [temporaryDirectory] no_such_window.txt]
} -returnCodes error -match glob -result {*is missing*}

test slope_hand {the tt table reads 2.046 counts/C, the sizing script's hand slope} -body {
    set table [tempsense::points [log]]
    set low [dict get [sigma_delta::count [dict get $table -40]] count]
    set high [dict get [sigma_delta::count [dict get $table 90]] count]
    expr {abs(($high - $low) / 130.0 - 2.046) < 1.0 / 130}
} -result 1

# a stand-in ngspice that answers each run of the command from texts: start
# for the sweep at -40 C, whose wrnodev file it writes, ops, sweep for a
# temperature's own sweep, and tran
proc fake_ngspice {texts} {
    set dir [makeDirectory fakebin]
    set answers [makeDirectory answers]
    foreach key {start ops sweep tran} {
        makeFile [dict get $texts $key] $key.log $answers
    }
    set script [file join $dir ngspice]
    set handle [open $script w]
    puts $handle [string map [list ANSWERS $answers] {#!/bin/sh
name=$(basename "$2" .sp)
saved=$(sed -n 's/^wrnodev //p' "$2")
[ -n "$saved" ] && printf '* wrnodev\n.ic v(vdd) = 1.2\n' > "$saved"
case $name in
    tempsense_start_*) cat 'ANSWERS/start.log' ;;
    tempsense_ops) cat 'ANSWERS/ops.log' ;;
    tempsense_tran) cat 'ANSWERS/tran.log' ;;
    *) cat 'ANSWERS/sweep.log' ;;
esac}]
    close $handle
    file attributes $script -permissions 0755
    return $dir
}

# answers whose start sweep gives the I_PTAT of the op at -40 C and whose
# own sweeps stop at 0.3 V; args replace any of them
proc answers {ops args} {
    regexp -line {^point -40 (\S+) } $ops -> iptat
    return [dict merge [dict create start "sweep_end = 1.2\nsweep_goal = 1.2\nsweep_iptat_ua = $iptat\n" \
        ops $ops sweep "sweep_end = 0.3\nsweep_goal = 1.2\n" tran "tran 90 written\n"] $args]
}

proc run_command {texts} {
    global env
    set saved [list $env(PATH) [pwd]]
    set env(PATH) "[fake_ngspice $texts]:$env(PATH)"
    set env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set env(SIGNOFF_DIR) [makeDirectory run]
    set code [catch {tempsense::run} message]
    set env(PATH) [lindex $saved 0]
    cd [lindex $saved 1]
    return -code $code $message
}

proc line_at {text temp} {
    return [lindex [regexp -inline -line "^point $temp .*\$" $text] 0]
}

test command_garbled {the command fails when the ops and the sweep at 0 C print a garbled point} -body {
    set ops [string map {"point 0 1.9885" "point 0 1.98x5"} [log]]
    run_command [answers $ops sweep "sweep_end = 1.2\nsweep_goal = 1.2\n[line_at $ops 0]\n"]
} -returnCodes error -match glob -result {*13 of 14 points, none at 0 C*}

test command_13_points {the command fails when the ops print 13 points and the sweep at 50 C stops short} -body {
    run_command [answers [log 50]]
} -returnCodes error -match glob -result {*no operating point at 50 C*stopped at 0.300000 V*}

test command_error_line {the command fails on an ngspice error line} -body {
    run_command [answers [log] tran "Error: singular matrix\n"]
} -returnCodes error -match glob -result {*ngspice reported*}

test command_start_error {the command fails on an error line in the sweep at -40 C} -body {
    run_command [answers [log] start "sweep_end = 1.2\nsweep_goal = 1.2\nsweep_iptat_ua = 1.69462\nError: singular matrix\n"]
} -returnCodes error -match glob -result {*tempsense_start failed: 5 mV, deck solver: Error: singular matrix*}

test command_other_draw {the command fails when the op at -40 C is 1.1e-3 off its sweep} -body {
    run_command [answers [log] start "sweep_end = 1.2\nsweep_goal = 1.2\nsweep_iptat_ua = [expr {1.69462 * 1.0011}]\n"]
} -returnCodes error -match glob -result {*the op at -40 C has 1.69462 uA of I_PTAT*}

test command_no_window {the command fails when the transient files are missing} -body {
    run_command [answers [log]]
} -returnCodes error -match glob -result {*tran_m40.txt is missing*}

# the command's standard output, with files still written
proc captured {script} {
    set ::captured ""
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::real_puts {*}$args
        }
    }
    set code [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$code} {
        return -code error $message
    }
    return $::captured
}

test deck_transients {each of the 14 transients starts from a reset and an unpowered block at its temperature} -body {
    set lines [split [tempsense::transients] \n]
    set checked {}
    foreach index [lsearch -all -regexp $lines {^tran }] {
        lassign [lrange $lines $index-3 $index-1] reset alter option
        lappend checked [expr {$reset eq "reset" && $alter eq "alter vdd dc = 0"
            && [string match "option temp = *" $option]}] [lindex $option end]
    }
    set checked
} -result [concat {*}[lmap temp $tempsense::temps {list 1 $temp}]]

test control_ops {the ops control has an op at each temperature} -body {
    set lines [split [tempsense::ops] \n]
    lmap index [lsearch -all -regexp $lines {^op\M}] {lindex $lines $index-1}
} -result [lmap temp $tempsense::temps {string cat "option temp = " $temp}]

test control_ops_newton {every reset of the ops control is followed by Newton alone} -body {
    set lines [split [tempsense::ops] \n]
    lsort -unique [lmap index [lsearch -all -exact $lines reset] {lindex $lines $index+1}]
} -result [list $solve::newton]

test control_ops_resets {the ops control has a reset before each temperature} -body {
    llength [lsearch -all -exact [split [tempsense::ops] \n] reset]
} -result [llength $tempsense::temps]

test control_sweep {a temperature's own sweep has one VDD sweep at that temperature} -body {
    set control [tempsense::sweep_control -20]
    list [regexp -all -line {^dc vdd 0 } $control] [regexp -all -line {^dc vdd 0 \S+ \S+$} $control] \
        [string match "option temp = -20\ndc vdd 0 *" $control] [regexp -line {^echo "point -20 } $control]
} -result {1 1 1 1}

test command_own_sweep {a temperature whose op failed takes the point of its own sweep} -setup {
    set env(SIGNOFF_SEED) 7
} -body {
    set output [captured {run_command [answers [log 50] sweep "sweep_end = 1.2\nsweep_goal = 1.2\n[line_at [log] 50]\n"]}]
    regexp -line {^count_50 = } $output
} -cleanup {
    set env(SIGNOFF_SEED) ""
} -result 1

test sample_no_transient {a mismatch sample needs no transient files and prints no tran_error_c} -body {
    global env
    set env(SIGNOFF_SEED) 7
    set output [captured {run_command [answers [log]]}]
    set env(SIGNOFF_SEED) ""
    list [regexp -line {^error_c = } $output] [regexp {tran_error_c} $output] [regexp -line {^slope_cpc = } $output]
} -result {1 0 1}

test command_no_header {the command fails without SIGNOFF_HEADER} -body {
    global env
    set env(SIGNOFF_HEADER) ""
    tempsense::run
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

removeDirectory run
removeDirectory answers
removeDirectory fakebin
cleanupTests
