namespace eval lismat::netlist {}

# Subcircuit text from ports and instances; an instance is
# {name subcircuit {nets} {parameter value ...}}. Written from the call's
# parameters, never from the layout, so that LVS compares two sources.
proc lismat::netlist::subcircuit {cell ports instances {origin ""}} {
    frame netlist $cell $ports $instances $origin spice_line
}

proc lismat::netlist::spice_line {cell name model nets parameters} {
    set words [list X$name {*}$nets $model]
    dict for {key value} $parameters {
        lappend words $key=$value
    }
    return [join $words]
}

# Header, instance lines and end of one subcircuit; the line command may
# return "" to leave an instance out.
proc lismat::netlist::frame {kind cell ports instances origin line_command} {
    set lines {}
    if {$origin ne ""} {
        lappend lines "* $cell, written by $origin"
    }
    lappend lines ".subckt $cell [join $ports]"
    set names {}
    foreach instance $instances {
        lassign $instance name model nets parameters
        if {[dict exists $names $name]} {
            error "$kind $cell: instance $name is written twice"
        }
        dict set names $name 1
        if {[dict exists $parameters m]} {
            error "$kind $cell: instance $name has m=; repeat the instance instead"
        }
        set line [{*}$line_command $cell $name $model $nets $parameters]
        if {$line ne ""} {
            lappend lines $line
        }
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

# CDL text for the kit's KLayout LVS deck, in the lvs_format of the kit's
# xschem symbols; takes the same instances as subcircuit. An instance whose
# model is one of subcircuits calls that subcircuit.
proc lismat::netlist::cdl {cell ports instances {origin ""} {subcircuits {}}} {
    frame cdl $cell $ports $instances $origin [list cdl_device $subcircuits]
}

# In its default flat mode the deck drops a device with every terminal on
# one net from the layout, so the netlist leaves it out.
proc lismat::netlist::cdl_device {subcircuits cell name model nets parameters} {
    if {$model in $subcircuits} {
        return [cdl_call $cell $name $model $nets $parameters]
    }
    set line [cdl_line $cell $name $model $nets $parameters]
    if {[llength [lsort -unique $nets]] == 1} {
        return ""
    }
    return $line
}

proc lismat::netlist::cdl_line {cell name model nets parameters} {
    switch -- $model {
        npn13G2 {
            set values [cdl_parameters $cell $name $model $nets 4 $parameters {le we} {Nx 1}]
            set length [format %g [expr {[si_value [dict get $values le]] * 1e9}]]
            set width [format %.1f [expr {[si_value [dict get $values we]] * 1e9}]]
            return "Q$name [join $nets] $model le=${length}e-9 we=${width}n m=[dict get $values Nx]"
        }
        rppd {
            set values [cdl_parameters $cell $name $model $nets 3 $parameters {w l} {b 0}]
            dict with values {}
            return "R$name [join $nets] $model w=$w l=$l b=$b m=1"
        }
        sg13_lv_nmos - sg13_lv_pmos {
            set values [cdl_parameters $cell $name $model $nets 4 $parameters {w l} {ng 1}]
            dict with values {}
            return "M$name [join $nets] $model w=$w l=$l ng=$ng m=1"
        }
    }
    error "cdl $cell: instance $name has model '$model', which has no CDL form; the CDL writer knows npn13G2, rppd, sg13_lv_nmos and sg13_lv_pmos"
}

proc lismat::netlist::cdl_call {cell name model nets parameters} {
    if {[dict size $parameters] > 0} {
        error "cdl $cell: instance $name calls subcircuit $model with parameters [dict keys $parameters], which a subcircuit call does not carry"
    }
    return [join [list X$name {*}$nets $model]]
}

# Parameters of one instance with the defaults filled in; a missing one, an
# unknown one or a wrong terminal count is an error.
proc lismat::netlist::cdl_parameters {cell name model nets terminals parameters required defaults} {
    if {[llength $nets] != $terminals} {
        error "cdl $cell: instance $name ($model) has [llength $nets] terminals, the deck reads $terminals"
    }
    set values $defaults
    dict for {key value} $parameters {
        if {$key ni $required && ![dict exists $defaults $key]} {
            error "cdl $cell: instance $name ($model) has parameter $key, which its CDL form does not carry"
        }
        dict set values $key $value
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            error "cdl $cell: instance $name ($model) has no $key"
        }
    }
    return $values
}

# a SPICE number such as 0.9u or 70n as a plain real
proc lismat::netlist::si_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "cdl: '$text' is not a SPICE number"
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}
