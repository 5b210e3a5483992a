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
    variable parallel 3

    # characterisation runs
    variable runs {
        mos_tt {kind mos corner tt}
        mismatch_tt {kind mismatch corner tt}
        hbt_tt {kind hbt corner tt}
        rppd_tt {kind rppd corner tt}
        hbt_fast {kind hbt corner fast}
        rppd_fast {kind rppd corner fast}
    }

    variable numbers {
        iptat_target_ua rppd_w rppd_l ctat_ratio_target
        unit_sigma_target_pct unit_sigma_margin_pct unit_width_floor
        source_l sink_l sink_cascode a1_pair_w a1_pair_l a2_pair_w a2_pair_l
        pair_current_ua tail_ua stage_ua bias_ua startup_ua
        supply_budget_ua unit_sigma_budget_pct a1_offset_target_mv a2_offset_target_mv
        count_floor count_ceiling cycles
    }
    variable counts {res_dummies mirror_dummies pair_dummies}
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
    set geometry [geometry $choices]
    set plan {}
    dict for {name run} $runs {
        set kind [dict get $run kind]
        dict set plan $name [dict create kind $kind \
            deck [file join $root sizing $kind.sp] \
            setup [setup $geometry [dict get $run corner] $kind]]
    }
    set figures [run $folder $plan]
    dict set figures geometry $geometry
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
# finger, read from the characterised finger at the same current density.
proc size::mos {figures device label quantity current_ua finger_w} {
    variable mos_currents
    variable labels
    set geometry [dict get $figures geometry]
    set characterised [dict get $geometry [dict get {source bank_finger_w sink bank_finger_w cascode bank_finger_w a1 a1_finger_w a2 a2_finger_w} $device]]
    set points {}
    foreach current $mos_currents {
        lappend points [list [expr {$current / 1000.0}] [dict get $figures mos_tt ${device}_${label}c_${current}na_$quantity]]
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

proc size::derive {choices figures} {
    variable labels
    variable widths
    variable mos_currents
    check_choices $choices
    dict for {key value} [geometry $choices] {
        if {abs([dict get $figures geometry $key] - $value) > 1e-9} {
            error "size: the figures were characterised at $key [dict get $figures geometry $key], the choices ask for $value"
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

    # currents, supply and counts
    # the amplifiers are biased from the PTAT bank, so their currents scale like I_PTAT
    set amplifiers [expr {2 * ($tail_ua + $stage_ua + $bias_ua)}]
    foreach corner {tt fast} {
        foreach {label celsius} $labels {
            set ip [iptat $figures $corner $label $rptat]
            set vbe1 [vbe $figures $corner $label 1 $ip]
            set segment [segment $figures $corner $label]
            set ic [expr {1e6 * $vbe1 / ($rctat * $segment)}]
            set scaled [expr {$amplifiers * $ip / $iptat27}]
            dict set result $corner $label [dict create \
                segment_ohm $segment \
                vbe1 $vbe1 \
                dvbe [expr {$vbe1 - [vbe $figures $corner $label 8 $ip]}] \
                iptat $ip \
                ictat $ic \
                ratio [expr {$ic / $ip}] \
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
        a1_pair_w a1_pair_l a2_pair_w a2_pair_l pair_dummies
        iptat_ua ictat_ua pair_current_ua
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
