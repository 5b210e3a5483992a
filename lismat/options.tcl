namespace eval lismat {}

# Parse "-name value" pairs against a spec of {option type default} rows.
# Types: word, text (one word of any form), number (a real number above
# zero), length (a real number of zero or more), count (an integer of at
# least zero), positive (an integer above zero), ratio (positive integers
# joined by ':'), counts (a Tcl list of positive integers), or a list of the
# allowed words. A default of {} makes the option required.
proc lismat::parse_options {command spec arguments} {
    set known {}
    set result {}
    foreach row $spec {
        lassign $row name type default
        dict set known $name $type
        if {$default ne ""} {
            dict set result [string range $name 1 end] [check_value $command $name $type $default]
        }
    }

    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set name [lindex $arguments $index]
        if {![dict exists $known $name]} {
            error "$command: unknown option '$name'; known options are [join [dict keys $known] {, }]"
        }
        if {$index + 1 >= $count} {
            error "$command: option $name has no value"
        }
        set value [lindex $arguments [expr {$index + 1}]]
        set type [dict get $known $name]
        dict set result [string range $name 1 end] [check_value $command $name $type $value]
    }

    foreach row $spec {
        lassign $row name type default
        if {![dict exists $result [string range $name 1 end]]} {
            error "$command: option $name is required"
        }
    }
    return $result
}

proc lismat::check_value {command name type value} {
    switch -- $type {
        word {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.-]*$} $value]} {
                error "$command: $name expects a name, got '$value'"
            }
        }
        text {
            if {![regexp {^\S+$} $value]} {
                error "$command: $name expects one word, got '$value'"
            }
        }
        number {
            if {![string is double -strict $value] || !($value > 0) || $value eq "Inf"} {
                error "$command: $name expects a number above zero, got '$value'"
            }
        }
        length {
            if {![string is double -strict $value] || !($value >= 0) || $value eq "Inf"} {
                error "$command: $name expects a number of zero or more, got '$value'"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "$command: $name expects a whole number of zero or more, got '$value'"
            }
            set value [expr {int($value)}]
        }
        positive {
            if {![string is integer -strict $value] || $value < 1} {
                error "$command: $name expects a whole number above zero, got '$value'"
            }
            set value [expr {int($value)}]
        }
        ratio {
            set value [parse_ratio $command $name $value]
        }
        counts {
            set value [parse_counts $command $name $value]
        }
        default {
            if {$value ni $type} {
                error "$command: $name must be one of [join $type {, }], got '$value'"
            }
        }
    }
    return $value
}

proc lismat::parse_ratio {command name text} {
    set parts [split $text :]
    if {[llength $parts] < 2} {
        error "$command: $name expects a ratio such as 1:8, got '$text'"
    }
    set ratio {}
    foreach part $parts {
        if {![regexp {^[1-9][0-9]{0,2}$} $part]} {
            error "$command: $name expects a ratio of whole numbers above zero such as 1:8, got '$text'"
        }
        lappend ratio [scan $part %d]
    }
    return $ratio
}

proc lismat::parse_counts {command name text} {
    if {[catch {llength $text} size] || $size < 1} {
        error "$command: $name expects a list of whole numbers above zero such as {1 1 1 1}, got '$text'"
    }
    set counts {}
    foreach part $text {
        if {![regexp {^[1-9][0-9]{0,2}$} $part]} {
            error "$command: $name expects a list of whole numbers above zero such as {1 1 1 1}, got '$text'"
        }
        lappend counts [scan $part %d]
    }
    return $counts
}

proc lismat::cell_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: '$name' is not a valid cell name (a letter, then letters, digits or '_')"
    }
    return $name
}

# A device the primitive draws, or an error that says whether the kit has it
proc lismat::check_device {command kind device drawn kit_devices} {
    if {$device in $drawn} {
        return $device
    }
    set primitive [namespace tail $command]
    if {$device in $kit_devices} {
        error "$command: $device is $kind of $::lismat::kit, but $primitive draws only [join $drawn {, }]"
    }
    error "$command: device '$device' is not $kind of $::lismat::kit; $primitive draws [join $drawn {, }]"
}
