# tclsh benches/startup_post.tcl [run.log]
# Figures of the startup bench from the values that benches/startup.sp
# prints; benches/startup.tcl calls it on the log of the sweep that reached
# its end. It exits 1 when an input is missing or garbled.
#
# | figure             | meaning                                                        |
# |--------------------|----------------------------------------------------------------|
# | settle_pct         | largest abs(100 x output 20 us after the ramp / DC value - 100) |
# | mean_ua            | charge from VDD over ramp, 20 us and 51.2 us, times 20 per s    |
# | conv_NAME_err_pct  | mean of each output over the conversion window against DC, %   |
# | startup_dead       | 1 when the DC solution is dead (see below), else 0             |
#
# The DC solution is dead when the sourced PTAT or CTAT output is below
# half of the sizing script's hand figure, when any output is below 0.5 uA,
# or when the hand figures are missing; settle_pct then prints as 100, a
# failing value, so that a stably dead block cannot pass (DR12).

namespace eval startuppost {
    variable outputs {iptat_src ictat_src iptat_snk ictat_snk}
    variable floor_ua 0.5
    variable dead_pct 100.0
}

proc startuppost::parse {text} {
    variable outputs
    set known {charge_nc}
    foreach name $outputs {
        lappend known dc_${name}_ua t21_${name}_ua conv_${name}_ua
    }
    set data [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $known} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "startup: '$name' has no number: '$value'"
        }
        if {[dict exists $data $name]} {
            error "startup: '$name' is printed twice"
        }
        dict set data $name $value
    }
    foreach name $known {
        if {![dict exists $data $name]} {
            error "startup: $name is missing"
        }
    }
    return $data
}

# hand figures {iptat ictat} from the configuration, or {} when missing
proc startuppost::hand {config} {
    if {![file readable $config]} { return {} }
    set monitor_1u {}
    if {[catch {source $config}]} { return {} }
    set figures {}
    foreach key {iptat_ua ictat_ua} {
        if {![dict exists $monitor_1u $key]} { return {} }
        set value [dict get $monitor_1u $key]
        if {![string is double -strict $value] || $value <= 0} { return {} }
        lappend figures $value
    }
    return $figures
}

# the reason the DC solution is dead, or "" when it is alive
proc startuppost::dead {data hand} {
    variable outputs
    variable floor_ua
    if {[llength $hand] != 2} {
        return "the hand figures iptat_ua and ictat_ua are missing"
    }
    lassign $hand iptat ictat
    foreach name $outputs {
        set value [dict get $data dc_${name}_ua]
        if {$value < $floor_ua} {
            return [format "dc_%s_ua %.4g is below the floor of %g uA" $name $value $floor_ua]
        }
    }
    foreach {name figure} [list iptat_src $iptat ictat_src $ictat] {
        set value [dict get $data dc_${name}_ua]
        if {$value < 0.5 * $figure} {
            return [format "dc_%s_ua %.4g is below half of the hand figure %g uA" $name $value $figure]
        }
    }
    return ""
}

proc startuppost::figures {data hand} {
    variable outputs
    variable dead_pct
    set reason [dead $data $hand]
    set settle 0.0
    set result [dict create]
    foreach name $outputs {
        set dc [dict get $data dc_${name}_ua]
        if {$dc > 0} {
            set change [expr {abs(100.0 * ([dict get $data t21_${name}_ua] / $dc - 1.0))}]
            set mean [expr {100.0 * ([dict get $data conv_${name}_ua] / $dc - 1.0)}]
        } else {
            set change $dead_pct
            set mean -$dead_pct
        }
        if {$change > $settle} { set settle $change }
        dict set result conv_${name}_err_pct $mean
    }
    if {$reason ne ""} {
        set settle $dead_pct
    }
    dict set result settle_pct $settle
    dict set result mean_ua [expr {[dict get $data charge_nc] * 1e-9 * 20.0 * 1e6}]
    dict set result startup_dead [expr {$reason ne ""}]
    return [list $result $reason]
}

proc startuppost::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $argv] > 0} {
        set log [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set log [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "startup: no run.log given and SIGNOFF_DIR is not set"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    print $text $root
}

proc startuppost::print {text root} {
    lassign [figures [parse $text] [hand [file join $root blocks tsfe monitor_1u.tcl]]] result reason
    if {$reason ne ""} {
        puts "* startup: dead DC solution: $reason"
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "startup_post.tcl"} {
    if {[catch {startuppost::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
