package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root readout sigma_delta.tcl]
source [file join $root readout fit.tcl]

# currents of tsfe at tt and 30 C (tests/cases/tempsense_tt_table.txt)
set ptat 2.20788
set ctat 2.16526
set matched [list $ptat $ctat $ptat $ctat]
set constants {gain_cpc 2.0 curvature 0.001 cal_temp_c -40 span_c 130}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_table {} {
    fit::table [file join $::root tests cases tempsense_tt_table.txt]
}

# count against equation 5.6: 512 (2 x 2.20788 - 2.16526) / (2.20788 + 2.16526) = 263.485
test count_hand {the loop's count is within one count of equation 5.6 by hand} -body {
    near [dict get [sigma_delta::count $matched] count] 263.485 1
} -result 1

test balance_hand {the balance point is equation 5.6 for matched copies} -body {
    near [sigma_delta::balance $matched] 263.485 0.001
} -result 1

# equation 5.18 with I the sourced copy and delta I = sunk - sourced:
# sourced PTAT 1 % high gives 264.822, sourced CTAT 1 % high 260.901
test sourced_ptat_high {a sourced PTAT copy 1 % high moves the count as equation 5.18} -body {
    set set [list [expr {1.01 * $ptat}] $ctat $ptat $ctat]
    list [near [sigma_delta::balance $set] 264.822 0.001] \
        [near [dict get [sigma_delta::count $set] count] 264.822 1]
} -result {1 1}

test sourced_ctat_high {a sourced CTAT copy 1 % high moves the count as equation 5.18} -body {
    set set [list $ptat [expr {1.01 * $ctat}] $ptat $ctat]
    list [near [sigma_delta::balance $set] 260.901 0.001] \
        [near [dict get [sigma_delta::count $set] count] 260.901 1]
} -result {1 1}

test swapped_fails {PTAT and CTAT swapped: the fit refuses the table} -body {
    set swapped [dict create]
    dict for {temp set} [read_table] {
        lassign $set ips ics ipk ick
        dict set swapped $temp [list $ics $ips $ick $ipk]
    }
    fit::constants $swapped
} -returnCodes error -match glob -result {*does not rise with temperature*}

test swapped_error {PTAT and CTAT swapped: the calibrated error is far past 2 C} -body {
    set counts [dict create]
    dict for {temp set} [read_table] {
        lassign $set ips ics ipk ick
        dict set counts $temp [dict get [sigma_delta::count [list $ics $ips $ick $ipk]] count]
    }
    source [file join $::root readout tempsense.tcl]
    set errors [tempsense::errors $counts [fit::constants [read_table]]]
    expr {abs([sigma_delta::worst [dict values $errors]]) > 2}
} -result 1

test clipped_low {I_CTAT above 2 I_PTAT reads 0 counts and is refused} -body {
    sigma_delta::reading [lrepeat 512 [list 1.0 2.01 1.0 2.01]]
} -returnCodes error -match glob -result {*clipped (0 of 512*}

test clipped_high {I_CTAT below I_PTAT / 2 runs the integrator away and is refused} -body {
    sigma_delta::reading [lrepeat 512 [list 2.0 0.99 2.0 0.99]]
} -returnCodes error -match glob -result {*clipped*}

test inside_low {I_CTAT at 1.99 I_PTAT still balances} -body {
    set count [sigma_delta::reading [lrepeat 512 [list 1.0 1.99 1.0 1.99]]]
    list [expr {$count > 0}] [near $count [expr {512 * 0.01 / 2.99}] 1]
} -result {1 1}

test inside_high {I_CTAT at 0.51 I_PTAT still balances} -body {
    set count [sigma_delta::reading [lrepeat 512 [list 2.0 1.02 2.0 1.02]]]
    list [expr {$count < 512}] [near $count [expr {512 * 2.98 / 3.02}] 1]
} -result {1 1}

test clipped_count_ends {counts of 0 and 512 are clipped, 1 and 511 within the step are not} -body {
    lmap count {0 512 1 511} {
        sigma_delta::clipped [dict create count $count state 0.5 step 1.0]
    }
} -result {1 1 0 0}

test clipped_state {an integrator just past one step is clipped, at the step it is not} -body {
    lmap state {1.01 -1.01 1.0 -1.0} {
        sigma_delta::clipped [dict create count 200 state $state step 1.0]
    }
} -result {1 1 0 0}

test clipped_garbled {a reading without its state fails} -body {
    sigma_delta::clipped {count 200 step 1.0}
} -returnCodes error -match glob -result {*no state*}

test short_reading {a reading of 511 cycles fails} -body {
    sigma_delta::convert [lrepeat 511 $matched]
} -returnCodes error -match glob -result {*needs 512 cycles*}

test garbled_current {a current that is not a number fails} -body {
    sigma_delta::count [list $ptat nan $ptat $ctat]
} -returnCodes error -match glob -result {*ictat_src has no number*}

test three_currents {a set of three currents fails} -body {
    sigma_delta::count [list $ptat $ctat $ptat]
} -returnCodes error -match glob -result {*needs 4 values*}

# -40 + 130 / 2 = 25, then 25 + 0.001 x 65 x (65 - 130) = 20.775
test temperature_hand {a count 130 above calibration at 2 counts/C with curvature} -body {
    format %.3f [sigma_delta::temperature 230 100 $constants]
} -result 20.775

test temperature_cal {the calibration count reads the calibration temperature} -body {
    format %.3f [sigma_delta::temperature 100 100 $constants]
} -result -40.000

test temperature_no_gain {constants without a gain fail} -body {
    sigma_delta::temperature 230 100 {curvature 0 cal_temp_c -40 span_c 130}
} -returnCodes error -match glob -result {*no gain_cpc*}

test worst_signs {the error of largest magnitude wins, sign kept} -body {
    list [sigma_delta::worst {0.5 -1.2 0.3}] [sigma_delta::worst {0.3 -1.2 0.5}]
} -result {-1.2 -1.2}

test worst_signs_other_order {a positive worst wins over a smaller negative, both orders} -body {
    list [sigma_delta::worst {-1.2 1.3}] [sigma_delta::worst {1.3 -1.2}]
} -result {1.3 1.3}

test worst_empty {no errors fails} -body {
    sigma_delta::worst {}
} -returnCodes error -match glob -result {*no errors*}

test worst_garbled {an error that is not a number fails} -body {
    sigma_delta::worst {0.2 nan}
} -returnCodes error -match glob -result {*not a number*}

# the sizing script's hand slope at tt is 2.046 counts/C (monitor_1u)
test fit_gain_hand {the fitted gain matches the sizing script's hand slope} -body {
    near [dict get [fit::constants [read_table]] gain_cpc] 2.046 0.01
} -result 1

test fit_committed {readout/constants.tcl is the fit of the committed tt table} -body {
    source [file join $::root readout constants.tcl]
    set fitted [fit::constants [read_table]]
    list [near [dict get $readout_constants gain_cpc] [dict get $fitted gain_cpc] 1e-9] \
        [near [dict get $readout_constants curvature] [dict get $fitted curvature] 1e-12]
} -result {1 1}

test fit_tt_error {the fit leaves at most 0.1 C at tt without quantisation} -body {
    set fitted [fit::constants [read_table]]
    set table [read_table]
    set cal [sigma_delta::balance [dict get $table -40]]
    set worst 0
    dict for {temp set} $table {
        set error [expr {[sigma_delta::temperature [sigma_delta::balance $set] $cal $fitted] - $temp}]
        set worst [expr {max($worst, abs($error))}]
    }
    expr {$worst < 0.1}
} -result 1

test fit_missing_end {a table without 90 C fails} -body {
    fit::constants [dict remove [read_table] 90]
} -returnCodes error -match glob -result {*no point at 90 C*}

test fit_garbled {a table line with three currents fails} -body {
    set file [makeFile "-40 1.7 2.4 1.7\n" garbled_table.txt]
    fit::table $file
} -returnCodes error -match glob -result {*not a temperature and four currents*}

test fit_missing_file {a missing table fails} -body {
    fit::table [file join $::root tests cases no_such_table.txt]
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
