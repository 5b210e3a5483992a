# tclsh benches/loop.tcl
# The loop bench of signoff/tsfe.toml: a VDD sweep of benches/loop.sp's
# circuit from 0 V on the netlist without its capacitors (solve::dc_netlist),
# then the deck's AC runs on the whole netlist from the sweep's last point. It
# exits 1 when the sweep fails, when the operating point of the AC runs is
# not the sweep's, or when a figure is missing.

set here [file dirname [file normalize [info script]]]
source [file join $here solve.tcl]

namespace eval loop {
    variable figures {ptat_loop_pm_deg ptat_loop_ugf_hz ptat_loop_gain_db
        ctat_loop_pm_deg ctat_loop_ugf_hz ctat_loop_gain_db}
    # The AC runs' operating point must be the sweep's: a solution of the
    # same circuit within ngspice's relative tolerance of 1e-3.
    variable op_tolerance 1e-3
}

# name -> value of the "name = number" lines of a log
proc loop::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc loop::number {values name} {
    if {![dict exists $values $name]} {
        error "loop: $name is missing"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "loop: $name is '$value', not a number"
    }
    return $value
}

# the AC runs' op against the sweep's last point
proc loop::same_point {sweep op} {
    variable op_tolerance
    if {$sweep <= 0} {
        error [format "loop: the sweep ends with %g uA of I_PTAT" $sweep]
    }
    set error [expr {abs($op / $sweep - 1.0)}]
    if {$error > $op_tolerance} {
        error [format "loop: the operating point of the AC runs has %g uA of I_PTAT, the sweep %g uA" $op $sweep]
    }
    return $error
}

proc loop::run {} {
    variable figures
    global here
    lassign [solve::environment] header netlist folder
    lassign [solve::parts [file join $here loop.sp]] title circuit control
    cd $folder
    solve::dc_netlist $netlist cells_dc.spice
    lassign [solve::start loop_start $title [list $header [file join $folder cells_dc.spice]] $circuit] start step
    set sweep [number [values $start] sweep_iptat_ua]

    lassign [solve::ngspice loop [solve::deck $title [list $header $netlist loop_start.inc] \
        $circuit "$solve::newton\n$control"]] code log
    set reason [solve::trouble $log]
    if {$reason eq "" && $code} {
        set reason "ngspice exited with $code"
    }
    if {$reason ne ""} {
        error "loop: $reason (see loop.log)"
    }
    set values [values $log]
    set error [same_point $sweep [number $values op_iptat_ua]]
    foreach name $figures {
        puts "$name = [number $values $name]"
    }
    puts [format "loop_op_error = %.3g" $error]
    puts [format "sweep_step_mv = %g" [expr {1000.0 * $step}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loop::run message]} {
        puts stderr $message
        exit 1
    }
}
