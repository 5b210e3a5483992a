# tclsh readout/tempsense.tcl ?dc?
# The tempsense bench of signoff/tsfe.toml (dc: without the transients, for
# studies/offset_study.tcl), run once for each corner and
# sample with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. A sweep
# of VDD at -40 C (benches/solve.tcl) sets every node for one operating
# point at each temperature, both on the netlist without its capacitors
# (solve::dc_netlist), and the transients run apart on the whole netlist. Every run has
# the same element lines and seed, so a mismatch sample keeps its draw in
# each; the op at -40 C must give the sweep's I_PTAT. It exits 1 when a
# simulation, a point or a figure fails.
#
# | figure          | meaning                                                         |
# |-----------------|-----------------------------------------------------------------|
# | error_c         | largest calibrated error over -40 to 90 C, by magnitude, in C   |
# | slope_cpc       | (N(90 C) - N(-40 C)) / 130 C, counts per C                      |
# | tran_error_c    | as error_c, with the currents of the conversion window after a  |
# |                 | VDD ramp (1 us ramp, 20 us, 512 cycles of 100 ns); corners only |
# | error_m40_c ... | signed calibrated error at each temperature (m for minus)       |
# | count_m40 ...   | count of the DC currents at each temperature                    |

set here [file dirname [file normalize [info script]]]
source [file join $here sigma_delta.tcl]
source [file join [file dirname $here] benches solve.tcl]

namespace eval tempsense {
    variable temps {-40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90}
    variable hand_temp_c 27.0
    variable ramp_s 1e-6
    variable settle_s 20e-6
    variable grid_s 20e-9
    variable grid_per_cycle 5
}

proc tempsense::tag {temp} {
    return [string map {- m} $temp]
}

# title and circuit of the table's runs
proc tempsense::circuit {} {
    set title "tsfe temperature table, outputs held at 0.6 V"
    set lines [list \
        "* rshunt and gmin as in benches/dc.sp, which converges every mismatch sample" \
        ".option klu rshunt=1e13 gmin=1e-13 method=gear" \
        "vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})" \
        "xdut vdd 0 psrc csrc psnk csnk tsfe" \
        "vpsrc psrc 0 0.6" "vcsrc csrc 0 0.6" "vpsnk psnk 0 0.6" "vcsnk csnk 0 0.6" \
        ".csparam at_vdd={vdd}"]
    return [list $title [join $lines \n]]
}

# control lines that print the outputs as "point TEMP ...", at index INDEX
# of a sweep or of an op when INDEX is empty
proc tempsense::print {temp {index {}}} {
    set at [expr {$index eq "" ? "" : "\[$index\]"}]
    return [list "let ips = i(vpsrc)$at*1e6" "let ics = i(vcsrc)$at*1e6" \
        "let ipk = -i(vpsnk)$at*1e6" "let ick = -i(vcsnk)$at*1e6" \
        "echo \"point $temp \$&ips \$&ics \$&ipk \$&ick\""]
}

# the "point" lines of a log with four numbers
proc tempsense::solved {log} {
    set lines {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "point" || [llength $words] != 6} continue
        set numbers [lmap word [lrange $words 2 end] {expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}}]
        if {[lsort -unique $numbers] eq "1"} {
            lappend lines $line
        }
    }
    return $lines
}

# One operating point at each temperature, every node set to the sweep's
# point at -40 C. Each starts from a reset, so that no temperature's op
# carries the one before (finding B6). A reset also takes back optran, and
# an op at -40 C that Newton could not reach then went on to gmin and source
# stepping (a trial with the sweep at 30 C), so optran follows each reset.
proc tempsense::ops {} {
    variable temps
    set lines {}
    foreach temp $temps {
        lappend lines "reset" $solve::newton "option temp = $temp" "op" {*}[print $temp] "destroy all"
    }
    return [join $lines \n]
}

# the sweep of VDD from 0 V at one temperature, for a temperature whose op
# failed
proc tempsense::sweep_control {temp} {
    return [join [list "option temp = $temp" {dc vdd 0 $&at_vdd 0.005} \
        {let last = length(v(vdd)) - 1} {let value = v(vdd)[last]} \
        {echo "sweep_end = $&value"} {echo "sweep_goal = $&at_vdd"} {*}[print $temp last]] \n]
}

# Transients of the conversion window at every temperature. VDD's DC value
# is set to 0 V, so that each starts from the unpowered block.
proc tempsense::transients {} {
    variable temps
    variable grid_s
    set lines {}
    foreach temp $temps {
        lappend lines "reset" "alter vdd dc = 0" "option temp = $temp" "tran $grid_s 72.2u 0 0.2u" \
            "linearize i(vpsrc) i(vcsrc) i(vpsnk) i(vcsnk)" \
            "wrdata tran_[tag $temp].txt i(vpsrc) i(vcsrc) i(vpsnk) i(vcsnk)" \
            "echo \"tran $temp written\"" "destroy all"
    }
    return [join $lines \n]
}

# {temp {ips ics ipk ick} ...} from the log; exactly one point per temperature
proc tempsense::points {text} {
    variable temps
    set table [dict create]
    foreach line [split $text \n] {
        if {![regexp {^point\s+(\S+)\s+(.*)$} $line -> temp rest]} continue
        if {$temp ni $temps} {
            error "tempsense: a point at '$temp' C is not in the table"
        }
        if {[dict exists $table $temp]} {
            error "tempsense: the point at $temp C is printed twice"
        }
        set set [regexp -all -inline {\S+} $rest]
        sigma_delta::check_set $set
        dict set table $temp $set
    }
    foreach temp $temps {
        if {![dict exists $table $temp]} {
            error "tempsense: [dict size $table] of [llength $temps] points, none at $temp C"
        }
    }
    return $table
}

proc tempsense::failed {text} {
    return [solve::trouble $text]
}

# the op at -40 C against the sweep that set its nodes: another mismatch
# draw or another solution would differ by far more than 1e-3
proc tempsense::same_draw {start log} {
    variable temps
    set first [lindex $temps 0]
    if {![regexp -line {^sweep_iptat_ua = (\S+)$} $start -> sweep] || ![string is double -strict $sweep]
            || ![regexp -line "^point $first (\\S+) " $log -> op] || ![string is double -strict $op]
            || [regexp -nocase {nan|inf} "$sweep $op"]} {
        error "tempsense: no I_PTAT of the sweep or of the op at $first C"
    }
    if {$sweep <= 0 || abs($op / $sweep - 1.0) > 1e-3} {
        error "tempsense: the op at $first C has $op uA of I_PTAT, its sweep $sweep uA"
    }
}

# I_PTAT of the sizing script at 27 C, scaled with absolute temperature
proc tempsense::hand {config temp} {
    variable hand_temp_c
    if {![file readable $config]} {
        error "tempsense: the hand figure's file $config is missing"
    }
    set monitor_1u {}
    source $config
    if {![dict exists $monitor_1u iptat_ua]} {
        error "tempsense: $config has no hand figure iptat_ua"
    }
    set value [dict get $monitor_1u iptat_ua]
    if {![string is double -strict $value] || $value <= 0} {
        error "tempsense: the hand figure iptat_ua is '$value'"
    }
    return [expr {$value * ($temp + 273.15) / ($hand_temp_c + 273.15)}]
}

# a dead or starved block must not read as a temperature (DR5)
proc tempsense::alive {table config} {
    dict for {temp set} $table {
        set floor [expr {0.5 * [hand $config $temp]}]
        lassign $set iptat_src ictat_src iptat_snk ictat_snk
        foreach name {iptat_src iptat_snk} value [list $iptat_src $iptat_snk] {
            if {$value < $floor} {
                error [format "tempsense: %s %.4g uA at %s C is below half of the hand figure (%.4g uA)" \
                    $name $value $temp $floor]
            }
        }
    }
}

# 512 cycle sets from a wrdata file of the conversion window
proc tempsense::window {file} {
    variable ramp_s
    variable settle_s
    variable grid_s
    variable grid_per_cycle
    if {![file readable $file]} {
        error "tempsense: $file is missing"
    }
    set handle [open $file]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set start [expr {round(($ramp_s + $settle_s) / $grid_s)}]
    set stop [expr {$start + $grid_per_cycle * $sigma_delta::cycles}]
    if {[llength $rows] <= $stop} {
        error "tempsense: $file has [llength $rows] rows, the window needs [expr {$stop + 1}]"
    }
    set samples {}
    for {set index $start} {$index <= $stop} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $rows $index]]
        if {[llength $fields] != 8} {
            error "tempsense: row $index of $file has [llength $fields] fields, not 8"
        }
        set time [lindex $fields 0]
        if {![string is double -strict $time] || abs($time - $index * $grid_s) > 1e-3 * $grid_s} {
            error "tempsense: row $index of $file is at '$time' s, off the grid"
        }
        set set {}
        foreach column {1 3 5 7} sign {1 1 -1 -1} {
            lappend set [expr {$sign * [lindex $fields $column] * 1e6}]
        }
        sigma_delta::check_set $set
        lappend samples $set
    }
    # mean of each cycle by the trapezoid rule
    set sets {}
    for {set cycle 0} {$cycle < $sigma_delta::cycles} {incr cycle} {
        set first [expr {$cycle * $grid_per_cycle}]
        set mean {}
        foreach column {0 1 2 3} {
            set sum [expr {0.5 * [lindex $samples $first $column]}]
            for {set step 1} {$step < $grid_per_cycle} {incr step} {
                set sum [expr {$sum + [lindex $samples [expr {$first + $step}] $column]}]
            }
            set sum [expr {$sum + 0.5 * [lindex $samples [expr {$first + $grid_per_cycle}] $column]}]
            lappend mean [expr {$sum / $grid_per_cycle}]
        }
        lappend sets $mean
    }
    return $sets
}

# calibrated errors {temp error ...} from counts {temp count ...}
proc tempsense::errors {counts constants} {
    variable temps
    set count_cal [dict get $counts [lindex $temps 0]]
    set errors [dict create]
    foreach temp $temps {
        set read [sigma_delta::temperature [dict get $counts $temp] $count_cal $constants]
        dict set errors $temp [expr {$read - $temp}]
    }
    return $errors
}

# TRANSIENT: 1 or 0 runs the transients or not; auto runs them at a corner
# point and not for a mismatch sample
proc tempsense::run {{transient auto}} {
    variable temps
    global env here
    lassign [solve::environment] header netlist folder
    set root [file dirname $here]
    set config [file join $root blocks tsfe monitor_1u.tcl]
    # A mismatch sample skips the transients, since only the rows at the
    # corners read tran_error_c; it saves a third of each sample's time.
    if {$transient eq "auto"} {
        set transient [expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}]
    } elseif {$transient ni {0 1}} {
        error "tempsense: transient is '$transient', not 0, 1 or auto"
    }
    set includes [list $header $netlist]
    lassign [circuit] title body
    cd $folder
    solve::dc_netlist $netlist cells_dc.spice
    set dc_includes [list $header [file join $folder cells_dc.spice]]

    # the sweep at -40 C, then an op at each temperature from its point
    set start [lindex [solve::start tempsense_start $title $dc_includes $body [list "option temp = [lindex $temps 0]"]] 0]
    lassign [solve::ngspice tempsense_ops [solve::deck $title [list {*}$dc_includes tempsense_start.inc] \
        $body "$solve::newton\n[ops]"]] code log
    set lines [solved $log]
    set found [lmap line $lines {lindex $line 1}]
    foreach temp $temps {
        if {$temp in $found} continue
        if {[catch {solve::sweep tempsense_[tag $temp] $title $dc_includes $body [sweep_control $temp]} result]} {
            error "tempsense: no operating point at $temp C: $result"
        }
        lappend lines {*}[solved [lindex $result 0]]
    }
    set log [join $lines \n]\n
    same_draw $start $log
    if {$transient} {
        lassign [solve::ngspice tempsense_tran [solve::deck $title $includes $body \
            "$solve::sweep_start\n[transients]"]] code tran
        set line [failed $tran]
        if {$line eq "" && $code} {
            set line "ngspice exited with $code"
        }
        if {$line ne ""} {
            error "tempsense: ngspice reported '$line' in the transients"
        }
    }

    set table [points $log]
    alive $table $config
    set handle [open table.txt w]
    puts $handle "# temp iptat_src ictat_src iptat_snk ictat_snk (uA), DC"
    dict for {temp set} $table {
        puts $handle [concat $temp $set]
    }
    close $handle

    set constants [file join $here constants.tcl]
    if {![file readable $constants]} {
        error "tempsense: $constants is missing (make readout-fit writes it)"
    }
    source $constants
    set counts [dict create]
    set tran_counts [dict create]
    foreach temp $temps {
        set set [dict get $table $temp]
        dict set counts $temp [sigma_delta::reading [lrepeat $sigma_delta::cycles $set]]
        if {$transient} {
            set sets [window tran_[tag $temp].txt]
            set mean [lindex $sets end]
            alive [dict create $temp $mean] $config
            dict set tran_counts $temp [sigma_delta::reading $sets]
        } else {
            dict set tran_counts $temp -
        }
    }

    set errors [errors $counts $readout_constants]
    set tran_errors [dict map {temp count} $tran_counts {string cat -}]
    if {$transient} {
        set tran_errors [errors $tran_counts $readout_constants]
    }
    set first [lindex $temps 0]
    set last [lindex $temps end]
    set slope [expr {([dict get $counts $last] - [dict get $counts $first]) / double($last - $first)}]
    set handle [open points.txt w]
    puts $handle "# temp iptat_src ictat_src iptat_snk ictat_snk count error_c tran_count tran_error_c"
    foreach temp $temps {
        set tran_error [dict get $tran_errors $temp]
        if {$tran_error ne "-"} {
            set tran_error [format %.4f $tran_error]
        }
        puts $handle [concat $temp [dict get $table $temp] [dict get $counts $temp] \
            [format %.4f [dict get $errors $temp]] [dict get $tran_counts $temp] $tran_error]
    }
    close $handle
    foreach temp $temps {
        puts [format "count_%s = %d" [tag $temp] [dict get $counts $temp]]
        puts [format "error_%s_c = %.4f" [tag $temp] [dict get $errors $temp]]
    }
    puts [format "error_c = %.4f" [expr {abs([sigma_delta::worst [dict values $errors]])}]]
    if {$transient} {
        puts [format "tran_error_c = %.4f" [expr {abs([sigma_delta::worst [dict values $tran_errors]])}]]
    }
    puts [format "slope_cpc = %.4f" $slope]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # "tclsh readout/tempsense.tcl dc" leaves the transients out
    if {[catch {tempsense::run [expr {[lindex $argv 0] eq "dc" ? 0 : "auto"}]} message]} {
        puts stderr $message
        exit 1
    }
}
