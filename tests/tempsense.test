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

# a stand-in ngspice that prints a case log, for the command's own checks
proc fake_ngspice {text} {
    set dir [makeDirectory fakebin]
    set log [makeFile $text fake_ngspice.log]
    set script [file join $dir ngspice]
    set handle [open $script w]
    puts $handle "#!/bin/sh\ncat '$log'"
    close $handle
    file attributes $script -permissions 0755
    return $dir
}

proc run_command {text} {
    global env
    set saved [list $env(PATH) [pwd]]
    set env(PATH) "[fake_ngspice $text]:$env(PATH)"
    set env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set env(SIGNOFF_DIR) [makeDirectory run]
    set code [catch {tempsense::run} message]
    set env(PATH) [lindex $saved 0]
    cd [lindex $saved 1]
    return -code $code $message
}

test command_garbled {the command fails on a garbled ngspice output} -body {
    run_command [string map {"point 0 1.9885" "point 0 1.98x5"} [log]]
} -returnCodes error -match glob -result {*has no number*}

test command_13_points {the command fails when ngspice prints 13 points} -body {
    run_command [log 50]
} -returnCodes error -match glob -result {*13 of 14 points*}

test command_error_line {the command fails on an ngspice error line} -body {
    run_command "[log]Error: singular matrix\n"
} -returnCodes error -match glob -result {*ngspice reported*}

test command_no_window {the command fails when the transient files are missing} -body {
    run_command [log]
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

test deck_transients {a corner's deck runs 14 transients, a sample's none} -body {
    set count {text {llength [regexp -all -inline -line {^tran } $text]}}
    list [apply $count [tempsense::deck header.spice cells.spice 1]] [apply $count [tempsense::deck header.spice cells.spice 0]] \
        [llength [regexp -all -inline -line {^dc vdd} [tempsense::deck header.spice cells.spice 0]]]
} -result {14 0 14}

test sample_no_transient {a mismatch sample needs no transient files and prints no tran_error_c} -body {
    global env
    set env(SIGNOFF_SEED) 7
    set output [captured {run_command [log]}]
    set env(SIGNOFF_SEED) ""
    list [regexp -line {^error_c = } $output] [regexp {tran_error_c} $output] [regexp -line {^slope_cpc = } $output]
} -result {1 0 1}

test command_no_header {the command fails without SIGNOFF_HEADER} -body {
    global env
    set env(SIGNOFF_HEADER) ""
    tempsense::run
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

removeDirectory run
removeDirectory fakebin
cleanupTests
