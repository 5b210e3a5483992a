namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable labels {m40 -40 27 27 90 90}
    variable corners {
        tt {mos mos_tt hbt hbt_typ res res_typ}
        fast {mos mos_ff hbt hbt_bcs res res_bcs}
    }
    variable mos_devices {source sink cascode a1 a2}
    variable mos_currents {50 100 125 250 500 1000 2000 4000 8000}
    variable vbe_currents {1000 2000 4000}
    variable samples 40
    variable bank_finger_w 4
    variable widths {2 32}
    variable parallel 2
    variable diode_ceiling 4

    # characterisation runs
    variable runs {
        mos_tt {kind mos corner tt}
        mismatch_tt {kind mismatch corner tt}
        hbt_tt {kind hbt corner tt}
        rppd_tt {kind rppd corner tt}
        hbt_fast {kind hbt corner fast}
        rppd_fast {kind rppd corner fast}
        a1_amplifier_tt {kind mos corner tt amplifier a1}
        a2_amplifier_tt {kind mos corner tt amplifier a2}
    }

    variable numbers {
        iptat_target_ua rppd_w rppd_l ctat_ratio_target
        unit_sigma_target_pct unit_sigma_margin_pct unit_width_floor
        source_l sink_l sink_cascode a1_pair_w a1_pair_l a2_pair_w a2_pair_l
        pair_current_ua startup_ua
        bias_fraction a1_tail a1_stage a2_tail a2_stage bias_unit_w a1_bias_unit_l a2_bias_unit_l
        a1_load_w a1_load_l a2_load_w a2_load_l a1_load_pf a2_load_pf
        miller_factor nulling_factor nulling_tolerance_pct
        supply_budget_ua amplifier_budget_ua unit_sigma_budget_pct a1_offset_target_mv a2_offset_target_mv
        count_floor count_ceiling cycles
    }
    variable counts {res_dummies mirror_dummies pair_dummies a1_load_fingers a2_load_fingers
        sink_bias_ptat_segments sink_bias_ctat_segments nulling_segments}
}
source [file join $size::root sizing pelgrom.tcl]
source [file join $size::root sizing figures.tcl]

proc size::read_choices {path} {
    if {![file readable $path]} {
        error "size: cannot read the choices file $path"
    }
    set choices [apply {{path} {
        source $path
        if {![info exists choices]} {
            error "size: $path does not set choices"
        }
        return $choices
    }} $path]
    check_choices $choices
    return $choices
}

proc size::check_choices {choices} {
    variable numbers
    variable counts
    if {[catch {dict size $choices}]} {
        error "size: the choices are not a dict of names and values"
    }
    foreach key [dict keys $choices] {
        if {$key ni $numbers && $key ni $counts} {
            error "size: unknown choice '$key'"
        }
    }
    foreach key $numbers {
        if {![dict exists $choices $key]} {
            error "size: the choices have no $key"
        }
        set value [dict get $choices $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "size: choice $key is '$value', not a number above zero"
        }
    }
    foreach key $counts {
        if {![dict exists $choices $key]} {
            error "size: the choices have no $key"
        }
        set value [dict get $choices $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "size: choice $key is '$value', not a count"
        }
    }
    if {![string is integer -strict [dict get $choices cycles]]} {
        error "size: choice cycles is '[dict get $choices cycles]', not a whole count"
    }
    foreach key {a1_load_fingers a2_load_fingers} {
        if {[dict get $choices $key] < 1} {
            error "size: choice $key is 0, the load needs a finger a side"
        }
    }
    foreach key {sink_bias_ptat_segments sink_bias_ctat_segments} {
        if {[dict get $choices $key] < 1} {
            error "size: choice $key is 0, the sink bias resistor needs a segment"
        }
    }
    if {[dict get $choices nulling_segments] < 1} {
        error "size: choice nulling_segments is 0, the nulling resistor needs a segment"
    }
}

# sizes the decks are run at; figures hold them to catch a mismatched derivation
proc size::geometry {choices} {
    variable bank_finger_w
    dict create \
        bank_finger_w $bank_finger_w \
        source_l [dict get $choices source_l] \
        sink_l [dict get $choices sink_l] \
        cascode_l [dict get $choices sink_cascode] \
        a1_finger_w [expr {[dict get $choices a1_pair_w] / 2.0}] \
        a1_l [dict get $choices a1_pair_l] \
        a2_finger_w [expr {[dict get $choices a2_pair_w] / 2.0}] \
        a2_l [dict get $choices a2_pair_l] \
        rppd_w [dict get $choices rppd_w] \
        rppd_l [dict get $choices rppd_l]
}

# An amplifier's run puts its load finger in place of the bank's PMOS finger
# and one side of its pair in place of the pair finger, because a finger of
# A2's pair carries less than the lowest current of the sweep.
proc size::run_geometry {choices run} {
    set geometry [geometry $choices]
    if {![dict exists $run amplifier]} {
        return $geometry
    }
    set amplifier [dict get $run amplifier]
    dict replace $geometry \
        bank_finger_w [dict get $choices ${amplifier}_load_w] \
        source_l [dict get $choices ${amplifier}_load_l] \
        ${amplifier}_finger_w [dict get $choices ${amplifier}_pair_w]
}

proc size::setup {geometry corner kind} {
    variable corners
    set mos [dict get $corners $corner mos]
    if {$kind eq "mismatch"} {
        append mos _mismatch
    }
    set lines [list \
        ".lib cornerMOSlv.lib $mos" \
        ".lib cornerHBT.lib [dict get $corners $corner hbt]" \
        ".lib cornerRES.lib [dict get $corners $corner res]"]
    set parameters {}
    dict for {key value} $geometry {
        lappend parameters "$key = [format %g $value]u"
    }
    lappend lines ".param [join $parameters]"
    return [join $lines \n]\n
}

# names a deck prints, each with the number of times it must appear
proc size::expected {kind} {
    variable labels
    variable mos_devices
    variable mos_currents
    variable vbe_currents
    variable samples
    set names {}
    switch -- $kind {
        mos {
            foreach {label celsius} $labels {
                foreach current $mos_currents {
                    foreach device $mos_devices {
                        foreach quantity {gm_id vgs gds} {
                            dict set names ${device}_${label}c_${current}na_$quantity 1
                        }
                    }
                }
                dict set names temp_${label}c 1
            }
        }
        hbt {
            foreach {label celsius} $labels {
                foreach current $vbe_currents {
                    dict set names vbe1_${label}c_${current}na 1
                    dict set names vbe8_${label}c_${current}na 1
                }
                dict set names temp_${label}c 1
            }
        }
        rppd {
            foreach {label celsius} $labels {
                dict set names rppd_${label}c_ohm 1
                dict set names temp_${label}c 1
            }
        }
        mismatch {
            foreach name {nmos_dvgs_mv pmos_dvgs_mv sample_temp_c} {
                dict set names $name $samples
            }
        }
        default {
            error "size: no deck of kind '$kind'"
        }
    }
    return $names
}

proc size::deck_name {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Strict reading of the name = value lines of one run: every expected name
# as often as expected, nothing else, and plain numbers only.
proc size::parse {deck text expected} {
    variable labels
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^Error} $line]} {
            error "size: $deck: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {[regexp {^\s*(\w+)\s*=} $line -> name] && [dict exists $expected $name]} {
                error "size: $deck: garbled line '$line'"
            }
            continue
        }
        if {![dict exists $expected $name]} {
            error "size: $deck: unexpected figure '$name'"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "size: $deck: garbled value '$value' for $name"
        }
        dict lappend found $name [expr {double($value)}]
    }

    set missing {}
    set figures {}
    dict for {name count} $expected {
        set values [expr {[dict exists $found $name] ? [dict get $found $name] : {}}]
        if {[llength $values] == 0} {
            lappend missing $name
        } elseif {[llength $values] != $count} {
            error "size: $deck: $name appears [llength $values] times, expected $count"
        } elseif {$count == 1} {
            dict set figures $name [lindex $values 0]
        } else {
            dict set figures $name $values
        }
    }
    if {[llength $missing] > 0} {
        set shown [join [lrange $missing 0 2] ", "]
        if {[llength $missing] > 3} {
            append shown " and [expr {[llength $missing] - 3}] more"
        }
        error "size: $deck: no line for $shown"
    }

    # a temperature that ngspice did not take would pass silently otherwise
    dict for {name value} $figures {
        if {[regexp {^temp_(\w+)c$} $name -> label]} {
            set celsius [dict get $labels $label]
            if {abs([lindex $value 0] - $celsius) > 1e-3} {
                error "size: $deck: ran at [lindex $value 0] C where $celsius C was asked"
            }
        }
        if {$name in {sample_temp_c temp_c}} {
            foreach celsius $value {
                if {abs($celsius - 27) > 1e-3} {
                    error "size: $deck: ran at $celsius C where 27 C was asked"
                }
            }
        }
    }
    return $figures
}

# One ngspice process a run, at most $parallel at a time. A run is
# {name {kind KIND deck PATH setup TEXT}}; returns the parsed figures by name.
proc size::run {folder runs} {
    variable parallel
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set spiceinit [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit]
    set names [dict keys $runs]
    set results {}
    for {set first 0} {$first < [llength $names]} {incr first $parallel} {
        set started {}
        foreach name [lrange $names $first [expr {$first + $parallel - 1}]] {
            set run [dict get $runs $name]
            set deck [dict get $run deck]
            set place [file join $folder $name]
            file delete -force $place
            file mkdir $place
            file copy $spiceinit $place
            file copy $deck $place
            set channel [open [file join $place setup.spice] w]
            puts -nonewline $channel [dict get $run setup]
            close $channel

            set here [pwd]
            cd $place
            set status [catch {open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b [file tail $deck] 2>@1] r} pipe]
            cd $here
            if {$status} {
                error "size: cannot start ngspice on [deck_name $deck]: $pipe"
            }
            dict set started $name $pipe
        }

        set failure ""
        dict for {name pipe} $started {
            set deck [deck_name [dict get $runs $name deck]]
            set text [read $pipe]
            set status [catch {close $pipe} message]
            set channel [open [file join $folder $name ngspice.log] w]
            puts -nonewline $channel $text
            close $channel
            if {$failure ne ""} {
                continue
            }
            if {$status} {
                set failure "size: ngspice failed on $deck (run $name): [string range $text end-600 end]"
                continue
            }
            if {[catch {parse $deck $text [expected [dict get $runs $name kind]]} figures]} {
                set failure $figures
                continue
            }
            dict set results $name $figures
        }
        if {$failure ne ""} {
            error $failure
        }
    }
    return $results
}

proc size::characterise {choices folder} {
    variable root
    variable runs
    set plan {}
    set geometries {}
    dict for {name run} $runs {
        set kind [dict get $run kind]
        set geometry [run_geometry $choices $run]
        dict set geometries $name $geometry
        dict set plan $name [dict create kind $kind \
            deck [file join $root sizing $kind.sp] \
            setup [setup $geometry [dict get $run corner] $kind]]
    }
    set figures [run $folder $plan]
    dict set figures geometry [geometry $choices]
    dict set figures geometries $geometries
    return $figures
}

# linear in the log of the current, inside the swept range only
proc size::interpolate {points current what} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$current < $first * (1 - 1e-9) || $current > $last * (1 + 1e-9)} {
        error "size: $what at [format %.4g $current] uA is outside the characterised range of $first to $last uA"
    }
    set low [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {$current <= [lindex $point 0] * (1 + 1e-9)} {
            lassign $low x0 y0
            lassign $point x1 y1
            set fraction [expr {log($current / $x0) / log($x1 / $x0)}]
            return [expr {$y0 + $fraction * ($y1 - $y0)}]
        }
        set low $point
    }
    return [lindex $points end 1]
}

# A quantity of a MOS device of finger width finger_w carrying current_ua a
# finger, read from the finger of the run at the same current density.
proc size::mos {figures device label quantity current_ua finger_w {run mos_tt}} {
    variable mos_currents
    variable labels
    set geometry [dict get $figures geometries $run]
    set characterised [dict get $geometry [dict get {source bank_finger_w sink bank_finger_w cascode bank_finger_w a1 a1_finger_w a2 a2_finger_w} $device]]
    set points {}
    foreach current $mos_currents {
        lappend points [list [expr {$current / 1000.0}] [dict get $figures $run ${device}_${label}c_${current}na_$quantity]]
    }
    interpolate $points [expr {$current_ua * $characterised / $finger_w}] "$quantity of the $device finger at [dict get $labels $label] C"
}

proc size::vbe {figures corner label group current_ua} {
    variable vbe_currents
    set points {}
    foreach current $vbe_currents {
        lappend points [list [expr {$current / 1000.0}] [dict get $figures hbt_$corner vbe${group}_${label}c_${current}na]]
    }
    interpolate $points $current_ua "Vbe of ${group}x"
}

proc size::segment {figures corner label} {
    dict get $figures rppd_$corner rppd_${label}c_ohm
}

# I_PTAT = dVbe(I_PTAT)/R, solved by fixed-point steps from 2 uA
proc size::iptat {figures corner label segments} {
    set resistance [expr {$segments * [segment $figures $corner $label]}]
    set current 2.0
    for {set step 0} {$step < 50} {incr step} {
        set dvbe [expr {[vbe $figures $corner $label 1 $current] - [vbe $figures $corner $label 8 $current]}]
        set next [expr {1e6 * $dvbe / $resistance}]
        if {abs($next - $current) < 1e-9 * $current} {
            return $next
        }
        set current $next
    }
    error "size: I_PTAT at $corner and $label C did not settle in 50 steps"
}

# First-order loop started at zero: N counts the cycles that subtract, as in
# equations 5.4 to 5.6 of the thesis.
proc size::count {iptat ictat cycles} {
    set state 0.0
    set count 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$state <= 0} {
            set state [expr {$state + 2 * $iptat - $ictat}]
        } else {
            set state [expr {$state - (2 * $ictat - $iptat)}]
            incr count
        }
    }
    return $count
}

proc size::equation {iptat ictat cycles} {
    expr {$cycles * (2 * $iptat - $ictat) / ($iptat + $ictat)}
}

proc size::unit_sigma {figures coefficients device length width current_ua label} {
    set finger [expr {$width / 2.0}]
    set gm_id [mos $figures $device $label gm_id [expr {$current_ua / 2.0}] $finger]
    pelgrom::current_sigma $coefficients $gm_id $finger $length 2
}

proc size::amplifier_name {amplifier} {
    string toupper $amplifier
}

# smallest diode giving whole units
proc size::bias_units {choices amplifier} {
    variable diode_ceiling
    set unit "[dict get $choices bias_unit_w]/[dict get $choices ${amplifier}_bias_unit_l]"
    set multiples [list tail [dict get $choices ${amplifier}_tail] "second stage" [dict get $choices ${amplifier}_stage]]
    foreach {part multiple} $multiples {
        set whole 0
        for {set diode 1} {$diode <= $diode_ceiling} {incr diode} {
            if {abs($multiple * $diode - round($multiple * $diode)) < 1e-6} {
                set whole 1
                break
            }
        }
        if {!$whole} {
            error "size: [amplifier_name $amplifier]'s $part of $multiple times the bias is not a whole number of $unit units against a bias diode of 1 to $diode_ceiling units"
        }
    }
    for {set diode 1} {$diode <= $diode_ceiling} {incr diode} {
        set counts [list $diode]
        foreach {part multiple} $multiples {
            if {abs($multiple * $diode - round($multiple * $diode)) < 1e-6} {
                lappend counts [expr {round($multiple * $diode)}]
            }
        }
        if {[llength $counts] == 3} {
            return $counts
        }
    }
    error "size: [amplifier_name $amplifier]'s tail of [dict get $multiples tail] and second stage of [dict get $multiples {second stage}] times the bias need a bias diode of more than $diode_ceiling $unit units"
}

# second stage at load density
proc size::stage_fingers {choices amplifier} {
    set side [expr {[dict get $choices ${amplifier}_tail] / 2.0}]
    set fingers [expr {[dict get $choices ${amplifier}_load_fingers] * [dict get $choices ${amplifier}_stage] / $side}]
    if {abs($fingers - round($fingers)) > 1e-6} {
        error [format "size: %s's second stage of %g times the bias against %g on one side of the pair needs %.3g load fingers, not a whole number" \
            [amplifier_name $amplifier] [dict get $choices ${amplifier}_stage] $side $fingers]
    }
    expr {round($fingers)}
}

# amplifier supply in uA
proc size::amplifier_supply {choices amplifier iptat} {
    expr {[dict get $choices bias_fraction] * $iptat * (1 + [dict get $choices ${amplifier}_tail] + [dict get $choices ${amplifier}_stage])}
}

# kit's typical cmim, fF/um2 and fF/um
proc size::cmim {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $kit ihp-sg13g2 libs.tech ngspice models]
    set result {}
    foreach {key file pattern} {
        area cornerCAP.lib {\.LIB cap_typ\s*\n\.param cap_carea\s*=\s*(\S+)}
        edge capacitors_mod.lib {\.model cmim_core C \([^)]*CJSW=([^\s)]+)}
    } {
        set path [file join $models $file]
        if {![file readable $path]} {
            error "size: cannot read the kit's $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp $pattern $text -> value] || ![string is double -strict $value] || $value <= 0} {
            error "size: no cmim $key capacitance in $path"
        }
        dict set result $key [expr {$value * 1e15}]
    }
    return $result
}

proc size::cmim_pf {cmim side} {
    expr {([dict get $cmim area] * $side * $side + 4 * [dict get $cmim edge] * $side) / 1000.0}
}

# square cmim side, whole um
proc size::cmim_side {cmim pf} {
    set area [dict get $cmim area]
    set edge [dict get $cmim edge]
    set side [expr {(-4 * $edge + sqrt(16 * $edge * $edge + 4000 * $area * $pf)) / (2 * $area)}]
    expr {int(ceil($side - 1e-9))}
}

# Miller cap in pF
proc size::miller {factor gm1 gm6 load_pf} {
    expr {$factor * $gm1 * $load_pf / $gm6}
}

proc size::derive {choices figures} {
    variable labels
    variable widths
    variable mos_currents
    variable runs
    check_choices $choices
    dict for {key value} [geometry $choices] {
        if {abs([dict get $figures geometry $key] - $value) > 1e-9} {
            error "size: the figures were characterised at $key [dict get $figures geometry $key], the choices ask for $value"
        }
    }
    dict for {name run} $runs {
        dict for {key value} [run_geometry $choices $run] {
            if {abs([dict get $figures geometries $name $key] - $value) > 1e-9} {
                error "size: the figures of $name were characterised at $key [dict get $figures geometries $name $key], the choices ask for $value"
            }
        }
    }
    dict with choices {}
    set result {}

    # resistors
    set r27 [segment $figures tt 27]
    set dvbe [expr {[vbe $figures tt 27 1 $iptat_target_ua] - [vbe $figures tt 27 8 $iptat_target_ua]}]
    set rptat [expr {round(1e6 * $dvbe / $iptat_target_ua / $r27)}]
    if {$rptat < 1} {
        error "size: an I_PTAT target of $iptat_target_ua uA needs less than one rptat segment"
    }
    set iptat27 [iptat $figures tt 27 $rptat]
    set rctat [expr {round(1e6 * [vbe $figures tt 27 1 $iptat27] / ($ctat_ratio_target * $iptat27) / $r27)}]
    if {$rctat < 1} {
        error "size: a CTAT to PTAT ratio of $ctat_ratio_target needs less than one rctat segment"
    }
    dict set result rptat_segments $rptat
    dict set result rctat_segments $rctat

    # amplifier units and fingers
    foreach amplifier {a1 a2} {
        lassign [bias_units $choices $amplifier] diode tail sink
        dict set result ${amplifier}_bias_units $diode
        dict set result ${amplifier}_tail_units $tail
        dict set result ${amplifier}_sink_units $sink
        dict set result ${amplifier}_stage_fingers [stage_fingers $choices $amplifier]
    }

    # currents, supply and counts
    # the amplifiers are biased from the PTAT bank, so their currents scale like I_PTAT
    foreach corner {tt fast} {
        foreach {label celsius} $labels {
            set ip [iptat $figures $corner $label $rptat]
            set vbe1 [vbe $figures $corner $label 1 $ip]
            set segment [segment $figures $corner $label]
            set ic [expr {1e6 * $vbe1 / ($rctat * $segment)}]
            set a1 [amplifier_supply $choices a1 $ip]
            set a2 [amplifier_supply $choices a2 $ip]
            set scaled [expr {$a1 + $a2}]
            dict set result $corner $label [dict create \
                segment_ohm $segment \
                vbe1 $vbe1 \
                dvbe [expr {$vbe1 - [vbe $figures $corner $label 8 $ip]}] \
                iptat $ip \
                ictat $ic \
                ratio [expr {$ic / $ip}] \
                a1_supply $a1 \
                a2_supply $a2 \
                amplifiers $scaled \
                supply [expr {4 * $ip + 3 * $ic + $scaled + $startup_ua}] \
                count [count $ip $ic $cycles] \
                equation [equation $ip $ic $cycles]]
        }
    }
    dict set result slope [expr {double([dict get $result tt 90 count] - [dict get $result tt m40 count]) / ([dict get $labels 90] - [dict get $labels m40])}]

    # pelgrom fit at the currents of the mismatch deck
    set geometry [dict get $figures geometry]
    foreach {type device probe width length current} {
        nmos sg13_lv_nmos a1 a1_finger_w a1_l 0.125
        pmos sg13_lv_pmos source bank_finger_w source_l 1.0
    } {
        set kit [pelgrom::coefficients $device]
        set finger_w [dict get $geometry $width]
        set finger_l [dict get $geometry $length]
        set gm_id [mos $figures $probe 27 gm_id $current $finger_w]
        set simulated [sample_sigma [dict get $figures mismatch_tt ${type}_dvgs_mv]]
        set fitted [pelgrom::vt_from_offset $kit $gm_id $finger_w $finger_l 1 $simulated]

        # a 40-sample fit scatters by about 11 %, so the larger of it and the kit's A_Vt sizes the devices
        set used [dict replace $kit vt [expr {max($fitted, [dict get $kit vt])}]]
        dict set result fit $type [dict create device $device width $finger_w length $finger_l current $current \
            gm_id $gm_id simulated $simulated hand [pelgrom::offset_sigma $kit $gm_id $finger_w $finger_l 1] \
            fitted $fitted kit [dict get $kit vt] coefficients $used]
    }
    set nmos [dict get $result fit nmos coefficients]
    set pmos [dict get $result fit pmos coefficients]

    # bank units
    lassign $widths narrowest widest
    set margin [expr {1 + $unit_sigma_margin_pct / 100.0}]
    set cold [dict get $result tt m40]
    set densest [expr {[lindex $mos_currents end] / 1000.0 / [dict get $geometry bank_finger_w]}]
    set narrowest [expr {max($narrowest, int(ceil(max([dict get $cold iptat], [dict get $cold ictat]) / $densest)))}]
    foreach {bank coefficients length} [list source $pmos $source_l sink $nmos $sink_l] {
        set smallest ""
        for {set width $narrowest} {$width <= $widest} {incr width} {
            set worst 0.0
            foreach current [list [dict get $cold iptat] [dict get $cold ictat]] {
                set worst [expr {max($worst, [unit_sigma $figures $coefficients $bank $length $width $current m40])}]
            }
            if {$worst * $margin <= $unit_sigma_target_pct} {
                set smallest $width
                break
            }
        }
        set chosen [expr {max($smallest eq "" ? $widest : $smallest, int(ceil($unit_width_floor)))}]
        dict set result ${bank}_smallest $smallest
        dict set result ${bank}_w $chosen
        set finger [expr {$chosen / 2.0}]
        foreach {label celsius} $labels {
            set point [dict get $result tt $label]
            foreach current {iptat ictat} {
                set unit [dict get $point $current]
                dict set result tt $label ${bank}_sigma_$current [unit_sigma $figures $coefficients $bank $length $chosen $unit $label]
                dict set result tt $label ${bank}_vgs_$current [mos $figures $bank $label vgs [expr {$unit / 2.0}] $finger]
                dict set result tt $label ${bank}_gm_id_$current [mos $figures $bank $label gm_id [expr {$unit / 2.0}] $finger]
            }
            if {$bank eq "sink"} {
                dict set result tt $label cascode_vgs [mos $figures cascode $label vgs [expr {[dict get $point iptat] / 2.0}] $finger]
            }
        }
    }

    # amplifier pairs
    foreach pair {a1 a2} {
        set finger [expr {[dict get $choices ${pair}_pair_w] / 2.0}]
        set length [dict get $choices ${pair}_pair_l]
        foreach {label celsius} $labels {
            set current [expr {$pair_current_ua * [dict get $result tt $label iptat] / $iptat27 / 2.0}]
            set gm_id [mos $figures $pair $label gm_id $current $finger]
            dict set result tt $label ${pair}_gm_id $gm_id
            dict set result tt $label ${pair}_vgs [mos $figures $pair $label vgs $current $finger]
            dict set result tt $label ${pair}_gds [mos $figures $pair $label gds $current $finger]
            dict set result tt $label ${pair}_offset [pelgrom::offset_sigma $nmos $gm_id $finger $length 2]
        }
    }

    # compensation at tt and 27 C
    set bias [expr {$bias_fraction * $iptat27}]
    set cmim [cmim]
    foreach amplifier {a1 a2} {
        set side [expr {[dict get $choices ${amplifier}_tail] * $bias / 2.0}]
        set stage [expr {[dict get $choices ${amplifier}_stage] * $bias}]
        set finger [expr {$stage / [dict get $result ${amplifier}_stage_fingers]}]
        set gm1 [expr {$side * [mos $figures $amplifier 27 gm_id $side [dict get $choices ${amplifier}_pair_w] ${amplifier}_amplifier_tt]}]
        set gm6 [expr {$stage * [mos $figures source 27 gm_id $finger [dict get $choices ${amplifier}_load_w] ${amplifier}_amplifier_tt]}]
        set need [miller $miller_factor $gm1 $gm6 [dict get $choices ${amplifier}_load_pf]]
        dict set result tt 27 ${amplifier}_gm1 $gm1
        dict set result tt 27 ${amplifier}_gm6 $gm6

        # the load's current mismatch referred to the input, added to the pair's
        set load_fingers [dict get $choices ${amplifier}_load_fingers]
        set load_w [dict get $choices ${amplifier}_load_w]
        set load_gm_id [mos $figures source 27 gm_id [expr {$side / $load_fingers}] $load_w ${amplifier}_amplifier_tt]
        set load_pct [pelgrom::ratio_sigma $pmos $load_gm_id $load_w [dict get $choices ${amplifier}_load_l] $load_fingers]
        set load_mv [expr {10.0 * $load_pct * $side / $gm1}]
        dict set result tt 27 ${amplifier}_load_offset $load_mv
        dict set result tt 27 ${amplifier}_amplifier_offset [expr {hypot($load_mv, [dict get $result tt 27 ${amplifier}_offset])}]
        dict set result ${amplifier}_miller_pf $need
        dict set result ${amplifier}_miller_side [cmim_side $cmim $need]
        # Rz at 1/gm6 only cancels the zero; above it the zero moves into the
        # left half-plane and adds phase near the unity-gain frequency. The
        # segment's figure holds its two head contacts, as the layout does.
        dict set result ${amplifier}_nulling_need [expr {1e6 * $nulling_factor / ($gm6 * $r27)}]
    }

    # the larger need sizes both
    set side [expr {max([dict get $result a1_miller_side], [dict get $result a2_miller_side])}]
    dict set result miller_side $side
    dict set result miller_pf [cmim_pf $cmim $side]
    set need [expr {max([dict get $result a1_nulling_need], [dict get $result a2_nulling_need])}]
    dict set result nulling_need $need
    if {abs($need - $nulling_segments) <= $nulling_tolerance_pct / 100.0 * $nulling_segments} {
        dict set result nulling_segments $nulling_segments
    } else {
        dict set result nulling_segments [expr {max(1, int(round($need)))}]
    }
    return $result
}

proc size::sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc size::corner_name {corner label} {
    variable labels
    set celsius [dict get $labels $label]
    expr {$corner eq "tt" ? "$celsius C" : "the fast corner and $celsius C"}
}

# every budget the figures break, one message each
proc size::refusals {choices result} {
    variable labels
    dict with choices {}
    set messages {}

    foreach {corner label} {tt 27 fast 90} {
        set point [dict get $result $corner $label]
        set supply [dict get $point supply]
        if {$supply > $supply_budget_ua} {
            lappend messages [format "supply current %.2f uA at %s is above the supply budget of %g uA (4 x %.2f uA of PTAT, 3 x %.2f uA of CTAT, %.2f uA of amplifiers, %.2f uA of start-up)" \
                $supply [corner_name $corner $label] $supply_budget_ua [dict get $point iptat] [dict get $point ictat] [dict get $point amplifiers] $startup_ua]
        }
    }

    set fast [dict get $result fast 90]
    foreach amplifier {a1 a2} {
        set supply [dict get $fast ${amplifier}_supply]
        if {$supply > $amplifier_budget_ua} {
            set bias [expr {$bias_fraction * [dict get $fast iptat]}]
            lappend messages [format "%s supply current %.2f uA at the fast corner and 90 C is above the amplifier budget of %g uA (bias %.3f, tail %.3f and second stage %.3f uA)" \
                [amplifier_name $amplifier] $supply $amplifier_budget_ua $bias [expr {[dict get $choices ${amplifier}_tail] * $bias}] [expr {[dict get $choices ${amplifier}_stage] * $bias}]]
        }
    }

    set cold [dict get $result tt m40]
    foreach bank {source sink} {
        set sigma 0.0
        foreach current {iptat ictat} {
            if {[dict get $cold ${bank}_sigma_$current] > $sigma} {
                set sigma [dict get $cold ${bank}_sigma_$current]
                set worst $current
            }
        }
        if {$sigma > $unit_sigma_budget_pct} {
            lappend messages [format "%s unit sigma %.4f %% at -40 C (%g um unit at %.2f uA of %s) is above the per-device sigma budget of %g %%" \
                $bank $sigma [dict get $result ${bank}_w] [dict get $cold $worst] [expr {$worst eq "iptat" ? "PTAT" : "CTAT"}] $unit_sigma_budget_pct]
        }
    }

    foreach {pair name target} [list a1 A1 $a1_offset_target_mv a2 A2 $a2_offset_target_mv] {
        set offset 0.0
        foreach {label celsius} $labels {
            if {[dict get $result tt $label ${pair}_offset] > $offset} {
                set offset [dict get $result tt $label ${pair}_offset]
                set worst $celsius
            }
        }
        if {$offset > $target} {
            lappend messages [format "%s pair offset sigma %.4f mV at %s C (%g/%g um) is above %s's offset target of %g mV" \
                $name $offset $worst [dict get $choices ${pair}_pair_w] [dict get $choices ${pair}_pair_l] $name $target]
        }
    }

    foreach corner {tt fast} {
        set low [dict get $result $corner m40]
        set high [dict get $result $corner 90]
        if {[dict get $low count] < $count_floor} {
            lappend messages [format "N(-40 C) of %d at %s is below the count floor of %d of %d cycles (I_CTAT/I_PTAT %.3f)" \
                [dict get $low count] [expr {$corner eq "tt" ? "the typical corner" : "the fast corner"}] $count_floor $cycles [dict get $low ratio]]
        }
        if {[dict get $high count] > $count_ceiling} {
            lappend messages [format "N(90 C) of %d at %s is above the count ceiling of %d of %d cycles (I_CTAT/I_PTAT %.3f)" \
                [dict get $high count] [expr {$corner eq "tt" ? "the typical corner" : "the fast corner"}] $count_ceiling $cycles [dict get $high ratio]]
        }
    }
    return $messages
}

proc size::table {config choices result} {
    variable labels
    variable widths
    set columns {}
    foreach corner {tt fast} {
        foreach {label celsius} $labels {
            lappend columns [list $corner $label "$corner $celsius C"]
        }
    }
    set rows {
        {"rppd segment (kohm)" segment_ohm 0.001 %.3f}
        {"Vbe of 1x at I_PTAT (mV)" vbe1 1000 %.1f}
        {"Vbe 1x - 8x at I_PTAT (mV)" dvbe 1000 %.2f}
        {"I_PTAT (uA)" iptat 1 %.3f}
        {"I_CTAT (uA)" ictat 1 %.3f}
        {"I_CTAT / I_PTAT" ratio 1 %.3f}
        {"A1 supply current (uA)" a1_supply 1 %.3f}
        {"A2 supply current (uA)" a2_supply 1 %.3f}
        {"two amplifiers (uA)" amplifiers 1 %.2f}
        {"supply current (uA)" supply 1 %.2f}
        {"N of @CYCLES@, loop" count 1 %.0f}
        {"N of @CYCLES@, equation 5.6" equation 1 %.1f}
        {"source unit Vsg at I_PTAT (mV)" source_vgs_iptat 1000 %.0f}
        {"source unit gm/ID at I_PTAT (1/V)" source_gm_id_iptat 1 %.2f}
        {"source unit sigma, PTAT (%)" source_sigma_iptat 1 %.3f}
        {"source unit sigma, CTAT (%)" source_sigma_ictat 1 %.3f}
        {"sink unit Vgs at I_PTAT (mV)" sink_vgs_iptat 1000 %.0f}
        {"sink unit gm/ID at I_PTAT (1/V)" sink_gm_id_iptat 1 %.2f}
        {"sink unit sigma, PTAT (%)" sink_sigma_iptat 1 %.3f}
        {"sink unit sigma, CTAT (%)" sink_sigma_ictat 1 %.3f}
        {"cascode Vgs at I_PTAT (mV)" cascode_vgs 1000 %.0f}
        {"A1 pair Vgs (mV)" a1_vgs 1000 %.0f}
        {"A1 pair gm/ID (1/V)" a1_gm_id 1 %.2f}
        {"A1 pair gds at Vds = Vgs (nS)" a1_gds 1e9 %.1f}
        {"A1 pair offset sigma (mV)" a1_offset 1 %.3f}
        {"A2 pair Vgs (mV)" a2_vgs 1000 %.0f}
        {"A2 pair gm/ID (1/V)" a2_gm_id 1 %.2f}
        {"A2 pair gds at Vds = Vgs (nS)" a2_gds 1e9 %.1f}
        {"A2 pair offset sigma (mV)" a2_offset 1 %.3f}
        {"A1 offset sigma, pair and load (mV)" a1_amplifier_offset 1 %.3f}
        {"A2 offset sigma, pair and load (mV)" a2_amplifier_offset 1 %.3f}
        {"A1 input gm1 (uS)" a1_gm1 1 %.3f}
        {"A1 second-stage gm6 (uS)" a1_gm6 1 %.3f}
        {"A2 input gm1 (uS)" a2_gm1 1 %.3f}
        {"A2 second-stage gm6 (uS)" a2_gm6 1 %.3f}
    }
    set lines {}
    set line [format %-36s "$config, hand figures"]
    foreach column $columns {
        append line [format %12s [lindex $column 2]]
    }
    lappend lines $line
    foreach row [string map [list @CYCLES@ [dict get $choices cycles]] $rows] {
        lassign $row title key scale pattern
        set line [format %-36s $title]
        foreach column $columns {
            lassign $column corner label
            if {[dict exists $result $corner $label $key]} {
                append line [format %12s [format $pattern [expr {$scale * [dict get $result $corner $label $key]}]]]
            } else {
                append line [format %12s -]
            }
        }
        lappend lines $line
    }

    dict with choices {}
    set r27 [dict get $result tt 27 segment_ohm]
    lappend lines ""
    lappend lines [format "rptat %d segments of %g/%g um (%.2f kohm at 27 C), rctat %d segments (%.1f kohm), for %g uA and a ratio of %g" \
        [dict get $result rptat_segments] $rppd_w $rppd_l [expr {[dict get $result rptat_segments] * $r27 / 1000}] \
        [dict get $result rctat_segments] [expr {[dict get $result rctat_segments] * $r27 / 1000}] $iptat_target_ua $ctat_ratio_target]
    foreach {bank length} [list source $source_l sink $sink_l] {
        set smallest [dict get $result ${bank}_smallest]
        set reach [expr {$smallest eq "" ? "no width up to [lindex $widths 1] um meets" : "$smallest um is the smallest meeting"}]
        lappend lines [format "%s unit %g/%g um, two fingers; %s %g %% with %g %% margin at -40 C, the floor is %g um" \
            $bank [dict get $result ${bank}_w] $length $reach $unit_sigma_target_pct $unit_sigma_margin_pct $unit_width_floor]
    }
    lappend lines [format "readout slope %.3f counts/C from -40 to 90 C at the typical corner, %d cycles" [dict get $result slope] $cycles]
    set share [expr {1.0 / $bias_fraction}]
    set bias [expr {abs($share - round($share)) < 1e-9 ? "I_PTAT / [expr {round($share)}]" : "$bias_fraction I_PTAT"}]
    foreach amplifier {a1 a2} {
        set finger "[dict get $choices ${amplifier}_load_w]/[dict get $choices ${amplifier}_load_l]"
        lappend lines [format "%s bias diode %d, tail %d and sink %d units of %g/%g um at %s; load %d x %s um a side, second stage %d x %s um" \
            [amplifier_name $amplifier] [dict get $result ${amplifier}_bias_units] [dict get $result ${amplifier}_tail_units] [dict get $result ${amplifier}_sink_units] \
            $bias_unit_w [dict get $choices ${amplifier}_bias_unit_l] $bias [dict get $choices ${amplifier}_load_fingers] $finger [dict get $result ${amplifier}_stage_fingers] $finger]
    }
    lappend lines [format "Miller cap at %g gm1 C_load / gm6: A1 needs %.2f pF (%d um) into %g pF, A2 %.2f pF (%d um) into %g pF; both take %d x %d um, %.2f pF" \
        $miller_factor [dict get $result a1_miller_pf] [dict get $result a1_miller_side] $a1_load_pf \
        [dict get $result a2_miller_pf] [dict get $result a2_miller_side] $a2_load_pf \
        [dict get $result miller_side] [dict get $result miller_side] [dict get $result miller_pf]]
    set need [dict get $result nulling_need]
    set segments [dict get $result nulling_segments]
    set kept [expr {$segments == $nulling_segments ? "$segments segments kept, [format %.0f [expr {100 * abs($need - $segments) / $segments}]] % from the larger" : "$segments segments, as $nulling_segments lies more than $nulling_tolerance_pct % from the larger"}]
    lappend lines [format "nulling resistor at %g / gm6 in %g/%g um segments of %.2f kohm at 27 C, contacts included: A1 %.1f segments, A2 %.1f; %s" \
        $nulling_factor $rppd_w $rppd_l [expr {$r27 / 1000}] [dict get $result a1_nulling_need] [dict get $result a2_nulling_need] $kept]
    dict for {type fit} [dict get $result fit] {
        lappend lines [format "%s fit at 27 C, %g/%g um finger at %g uA, gm/ID %.2f: sigma %.3f mV over 40 samples against %.3f mV by the kit, A_Vt %.2f mV um against %.2f" \
            $type [dict get $fit width] [dict get $fit length] [dict get $fit current] [dict get $fit gm_id] \
            [dict get $fit simulated] [dict get $fit hand] [expr {1000 * [dict get $fit fitted]}] [expr {1000 * [dict get $fit kit]}]]
    }
    return [join $lines \n]
}

proc size::configuration {config command choices result} {
    set keys {
        rppd_w rppd_l rptat_segments rctat_segments res_dummies
        source_w source_l sink_w sink_l sink_cascode mirror_dummies
        sink_bias_ptat_segments sink_bias_ctat_segments
        a1_pair_w a1_pair_l a2_pair_w a2_pair_l pair_dummies
        iptat_ua ictat_ua pair_current_ua
        bias_unit_w a1_bias_unit_l a2_bias_unit_l
        a1_bias_units a1_tail_units a1_sink_units a1_load_w a1_load_l a1_load_fingers a1_stage_fingers
        a2_bias_units a2_tail_units a2_sink_units a2_load_w a2_load_l a2_load_fingers a2_stage_fingers
        miller_side nulling_segments
    }
    set values [dict merge $choices $result]
    dict set values iptat_ua [format %.4g [dict get $result tt 27 iptat]]
    dict set values ictat_ua [format %.4g [dict get $result tt 27 ictat]]
    set lines [list \
        "# generated by $command from sizing/$config.choices.tcl; change the choices and rerun" \
        "# iptat_ua and ictat_ua are the hand figures at the typical corner and 27 C" \
        "set $config \{"]
    foreach key $keys {
        lappend lines "    $key [dict get $values $key]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Characterise and derive; returns the table and the refusals, and writes
# the configuration only when there are none.
proc size::make {config choices_path folder output command} {
    set choices [read_choices $choices_path]
    set figures [characterise $choices $folder]
    set result [derive $choices $figures]
    set messages [refusals $choices $result]
    if {[llength $messages] == 0} {
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel [configuration $config $command $choices $result]
        close $channel
    }
    return [list [table $config $choices $result] $messages]
}

proc size::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh sizing/size.tcl CONFIG ?OUTPUT?"
        exit 2
    }
    set config [lindex $arguments 0]
    set command "tclsh sizing/size.tcl $config"
    if {[llength $arguments] == 2} {
        set output [file normalize [lindex $arguments 1]]
        append command " [lindex $arguments 1]"
    } else {
        set output [file join $root blocks tsfe $config.tcl]
    }
    set choices [file join $root sizing $config.choices.tcl]
    if {[catch {make $config $choices [file join $root build size $config] $output $command} outcome]} {
        puts stderr $outcome
        exit 1
    }
    lassign $outcome table messages
    puts $table
    if {[llength $messages] > 0} {
        puts stderr ""
        foreach message $messages {
            puts stderr "refused: $message"
        }
        puts stderr "$output is not written"
        exit 1
    }
    puts "\nwrote $output"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    size::main $argv
}
