namespace eval pelgrom {
    variable library [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

# Mismatch coefficients of one device from the kit's ngspice library, in
# V um (vt), fraction um (beta) and um (dw, dl). The kit applies vt and beta
# over sqrt(W L) of every instance and dw and dl as absolute sigmas.
proc pelgrom::coefficients {device {path ""}} {
    variable library
    if {$path eq ""} {
        set path $library
    }
    if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $device -> flavour type]} {
        error "pelgrom: no mismatch coefficients for device '$device'"
    }
    if {![file readable $path]} {
        error "pelgrom: cannot read the mismatch library $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result {}
    foreach {key name scale} {vt delvto 1.0 beta factuo 1.0 dw dw 1e6 dl dl 1e6} {
        set parameter sg13g2_${flavour}_${type}_${name}_mm
        if {![regexp -line "^\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "pelgrom: $path has no line for $parameter"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "pelgrom: $parameter in $path is '$value', not a number above zero"
        }
        dict set result $key [expr {$value * $scale}]
    }
    return $result
}

# Current sigma in % of one device of several equal parallel fingers, each
# finger mismatched on its own
proc pelgrom::current_sigma {coefficients gm_id finger_w length fingers} {
    foreach value [list $gm_id $finger_w $length $fingers] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pelgrom: '$value' is not a size, count or gm/ID above zero"
        }
    }
    set area [expr {$finger_w * $length}]
    set finger [expr {pow($gm_id * [dict get $coefficients vt], 2) / $area
        + pow([dict get $coefficients beta], 2) / $area
        + pow([dict get $coefficients dw] / $finger_w, 2)
        + pow([dict get $coefficients dl] / $length, 2)}]
    return [expr {100 * sqrt($finger / $fingers)}]
}

# sigma in % of the current ratio of two such devices
proc pelgrom::ratio_sigma {coefficients gm_id finger_w length fingers} {
    expr {sqrt(2) * [current_sigma $coefficients $gm_id $finger_w $length $fingers]}
}

# sigma in mV of the gate-source voltage difference of two such devices at
# equal drain currents
proc pelgrom::offset_sigma {coefficients gm_id finger_w length fingers} {
    expr {10 * [ratio_sigma $coefficients $gm_id $finger_w $length $fingers] / $gm_id}
}
