# Behavioural first-order current-mode sigma-delta readout of tsfe, in the
# Kelvin-to-Celsius form of the Schottky-reference thesis (section 5.3,
# equation 5.6). Currents are in uA, one set per 100 ns cycle:
# {iptat_src ictat_src iptat_snk ictat_snk}.
#
# The integrator is the differential voltage of the two sense lines, in
# units of uA x one clock period / C, and starts from zero at every reading.
# In a cycle with PHI1 = 1 the sourced copies charge it by
# 2 ictat_src - iptat_src, and in a cycle with PHI1 = 0 the sunk copies
# discharge it by 2 iptat_snk - ictat_snk. The comparator asserts PHI1 when
# the integrator is below zero, and the count N is the number of PHI1 cycles.
# N / M then balances at equation 5.18 with the sourced copies as I and
# sunk - sourced as delta I.

namespace eval sigma_delta {
    variable cycles 512
    variable clock_hz 10e6
    variable outputs {iptat_src ictat_src iptat_snk ictat_snk}
}

proc sigma_delta::check_set {set} {
    variable outputs
    if {[llength $set] != [llength $outputs]} {
        error "sigma_delta: a current set needs [llength $outputs] values ($outputs), got '$set'"
    }
    foreach value $set name $outputs {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sigma_delta: $name has no number: '$value'"
        }
    }
}

# one reading from a list of per-cycle current sets; returns
# {count N state V step S}, S the largest single step seen
proc sigma_delta::convert {sets} {
    variable cycles
    if {[llength $sets] != $cycles} {
        error "sigma_delta: a reading needs $cycles cycles, got [llength $sets]"
    }
    set state 0.0
    set count 0
    set step 0.0
    foreach set $sets {
        check_set $set
        lassign $set iptat_src ictat_src iptat_snk ictat_snk
        set charge [expr {2.0 * $ictat_src - $iptat_src}]
        set discharge [expr {2.0 * $iptat_snk - $ictat_snk}]
        set step [expr {max($step, abs($charge) + abs($discharge))}]
        if {$state < 0} {
            set state [expr {$state + $charge}]
            incr count
        } else {
            set state [expr {$state - $discharge}]
        }
    }
    return [dict create count $count state $state step $step]
}

# one reading of constant currents
proc sigma_delta::count {set} {
    variable cycles
    check_set $set
    return [convert [lrepeat $cycles $set]]
}

# The loop has lost balance when the count sits at either end or when the
# integrator ends beyond one cycle's step. The second test is needed
# because the first cycle has PHI1 = 0, so a loop clipped at the top reads
# M - 1 with the integrator run away.
proc sigma_delta::clipped {reading} {
    variable cycles
    foreach key {count state step} {
        if {![dict exists $reading $key]} {
            error "sigma_delta: the reading has no $key"
        }
    }
    set count [dict get $reading count]
    if {$count <= 0 || $count >= $cycles} { return 1 }
    return [expr {abs([dict get $reading state]) > [dict get $reading step]}]
}

# count of a reading that must not be clipped
proc sigma_delta::reading {sets} {
    set reading [convert $sets]
    if {[clipped $reading]} {
        error "sigma_delta: the reading is clipped ([dict get $reading count] of $sigma_delta::cycles counts)"
    }
    return [dict get $reading count]
}

# balance point of the loop without quantisation, in counts
proc sigma_delta::balance {set} {
    variable cycles
    check_set $set
    lassign $set iptat_src ictat_src iptat_snk ictat_snk
    set charge [expr {2.0 * $ictat_src - $iptat_src}]
    set discharge [expr {2.0 * $iptat_snk - $ictat_snk}]
    if {$charge <= 0 || $discharge <= 0} {
        error "sigma_delta: no balance point, the loop is clipped ('$set')"
    }
    return [expr {$cycles * $discharge / ($charge + $discharge)}]
}

# temperature of a count, after one-point calibration at -40 C: constants
# is a dict with gain_cpc, curvature and cal_temp_c
proc sigma_delta::temperature {count count_cal constants} {
    foreach key {gain_cpc curvature cal_temp_c span_c} {
        if {![dict exists $constants $key]} {
            error "sigma_delta: the constants have no $key"
        }
    }
    dict with constants {}
    set linear [expr {$cal_temp_c + ($count - $count_cal) / double($gain_cpc)}]
    set above [expr {$linear - $cal_temp_c}]
    return [expr {$linear + $curvature * $above * ($above - $span_c)}]
}

# the error of largest magnitude, sign kept; the first wins a tie
proc sigma_delta::worst {errors} {
    if {[llength $errors] == 0} {
        error "sigma_delta: no errors to pick from"
    }
    set pick [lindex $errors 0]
    foreach error $errors {
        if {![string is double -strict $error] || [regexp -nocase {nan|inf} $error]} {
            error "sigma_delta: the error '$error' is not a number"
        }
        if {abs($error) > abs($pick)} { set pick $error }
    }
    if {![string is double -strict $pick]} {
        error "sigma_delta: the error '$pick' is not a number"
    }
    return $pick
}
