namespace eval amps {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable shared {bias_unit_w bias_unit_l rppd_w miller_side nulling_squares}
    variable own {bias_units tail_units sink_units load_w load_l load_fingers stage_fingers}
    variable counts {bias_units tail_units sink_units load_fingers stage_fingers miller_side}
    variable width 74

    # each amplifier's design notes
    variable notes {
        a1 {
            currents {}
            stage { so that its gate sits at the load's diode voltage at the balanced point}
        }
        a2 {
            currents {which lowers the input gm, because the CTAT loop's core gain is about twelve times that of the PTAT loop}
            stage {, as its current is %s that of one side of the pair}
        }
    }
}

proc amps::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc amps::read_sizes {path} {
    variable shared
    variable own
    variable counts
    variable notes
    if {![file readable $path]} {
        error "amps: cannot read $path"
    }
    set name [file rootname [file tail $path]]
    set sizes [apply {{path name} {
        source $path
        if {![info exists $name]} {
            error "amps: $path does not set $name"
        }
        set $name
    }} $path $name]
    if {[catch {dict size $sizes}]} {
        error "amps: $name in [shown $path] is not a dict of names and values"
    }
    set keys $shared
    foreach amplifier [dict keys $notes] {
        foreach key $own {
            lappend keys ${amplifier}_$key
        }
    }
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "amps: [shown $path] has no $key"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "amps: $key in [shown $path] is '$value', not a size above zero"
        }
        if {[regsub {^a\d_} $key {}] in $counts && ![string is integer -strict $value]} {
            error "amps: $key in [shown $path] is '$value', not a whole count"
        }
    }
    return $sizes
}

proc amps::times {ratio} {
    foreach {value word} {
        0.25 "a quarter of" 0.5 half 1 "the same as" 2 twice 3 "three times" 4 "four times"
        5 "five times" 6 "six times" 7 "seven times" 8 "eight times" 9 "nine times"
        10 "ten times" 11 "eleven times" 12 "twelve times"
    } {
        if {abs($ratio - $value) < 1e-9} {
            return $word
        }
    }
    return "[format %g $ratio] times"
}

proc amps::comment {text} {
    variable width
    set lines {}
    set line "*"
    foreach word [split $text " "] {
        if {[string length "$line $word"] > $width && $line ne "*"} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc amps::repeat {prefix count numbered nets model} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set name [expr {$numbered || $count > 1 ? "$prefix$index" : $prefix}]
        lappend lines "$name $nets $model"
    }
    return $lines
}

proc amps::netlist {amplifier sizes first} {
    variable own
    variable notes
    foreach key $own {
        set $key [dict get $sizes ${amplifier}_$key]
    }
    set tail [expr {double($tail_units) / $bias_units}]
    set stage [expr {double($sink_units) / $bias_units}]
    set ratio [expr {double($stage_fingers) / $load_fingers}]
    set pmos [format "sg13_lv_pmos w=%gu l=%gu ng=1" $load_w $load_l]
    set nmos [format "sg13_lv_nmos w=%gu l=%gu ng=1" [dict get $sizes bias_unit_w] [dict get $sizes bias_unit_l]]
    set side [dict get $sizes miller_side]
    set squares [dict get $sizes nulling_squares]
    set rppd_w [dict get $sizes rppd_w]

    if {abs($tail - $stage) < 1e-9} {
        set currents "Tail and second stage each carry [times $tail] the current into IBIAS"
    } else {
        set currents "The tail is [times $tail] the current into IBIAS"
    }
    if {[dict get $notes $amplifier currents] ne ""} {
        append currents ", [dict get $notes $amplifier currents]"
    }
    set lines [list $first {*}[comment "INP is the non-inverting input. $currents."]]
    lappend lines ".subckt ${amplifier}amp INP INN OUT IBIAS VDD VSS" "xpair da db INN INP tail VSS ${amplifier}_pair" ""

    lappend lines {*}[comment [format "load and second stage, %g/%g fingers; the second stage is %s the load%s" \
        $load_w $load_l [times $ratio] [format [dict get $notes $amplifier stage] [times $ratio]]]]
    lappend lines {*}[repeat xmla $load_fingers 1 "da da VDD VDD" $pmos]
    lappend lines {*}[repeat xmlb $load_fingers 1 "db da VDD VDD" $pmos]
    lappend lines {*}[repeat xmo $stage_fingers 1 "OUT db VDD VDD" $pmos] ""

    lappend lines {*}[comment [format "bias diode, tail and second-stage sink, %g/%g units" [dict get $sizes bias_unit_w] [dict get $sizes bias_unit_l]]]
    lappend lines {*}[repeat xmb $bias_units 0 "IBIAS IBIAS VSS VSS" $nmos]
    lappend lines {*}[repeat xmt $tail_units 1 "tail IBIAS VSS VSS" $nmos]
    lappend lines {*}[repeat xms $sink_units 1 "OUT IBIAS VSS VSS" $nmos] ""

    lappend lines {*}[comment [format "compensation: %d x %d um MIM and %g squares of rppd" $side $side $squares]]
    lappend lines [format "xrz db zero VSS rppd w=%gu l=%gu" $rppd_w [expr {$squares * $rppd_w}]]
    lappend lines [format "xcc zero OUT cap_cmim w=%du l=%du" $side $side]
    lappend lines ".ends ${amplifier}amp"
    return [join $lines \n]\n
}

# all sizes checked before writing
proc amps::write {monitor folder command} {
    variable notes
    set sizes [read_sizes $monitor]
    set texts {}
    foreach amplifier [dict keys $notes] {
        dict set texts $amplifier [netlist $amplifier $sizes "* generated by $command from [shown $monitor]; rerun it after sizing/size.tcl"]
    }
    file mkdir $folder
    set written {}
    dict for {amplifier text} $texts {
        set path [file join $folder ${amplifier}amp.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    return $written
}

proc amps::main {arguments} {
    variable root
    if {[llength $arguments] ni {0 2}} {
        puts stderr "usage: tclsh blocks/tsfe/amps.tcl ?MONITOR FOLDER?"
        exit 2
    }
    if {[llength $arguments] == 2} {
        lassign $arguments monitor folder
    } else {
        set monitor [file join $root blocks tsfe monitor_1u.tcl]
        set folder [file join $root blocks tsfe]
    }
    if {[catch {write $monitor $folder [join [list tclsh blocks/tsfe/amps.tcl {*}$arguments]]} written]} {
        puts stderr $written
        exit 1
    }
    foreach path $written {
        puts "wrote [shown $path]"
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    amps::main $argv
}
