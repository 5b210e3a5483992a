namespace eval amps {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable shared {bias_unit_w rppd_w rppd_l miller_side nulling_segments mirror_dummies res_dummies}
    variable own {bias_unit_l bias_units tail_units sink_units load_w load_l load_fingers stage_fingers}
    variable counts {bias_units tail_units sink_units load_fingers stage_fingers miller_side nulling_segments}
    variable dummy_counts {mirror_dummies res_dummies}
    variable width 74

    # the kit's magic generator draws cap_cmim up to 30 um a side
    variable cmim_max 30.0
    variable cmim_min 2.0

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
    variable dummy_counts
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
        if {$key in $dummy_counts} {
            if {![string is integer -strict $value] || $value < 0} {
                error "amps: $key in [shown $path] is '$value', not a count"
            }
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "amps: $key in [shown $path] is '$value', not a size above zero"
        }
        if {[regsub {^a\d_} $key {}] in $counts && ![string is integer -strict $value]} {
            error "amps: $key in [shown $path] is '$value', not a whole count"
        }
    }
    foreach amplifier [dict keys $notes] {
        parts $amplifier $sizes
    }
    return $sizes
}

proc amps::on_grid {value} {
    expr {abs($value / 0.005 - round($value / 0.005)) < 1e-6}
}

# Devices of one amplifier as the layout draws them and the netlist names
# them. The second stage is drawn as a mirror of two equal halves, and the
# Miller capacitor as n x n generator units.
proc amps::parts {amplifier sizes} {
    variable own
    variable cmim_max
    variable cmim_min
    foreach key $own {
        set $key [dict get $sizes ${amplifier}_$key]
    }
    set name [string toupper $amplifier]
    if {$stage_fingers < 2} {
        error "amps: ${amplifier}_stage_fingers is $stage_fingers; $name's second stage is drawn as two halves and needs at least 2 fingers"
    }
    set half [expr {$stage_fingers / 2}]
    set side [dict get $sizes miller_side]
    set pieces [expr {int(ceil($side / $cmim_max - 1e-9))}]
    set unit [expr {double($side) / $pieces}]
    if {$unit < $cmim_min} {
        error "amps: miller_side $side is below the $cmim_min um that the kit's cap_cmim generator draws"
    }
    if {![on_grid $unit]} {
        error "amps: miller_side $side splits into $pieces x $pieces capacitors of [format %g $unit] um, off the 0.005 um grid"
    }
    foreach key {bias_unit_w rppd_w rppd_l} {
        if {![on_grid [dict get $sizes $key]]} {
            error "amps: $key [dict get $sizes $key] is off the 0.005 um grid"
        }
    }
    foreach key {bias_unit_l load_w load_l} {
        if {![on_grid [set $key]]} {
            error "amps: ${amplifier}_$key [set $key] is off the 0.005 um grid"
        }
    }
    dict create \
        load [list w $load_w l $load_l ratio [list $load_fingers $load_fingers]] \
        stage [list w $load_w l $load_l ratio [list $half [expr {$stage_fingers - $half}]]] \
        bias [list w [dict get $sizes bias_unit_w] l $bias_unit_l ratio [list $bias_units $tail_units $sink_units]] \
        nulling [list w [dict get $sizes rppd_w] l [dict get $sizes rppd_l] segments [dict get $sizes nulling_segments]] \
        miller [list side $side pieces $pieces unit [format %g $unit]] \
        dummies [list mirror [dict get $sizes mirror_dummies] res [dict get $sizes res_dummies]]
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
    set nmos [format "sg13_lv_nmos w=%gu l=%gu ng=1" [dict get $sizes bias_unit_w] $bias_unit_l]
    set parts [parts $amplifier $sizes]
    set nulling [dict get $parts nulling]
    set miller [dict get $parts miller]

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

    lappend lines {*}[comment [format "bias diode, tail and second-stage sink, %g/%g units" [dict get $sizes bias_unit_w] $bias_unit_l]]
    lappend lines {*}[repeat xmb $bias_units 0 "IBIAS IBIAS VSS VSS" $nmos]
    lappend lines {*}[repeat xmt $tail_units 1 "tail IBIAS VSS VSS" $nmos]
    lappend lines {*}[repeat xms $sink_units 1 "OUT IBIAS VSS VSS" $nmos] ""

    set count [dict get $nulling segments]
    set size [format "w=%gu l=%gu" [dict get $nulling w] [dict get $nulling l]]
    lappend lines {*}[comment [format "nulling resistor: %d rppd segments of %g/%g um in series, as drawn" \
        $count [dict get $nulling w] [dict get $nulling l]]]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "db" : "rz[expr {$index - 1}]"}]
        set to [expr {$index == $count ? "zero" : "rz$index"}]
        lappend lines "xrz$index $from $to VSS rppd $size"
    }
    lappend lines ""
    set pieces [dict get $miller pieces]
    set unit [dict get $miller unit]
    lappend lines {*}[comment [format "Miller capacitor: %s x %s um of MIM as %d x %d units of %s um, top plate first" \
        [dict get $miller side] [dict get $miller side] $pieces $pieces $unit]]
    for {set index 1} {$index <= $pieces * $pieces} {incr index} {
        lappend lines "xcc$index zero OUT cap_cmim w=${unit}u l=${unit}u"
    }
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
