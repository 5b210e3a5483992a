namespace eval lismat::netlist {}

# Subcircuit text from ports and instances; an instance is
# {name subcircuit {nets} {parameter value ...}}. Written from the call's
# parameters, never from the layout, so that LVS compares two sources.
proc lismat::netlist::subcircuit {cell ports instances {origin ""}} {
    set lines {}
    if {$origin ne ""} {
        lappend lines "* $cell, written by $origin"
    }
    lappend lines ".subckt $cell [join $ports]"
    set names {}
    foreach instance $instances {
        lassign $instance name model nets parameters
        if {[dict exists $names $name]} {
            error "netlist $cell: instance $name is written twice"
        }
        dict set names $name 1
        if {[dict exists $parameters m]} {
            error "netlist $cell: instance $name has m=; repeat the instance instead"
        }
        set words [list X$name {*}$nets $model]
        dict for {key value} $parameters {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc lismat::netlist::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
