# Shared by the block's command benches. Each ngspice run is a process of its
# own, so that a sweep that stopped early can be run again with a finer step
# and its errors stay in its own log.

namespace eval solve {
    # VDD sweep steps, tried in turn until one reaches the end
    variable steps {0.005 0.002 0.001 0.0005}

    # A sweep starts at VDD = 0 V, where the block has one solution, and up
    # to low_v it may use gmin stepping where Newton fails: Newton from the
    # kit's initial junction voltages sent the npn13G2's thermal node to NaN
    # at 90 C, and some mismatch samples needed gmin stepping between 10 and
    # 50 mV at every step down to 0.5 mV. Below low_v no HBT junction of the
    # block carries 1 nA, so the running state cannot exist there. Above it
    # every point must converge by Newton from the point before, because a
    # homotopy where the block has two solutions may land on its
    # zero-current state. A sweep whose log has homotopy notes is held to the
    # same sweep stopped at low_v, which runs the same points first and must
    # have the same notes.
    #
    # low_v by temperature: Vbe of one npn13G2 unit at 1 nA, the least of
    # the hbt corners typ, wcs and bcs (bcs: 0.6117, 0.4763 and 0.3433 V at
    # -40, 27 and 90 C; tests/cases/vbe_1na.sp), less 40 mV and rounded down to
    # 10 mV; between and beyond the table, straight lines through it. The
    # limit was 0.3 V at every temperature before: in a CI run of ae9a41b,
    # 29 of the 41 dc points of tt at -40 C were swept more than once; in 10
    # of the 11 of them rerun with the check sweep stopped at 0.55 V, the
    # extra gmin stepping lay between 0.3 and 0.55 V.
    variable low_table {-40 0.57 27 0.43 90 0.30}
    variable sweep_start "optran 0 1 0 0 0 0"

    # Newton only, for runs whose every node is set to a solved point
    variable newton "optran 1 0 0 0 0 0"
}

proc solve::slurp {path} {
    if {![file readable $path]} {
        error "solve: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc solve::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, checked
proc solve::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "solve: $name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            error "solve: $name names $env($name), which is missing"
        }
    }
    return [list [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)] \
        [file normalize $env(SIGNOFF_DIR)]]
}

# {title circuit control} of a deck file
proc solve::parts {path} {
    set lines [split [slurp $path] \n]
    set title [lindex $lines 0]
    set circuit {}
    set control {}
    set where circuit
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control" && $where eq "circuit"} {
            set where control
        } elseif {$word eq ".endc" && $where eq "control"} {
            set where done
        } elseif {$word eq ".end"} {
            continue
        } elseif {$where eq "circuit"} {
            lappend circuit $line
        } elseif {$where eq "control"} {
            lappend control $line
        }
    }
    if {$where ne "done"} {
        error "solve: $path has no .control block closed by .endc"
    }
    return [list $title [join $circuit \n] [join $control \n]]
}

# The netlist without its capacitors, as NAME in the current folder, for
# the runs that hold no AC or transient analysis. A capacitor is open at DC,
# yet each extracted wire capacitance adds its entries to the matrix: the
# 5 mV sweep of the dc bench took 2.4 s without the 4,900 of the extracted
# tsfe against 4.1 s with them, and its currents agreed within 2e-5
# (tt, -40 C, mismatch sample 1 of a CI run of ae9a41b). An element line
# whose name starts with C goes, with the lines that continue it; a
# continuation line with no element before it fails.
proc solve::dc_netlist {netlist name} {
    set kept {}
    set dropped 0
    set dropping 0
    set element 0
    foreach line [split [slurp $netlist] \n] {
        set first [string index [string trimleft $line] 0]
        if {$first eq "+"} {
            if {!$element} {
                error "solve: $netlist has a continuation line with no element before it: '$line'"
            }
            if {$dropping} continue
        } elseif {$first eq "*" || $first eq ""} {
        } elseif {$first eq "C" || $first eq "c"} {
            set element 1
            set dropping 1
            incr dropped
            continue
        } else {
            set element 1
            set dropping 0
        }
        lappend kept $line
    }
    spill $name [join $kept \n]
    return $dropped
}

proc solve::deck {title includes circuit control} {
    set lines [list $title]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines $circuit .control $control .endc .end
    return [join $lines \n]\n
}

# {exit code, log} of ngspice -b NAME.sp in the current folder. Standard
# output goes to NAME.log and standard error to NAME.err, because the
# models' notes on standard error break into echoed lines; the log returned
# is the first followed by the second.
proc solve::ngspice {name text} {
    spill $name.sp $text
    set code [catch {exec ngspice -b $name.sp > $name.log 2> $name.err}]
    return [list $code "[slurp $name.log]\n[slurp $name.err]"]
}

# the first line of a log that voids the run, or ""
proc solve::trouble {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|transient op started} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# counts of the homotopy notes of a log. ngspice tells of the npn13G2's NaN
# only once a run, so that note is not counted: a Newton iteration that
# meets it fails, and its point then needs a homotopy or fails.
proc solve::homotopies {log} {
    set counts {}
    foreach note {{starting dynamic gmin stepping} {dynamic gmin stepping completed}
            {true gmin stepping} {source stepping} {gmin stepping failed}} {
        lappend counts [regexp -all -nocase $note $log]
    }
    return $counts
}

# low_v at TEMP in C, from low_table
proc solve::low_v {temp} {
    variable low_table
    if {![string is double -strict $temp] || [regexp -nocase {nan|inf} $temp]} {
        error "solve: the temperature '$temp' is not a number"
    }
    set points [llength $low_table]
    for {set at 0} {$at < $points - 4} {incr at 2} {
        if {$temp <= [lindex $low_table $at+2]} break
    }
    lassign [lrange $low_table $at $at+3] t0 v0 t1 v1
    set value [expr {$v0 + ($temp - $t0) * ($v1 - $v0) / double($t1 - $t0)}]
    return [expr {floor($value * 1000.0 + 1e-6) / 1000.0}]
}

# the temperature of a sweep: its control's "option temp = T" line, else
# SIGNOFF_TEMP
proc solve::temperature {control} {
    global env
    if {[regexp -line -nocase {^\s*option\s+temp\s*=\s*(\S+)\s*$} $control -> temp]} {
        return $temp
    }
    if {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne ""} {
        return $env(SIGNOFF_TEMP)
    }
    error "solve: the sweep has no temperature: no option temp line and no SIGNOFF_TEMP"
}

# true when a sweep needed no homotopy above low_v
proc solve::newton_only {name title includes circuit prelude step log} {
    variable sweep_start
    variable low_counts
    set low_v [low_v [temperature $prelude]]
    set counts [homotopies $log]
    if {[lsort -unique $counts] eq "0"} {
        return 1
    }
    set key $name,$step
    if {![info exists low_counts($key)]} {
        set run [string map {, _} $name]_low_[format %g [expr {1000.0 * $step}]]mv
        lassign [ngspice $run [deck $title $includes $circuit \
            "$sweep_start\n${prelude}dc vdd 0 $low_v $step"]] code low
        set low_counts($key) [homotopies $low]
    }
    return [expr {$counts eq $low_counts($key)}]
}

# the circuit with the other of ngspice's two linear solvers: KLU where the
# deck asks for none, the default one where it asks for KLU
proc solve::other_solver {circuit} {
    set lines {}
    set found 0
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^\.option(s)?\M} $line] && [regexp -nocase {\mklu\M} $line]} {
            set line [regsub -all -nocase {\s+klu\M} $line ""]
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        lappend lines ".option klu"
    }
    return [join $lines \n]
}

# {log step} of the first attempt of a VDD sweep that reaches its end with
# no homotopy above low_v. The control has one line "dc vdd 0 END STEP"
# and prints sweep_end and sweep_goal after it. Each step is tried with the
# deck's linear solver and then with the other one, because KLU found the
# matrix singular at 0.69 V at every step on one mismatch sample where the
# default solver went through. An error line in a sweep that reached its
# end ends the tries.
proc solve::sweep {name title includes circuit control} {
    variable steps
    variable sweep_start
    set pattern {^dc vdd 0 (\S+) \S+$}
    if {[llength [regexp -all -line -inline $pattern $control]] != 2} {
        error "solve: $name needs exactly one sweep line 'dc vdd 0 END STEP'"
    }
    regexp -line -indices $pattern $control at
    set prelude [string range $control 0 [lindex $at 0]-1]
    set low_v [low_v [temperature $prelude]]
    set tried {}
    set other [other_solver $circuit]
    foreach step $steps {
        foreach solver {deck other} {
            set netlist [expr {$solver eq "deck" ? $circuit : $other}]
            set lines [regsub -line $pattern $control "dc vdd 0 \\1 $step"]
            set label [format "%g mV, %s solver" [expr {1000.0 * $step}] $solver]
            set run ${name}_[format %g [expr {1000.0 * $step}]]mv[expr {$solver eq "deck" ? "" : "_other"}]
            lassign [ngspice $run [deck $title $includes $netlist "$sweep_start\n$lines"]] code log
            if {![regexp -line {^sweep_end = (\S+)$} $log -> end]
                    || ![regexp -line {^sweep_goal = (\S+)$} $log -> goal]
                    || ![string is double -strict $end] || ![string is double -strict $goal]
                    || [regexp -nocase {nan|inf} "$end $goal"]} {
                lappend tried "$label: no sweep_end and sweep_goal in $run.log"
                continue
            }
            if {$end < $goal - 1e-6} {
                lappend tried [format "%s: stopped at %.6f V" $label $end]
                continue
            }
            if {![newton_only $name,$solver $title $includes $netlist $prelude $step $log]} {
                lappend tried [format "%s: Newton failed at a point above %g V" $label $low_v]
                continue
            }
            set reason [trouble $log]
            if {$reason eq "" && $code} {
                set reason "ngspice exited with $code"
            }
            if {$reason ne ""} {
                lappend tried "$label: $reason"
                spill $name.txt [join $tried \n]\n
                error "solve: $name failed: [join $tried {; }]"
            }
            lappend tried [format "%s: reached %.4f V" $label $end]
            spill $name.txt [join $tried \n]\n
            return [list $log $step]
        }
    }
    spill $name.txt [join $tried \n]\n
    error "solve: $name failed: [join $tried {; }]"
}

# .nodeset lines from the .ic lines that ngspice's wrnodev writes
proc solve::nodesets {from to} {
    set lines {}
    foreach line [split [slurp $from] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$} $line -> node value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "solve: $from has a line that is no node voltage: '$line'"
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "solve: $from holds no node voltage"
    }
    spill $to [join $lines \n]\n
    return [llength $lines]
}

# The supply sweep from 0 V to {vdd} on the deck's circuit, which must have
# ".csparam at_vdd={vdd}", then its last point as node sets in NAME.inc for
# the runs that follow. Lines in before go ahead of the sweep (a
# temperature). Returns the sweep's log and step.
proc solve::start {name title includes circuit {before {}}} {
    set control [join [list {*}$before \
        {dc vdd 0 $&at_vdd 0.005} \
        {let last = length(v(vdd)) - 1} \
        {let value = v(vdd)[last]} \
        {echo "sweep_end = $&value"} \
        {echo "sweep_goal = $&at_vdd"} \
        {let value = i(vpsrc)[last]*1e6} \
        {echo "sweep_iptat_ua = $&value"} \
        "wrnodev $name.ic"] \n]
    set result [sweep $name $title $includes $circuit $control]
    nodesets $name.ic $name.inc
    return $result
}

# A deck whose later analyses start from its first operating point (the amp
# bench). Run NAME_start holds the control up to its first "op" line and
# writes that point's node voltages; run NAME holds the whole control with
# every node set to them. The deck's own optran line holds in both: its
# circuit has one DC solution, so gmin and source stepping may finish what
# Newton from the node sets does not. Each later op, AC point and DC sweep
# then starts next to its solution instead of from the kit's initial
# junction voltages, which took gmin stepping at every analysis of the
# extracted amplifiers. When run NAME fails, the deck runs as written,
# every analysis from the initial voltages (NAME_cold). Returns {log how},
# how being "warm" or "cold".
proc solve::warm {name title includes circuit control} {
    set lines [split $control \n]
    set first [lsearch -regexp $lines {^\s*op\s*$}]
    if {$first < 0} {
        error "solve: $name has no op line to start from"
    }
    set start [join [list {*}[lrange $lines 0 $first] "wrnodev ${name}_start.ic"] \n]
    lassign [ngspice ${name}_start [deck $title $includes $circuit $start]] code log
    set reason [trouble $log]
    if {$reason eq "" && $code} {
        set reason "ngspice exited with $code"
    }
    if {$reason ne ""} {
        spill $name.txt "first op: $reason\n"
        error "solve: $name failed at its first op: $reason (see ${name}_start.log)"
    }
    nodesets ${name}_start.ic ${name}_start.inc

    lassign [ngspice $name [deck $title [list {*}$includes ${name}_start.inc] $circuit $control]] code log
    set reason [trouble $log]
    if {$reason eq "" && $code} {
        set reason "ngspice exited with $code"
    }
    if {$reason eq ""} {
        spill $name.txt "from the first op: passed\n"
        return [list $log warm]
    }
    set tried "from the first op: $reason"

    lassign [ngspice ${name}_cold [deck $title $includes $circuit $control]] code log
    set cold [trouble $log]
    if {$cold eq "" && $code} {
        set cold "ngspice exited with $code"
    }
    if {$cold ne ""} {
        spill $name.txt "$tried\nas written: $cold\n"
        error "solve: $name failed: $tried; as written: $cold"
    }
    spill $name.txt "$tried\nas written: passed\n"
    return [list $log cold]
}
