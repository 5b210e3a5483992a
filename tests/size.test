package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder size]
foreach file {lismat/options.tcl lismat/place.tcl lismat/netlist.tcl lismat/hbt_array.tcl lismat/res_array.tcl sizing/size.tcl} {
    source [file join $root $file]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one ngspice run of a case deck in its own folder, read by the script's parser
proc run_case {deck files expected} {
    global root scratch
    set folder [file join $scratch [file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    file copy [file join $root tests cases $deck] $folder
    dict for {name text} $files {
        write_file [file join $folder $name] $text
    }
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: [string range $output end-800 end]"
    }
    size::parse $deck $output $expected
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

proc refused {choices figures} {
    size::refusals $choices [size::derive $choices $figures]
}

set derivation [catch {
    set choices [size::read_choices [file join $root sizing monitor_1u.choices.tcl]]
    set figures [size::characterise $choices [file join $scratch characterise]]
    set result [size::derive $choices $figures]
    dict with result {}
    set typical [dict get $result tt 27]
} message]

test derivation {the committed choices are characterised and derived} -body {
    expr {$derivation ? $message : "derived"}
} -result derived

test defaults {the committed choices keep every budget and give the plan's resistors} -body {
    list [size::refusals $choices $result] $rptat_segments $rctat_segments
} -result {{} 8 100}

# hand figures against simulation at tt and 27 C
set cells [lismat::netlist::subcircuit qsense {A B VSS} [lismat::hbt_instances npn13G2 {A B VSS} [lismat::place::centroid test 3 3 {1 8}]]]
append cells [lismat::res_netlist rref rppd [dict get $choices rppd_w] [dict get $choices rppd_l] \
    [list $rptat_segments $rctat_segments] [lismat::res_order test [list $rptat_segments $rctat_segments]] \
    [dict get $choices res_dummies] {A1 A2 B1 B2 VSS}]

test resistors {rptat and rctat of the interleaved rref against the segment count times one segment} -body {
    set simulated [run_case size_resistor.sp [dict create rref.spice $cells] {rptat_ohm 1 rctat_ohm 1}]
    set segment [dict get $typical segment_ohm]
    puts "size: rptat [format %.1f [dict get $simulated rptat_ohm]] ohm against [format %.1f [expr {$rptat_segments * $segment}]], rctat [format %.0f [dict get $simulated rctat_ohm]] ohm against [format %.0f [expr {$rctat_segments * $segment}]]"
    list [within [dict get $simulated rptat_ohm] [expr {$rptat_segments * $segment}] 0.01] \
        [within [dict get $simulated rctat_ohm] [expr {$rctat_segments * $segment}] 0.01]
} -result {1 1}

set core {}

test core_iptat {I_PTAT of an ideal-amplifier core of qsense and rref at 27 C lies within 2 % of the hand figure} -body {
    set core [run_case size_core.sp [dict create cells.spice $cells] {iptat_ua 1 leg_a_ua 1 ictat_ua 1 vbe1_mv 1 dvbe_mv 1 temp_c 1}]
    puts "size: core at 27 C, I_PTAT [format %.4f [dict get $core iptat_ua]] uA against [format %.4f [dict get $typical iptat]], I_CTAT [format %.4f [dict get $core ictat_ua]] uA against [format %.4f [dict get $typical ictat]], Vbe [format %.2f [dict get $core vbe1_mv]] mV against [format %.2f [expr {1000 * [dict get $typical vbe1]}]]"
    list [within [dict get $core leg_a_ua] [dict get $core iptat_ua] 1e-4] [within [dict get $core iptat_ua] [dict get $typical iptat] 0.02]
} -result {1 1}

test core_ictat {I_CTAT of the core at 27 C lies within 2 % of the hand figure} -body {
    within [dict get $core ictat_ua] [dict get $typical ictat] 0.02
} -result 1

test core_vbe {Vbe of Q1 in the core at 27 C lies within 2 mV of the hand figure at I_PTAT} -body {
    expr {abs([dict get $core vbe1_mv] - 1000 * [dict get $typical vbe1]) <= 2}
} -result 1

test core_dvbe {Vbe of Q1 less that of Q8 in the core at 27 C lies within 1 % of the hand figure} -body {
    within [dict get $core dvbe_mv] [expr {1000 * [dict get $typical dvbe]}] 0.01
} -result 1

test supply_typical {the typical supply figure adds 4 I_PTAT, 3 I_CTAT, the amplifiers and start-up of the core's currents within 2 %} -body {
    set multiples [expr {2 + [dict get $choices a1_tail] + [dict get $choices a1_stage] + [dict get $choices a2_tail] + [dict get $choices a2_stage]}]
    set amplifiers [expr {[dict get $choices bias_fraction] * [dict get $core iptat_ua] * $multiples}]
    set simulated [expr {4 * [dict get $core iptat_ua] + 3 * [dict get $core ictat_ua] + $amplifiers + [dict get $choices startup_ua]}]
    within $simulated [dict get $typical supply] 0.02
} -result 1

test unit_gm_id {gm/ID of one finger of each derived unit at I_PTAT and -40 C lies within 3 % of the figure scaled by current density} -body {
    set cold [dict get $result tt m40]
    set current [expr {[dict get $cold iptat] / 2.0}]
    set parameters [format ".param source_finger_w = %gu source_l = %gu sink_finger_w = %gu sink_l = %gu finger_current = %gu\n" \
        [expr {$source_w / 2.0}] [dict get $choices source_l] [expr {$sink_w / 2.0}] [dict get $choices sink_l] $current]
    set simulated [run_case size_unit.sp [dict create unit.spice $parameters] {source_gm_id 1 sink_gm_id 1}]
    puts "size: gm/ID at -40 C, source [format %.3f [dict get $simulated source_gm_id]] against [format %.3f [dict get $cold source_gm_id_iptat]], sink [format %.3f [dict get $simulated sink_gm_id]] against [format %.3f [dict get $cold sink_gm_id_iptat]]"
    list [within [dict get $simulated source_gm_id] [dict get $cold source_gm_id_iptat] 0.03] \
        [within [dict get $simulated sink_gm_id] [dict get $cold sink_gm_id_iptat] 0.03]
} -result {1 1}

test pair_sigma {40 mismatch samples of each fitted pair lie within 0.7 to 1.4 times the kit's Pelgrom figure} -body {
    set checks {}
    foreach type {nmos pmos} {
        set fit [dict get $result fit $type]
        puts "size: $type pair sigma [format %.3f [dict get $fit simulated]] mV against [format %.3f [dict get $fit hand]] mV, A_Vt [format %.2f [expr {1000 * [dict get $fit fitted]}]] mV um against [format %.2f [expr {1000 * [dict get $fit kit]}]]"
        set ratio [expr {[dict get $fit simulated] / [dict get $fit hand]}]
        lappend checks [expr {$ratio > 0.7 && $ratio < 1.4}]
    }
    set checks
} -result {1 1}

test a1_offset {A1's offset sigma at 27 C lies within 0.7 to 1.4 times the fitted single-finger pair's over the square root of two} -body {
    set ratio [expr {[dict get $typical a1_offset] * sqrt(2) / [dict get $result fit nmos simulated]}]
    expr {$ratio > 0.7 && $ratio < 1.4}
} -result 1

test fit_round_trip {A_Vt from the offset sigma that the kit's coefficients give is the kit's A_Vt} -body {
    set kit [pelgrom::coefficients sg13_lv_nmos]
    set sigma [pelgrom::offset_sigma $kit 26.97 10 14 1]
    format %.6f [expr {[pelgrom::vt_from_offset $kit 26.97 10 14 1 $sigma] / [dict get $kit vt]}]
} -result 1.000000

# readout loop
test loop_equation {the loop count lies within one count of equation 5.6} -body {
    set checks {}
    foreach {iptat ictat} {1.69 2.45 2.18 2.18 2.64 1.90 2.0 1.2} {
        lappend checks [expr {abs([size::count $iptat $ictat 512] - [size::equation $iptat $ictat 512]) <= 1}]
    }
    set checks
} -result {1 1 1 1}

test loop_swapped {swapping PTAT and CTAT moves the 90 C count far from equation 5.6} -body {
    expr {abs([size::count 1.90 2.64 512] - [size::equation 2.64 1.90 512]) > 100}
} -result 1

test loop_clipped {the loop never subtracts once I_CTAT exceeds twice I_PTAT} -body {
    size::count 1.0 2.1 512
} -result 0

# budgets, one case just past and one just inside each
set fast [dict get $result fast 90]

test supply_past {a start-up allowance that puts the fast corner at 90 C 0.01 uA over 25 uA is refused} -body {
    set startup [expr {[dict get $choices startup_ua] + [dict get $choices supply_budget_ua] - [dict get $fast supply] + 0.01}]
    join [refused [dict replace $choices startup_ua $startup] $figures]
} -match glob -result {supply current 25.01 uA at the fast corner and 90 C is above the supply budget of 25 uA*}

test supply_inside {0.01 uA under the supply budget passes} -body {
    set startup [expr {[dict get $choices startup_ua] + [dict get $choices supply_budget_ua] - [dict get $fast supply] - 0.01}]
    refused [dict replace $choices startup_ua $startup] $figures
} -result {}

proc worst_unit_sigma {result} {
    set worst 0.0
    foreach name {source_sigma_iptat source_sigma_ictat sink_sigma_iptat sink_sigma_ictat} {
        set worst [expr {max($worst, [dict get $result tt m40 $name])}]
    }
    return $worst
}

test unit_sigma_past {a per-device budget 0.001 % below the worst unit sigma at -40 C is refused} -body {
    set budget [expr {[worst_unit_sigma $result] - 0.001}]
    join [refused [dict replace $choices unit_sigma_budget_pct $budget] $figures]
} -match glob -result {sink unit sigma * at -40 C * is above the per-device sigma budget of *}

test unit_sigma_inside {a per-device budget 0.001 % above it passes} -body {
    refused [dict replace $choices unit_sigma_budget_pct [expr {[worst_unit_sigma $result] + 0.001}]] $figures
} -result {}

test unit_sigma_loose_target {a sizing target above the budget with no width floor gives a sink unit that is refused} -body {
    set loose [dict replace $choices unit_sigma_target_pct 0.25 unit_width_floor 1]
    set derived [size::derive $loose $figures]
    list [dict get $derived sink_w] [string match {*sink unit sigma 0.2* at -40 C (4 um unit at 1.69 uA of PTAT) is above the per-device sigma budget of 0.18 %*} [join [size::refusals $loose $derived]]]
} -result {4 1}

proc worst_offset {result pair} {
    set worst 0.0
    foreach label {m40 27 90} {
        set worst [expr {max($worst, [dict get $result tt $label ${pair}_offset])}]
    }
    return $worst
}

foreach pair {a1 a2} name {A1 A2} {
    test ${pair}_offset_past "$name's offset target 0.001 mV below its pair's sigma is refused" -body {
        set target [expr {[worst_offset $result $pair] - 0.001}]
        join [refused [dict replace $choices ${pair}_offset_target_mv $target] $figures]
    } -match glob -result "$name pair offset sigma * is above $name's offset target of *"

    test ${pair}_offset_inside "$name's offset target 0.001 mV above it passes" -body {
        refused [dict replace $choices ${pair}_offset_target_mv [expr {[worst_offset $result $pair] + 0.001}]] $figures
    } -result {}
}

test floor_past {a count floor one above N(-40 C) is refused} -body {
    set floor [expr {min([dict get $result tt m40 count], [dict get $result fast m40 count]) + 1}]
    join [refused [dict replace $choices count_floor $floor] $figures]
} -match glob -result {N(-40 C) of * is below the count floor of *}

test floor_inside {a count floor at N(-40 C) passes} -body {
    refused [dict replace $choices count_floor [expr {min([dict get $result tt m40 count], [dict get $result fast m40 count])}]] $figures
} -result {}

test ceiling_past {a count ceiling one below N(90 C) is refused} -body {
    set ceiling [expr {max([dict get $result tt 90 count], [dict get $result fast 90 count]) - 1}]
    join [refused [dict replace $choices count_ceiling $ceiling] $figures]
} -match glob -result {N(90 C) of * is above the count ceiling of *}

test ceiling_inside {a count ceiling at N(90 C) passes} -body {
    refused [dict replace $choices count_ceiling [expr {max([dict get $result tt 90 count], [dict get $result fast 90 count])}]] $figures
} -result {}

test ratio_high {a CTAT to PTAT ratio of 1.3 leaves too few counts at -40 C} -body {
    join [refused [dict replace $choices ctat_ratio_target 1.3] $figures]
} -match glob -result {N(-40 C) of * at the typical corner is below the count floor of 32 of 512 cycles*}

test ratio_low {a CTAT to PTAT ratio of 0.6 counts too high at 90 C} -body {
    join [refused [dict replace $choices ctat_ratio_target 0.6] $figures]
} -match glob -result {*N(90 C) of * at the typical corner is above the count ceiling of 480 of 512 cycles*}

# amplifiers
test amplifier_units {the default choices give bias diode, tail and sink units and second-stage fingers of today's netlists} -body {
    list [size::bias_units $choices a1] [size::stage_fingers $choices a1] [size::bias_units $choices a2] [size::stage_fingers $choices a2]
} -result {{1 2 2} 4 {2 1 4} 8}

test amplifier_units_derived {the derivation writes the same counts} -body {
    set counts {}
    foreach key {a1_bias_units a1_tail_units a1_sink_units a1_stage_fingers a2_bias_units a2_tail_units a2_sink_units a2_stage_fingers} {
        lappend counts [dict get $result $key]
    }
    set counts
} -result {1 2 2 4 2 1 4 8}

test sink_bias_no_segment {a sink bias resistor of no segments is refused} -body {
    size::check_choices [dict replace $choices sink_bias_ctat_segments 0]
} -returnCodes error -result {size: choice sink_bias_ctat_segments is 0, the sink bias resistor needs a segment}

test nulling_no_segment {a nulling resistor of no segments is refused} -body {
    size::check_choices [dict replace $choices nulling_segments 0]
} -returnCodes error -result {size: choice nulling_segments is 0, the nulling resistor needs a segment}

test nulling_one_segment {one nulling segment is a resistor} -body {
    size::check_choices [dict replace $choices nulling_segments 1]
} -result {}

test sink_bias_one_segment {one segment is a resistor} -body {
    size::check_choices [dict replace $choices sink_bias_ptat_segments 1]
} -result {}

test tail_not_whole {a tail of 0.3 times the bias is not a whole number of units and is refused} -body {
    size::derive [dict replace $choices a2_tail 0.3] $figures
} -returnCodes error -result {size: A2's tail of 0.3 times the bias is not a whole number of 2/16 units against a bias diode of 1 to 4 units}

test stage_not_whole {a second stage that needs half a load finger is refused} -body {
    size::stage_fingers [dict replace $choices a2_stage 1.125] a2
} -returnCodes error -result {size: A2's second stage of 1.125 times the bias against 0.25 on one side of the pair needs 4.5 load fingers, not a whole number}

test amplifier_budget_past {a bias that puts A1 at 2.01 uA at the fast corner and 90 C is refused} -body {
    set fraction [expr {2.01 / ([dict get $fast iptat] * (1 + [dict get $choices a1_tail] + [dict get $choices a1_stage]))}]
    join [refused [dict replace $choices bias_fraction $fraction] $figures]
} -result {A1 supply current 2.01 uA at the fast corner and 90 C is above the amplifier budget of 2 uA (bias 0.402, tail 0.804 and second stage 0.804 uA)}

test amplifier_budget_inside {a bias that puts A1 at 1.99 uA there passes} -body {
    set fraction [expr {1.99 / ([dict get $fast iptat] * (1 + [dict get $choices a1_tail] + [dict get $choices a1_stage]))}]
    refused [dict replace $choices bias_fraction $fraction] $figures
} -result {}

# 1.5 x 7 uS x 5.4 pF / 12 uS = 4.725 pF; 1.5 s^2 + 0.16 s = 4725 fF gives s = 56.07 um
test miller_hand {the Miller rule and the cap side at one point against the hand figures} -body {
    set cmim [size::cmim]
    list [format %.3f [dict get $cmim area]] [format %.3f [dict get $cmim edge]] \
        [format %.4f [size::miller 1.5 7.0 12.0 5.4]] [size::cmim_side $cmim 4.725] \
        [format %.5f [size::cmim_pf $cmim 57]] [format %.5f [size::cmim_pf $cmim 56]]
} -result {1.500 0.040 4.7250 57 4.88262 4.71296}

test amplifier_offset {A1's offset adds the load's mismatch, referred to the input, to the pair's: the amp bench gave 0.444 mV at tt and 27 C} -body {
    set pair [dict get $typical a1_offset]
    set load [dict get $typical a1_load_offset]
    set total [dict get $typical a1_amplifier_offset]
    list [expr {abs($total - hypot($pair, $load)) < 1e-9}] [expr {$load < $pair}] [expr {$total > 0.36 && $total < 0.54}]
} -result {1 1 1}

test miller_default {A1 needs the 58 um side at the default choices and A2 takes it too} -body {
    list [dict get $result a1_miller_side] [expr {[dict get $result a2_miller_side] < 58}] [dict get $result miller_side]
} -result {58 1 58}

test nulling_far {a nulling rule that lands more than 10 % from 37 segments writes its own figure} -body {
    set derived [size::derive [dict replace $choices nulling_factor 1.0] $figures]
    set segments [dict get $derived nulling_segments]
    list [expr {$segments == round([dict get $derived nulling_need])}] [expr {abs($segments - 37) > 3.7}]
} -result {1 1}

# The need is 37.2 segments. A choice is kept within 10 % of itself: 42 is
# 4.8 off (11.4 %) and 33 is 4.2 off (12.7 %), both replaced; 41 (9.3 %) and
# 34 (9.4 %) are kept.
test nulling_tolerance {segment choices just past 10 % on either side are replaced, ones just within are kept} -body {
    set need [dict get $result nulling_need]
    set kept {}
    foreach segments {42 41 33 34} {
        lappend kept [dict get [size::derive [dict replace $choices nulling_segments $segments] $figures] nulling_segments]
    }
    list [format %.1f $need] {*}$kept
} -result {37.2 37 41 37 34}

# the nulling need at one point: 1.4 / 11.929 uS is 117.4 kohm, or 37.2
# segments of 3.15 kohm with their contacts
test nulling_hand {the nulling need against the hand figure from gm6 and the segment's resistance} -body {
    set gm6 [dict get $result tt 27 a1_gm6]
    set segment [dict get $result tt 27 segment_ohm]
    set hand [expr {1.4 / ($gm6 * 1e-6) / $segment}]
    list [expr {abs([dict get $result a1_nulling_need] - $hand) < 1e-6}] [expr {$segment > 3120 && $segment < 3200}] [format %.1f $hand]
} -result {1 1 37.2}

# deck results
set geometry [size::geometry $choices]

test missing_result {a deck that stops before its last temperature fails and names the deck} -body {
    size::run [file join $scratch missing] [dict create rppd_tt [dict create kind rppd \
        deck [file join $root tests cases size_missing.sp] setup [size::setup $geometry tt rppd]]]
} -returnCodes error -result {size: tests/cases/size_missing.sp: no line for rppd_90c_ohm, temp_90c}

test garbled_result {a deck with a cut value fails and names the deck} -body {
    size::run [file join $scratch garbled] [dict create rppd_tt [dict create kind rppd \
        deck [file join $root tests cases size_garbled.sp] setup [size::setup $geometry tt rppd]]]
} -returnCodes error -result {size: tests/cases/size_garbled.sp: garbled value '31.5e' for rppd_27c_ohm}

test wrong_temperature {a run that stayed at 27 C where -40 C was asked fails} -body {
    size::parse sizing/rppd.sp "rppd_m40c_ohm = 3153\ntemp_m40c = 27\nrppd_27c_ohm = 3153\ntemp_27c = 27\nrppd_90c_ohm = 3186\ntemp_90c = 90\n" [size::expected rppd]
} -returnCodes error -result {size: sizing/rppd.sp: ran at 27.0 C where -40 C was asked}

test stray_figure {a figure the deck should not print fails} -body {
    size::parse sizing/rppd.sp "rppd_m40c_ohm = 3128\nrppd_m40c_kohm = 3.128\n" [size::expected rppd]
} -returnCodes error -result {size: sizing/rppd.sp: unexpected figure 'rppd_m40c_kohm'}

test other_geometry {figures characterised at another length are not used} -body {
    size::derive [dict replace $choices sink_l 32] $figures
} -returnCodes error -result {size: the figures were characterised at sink_l 64, the choices ask for 32}

# the command and its output
set output [file join $scratch monitor_1u.tcl]

test command {the command writes the configuration and exits with 0} -body {
    set status [catch {exec [info nameofexecutable] [file join $root sizing size.tcl] monitor_1u $output 2>@1} text]
    list $status [file exists $output] [lindex [split [string trim $text] \n] end]
} -result [list 0 1 "wrote $output"]

test first_line {the configuration says it is generated and by which command} -body {
    set channel [open $output]
    set first [gets $channel]
    close $channel
    set first
} -result "# generated by tclsh sizing/size.tcl monitor_1u $output from sizing/monitor_1u.choices.tcl; change the choices and rerun"

test loads {the configuration loads with source and holds the derived sizes} -body {
    set loader [interp create]
    $loader eval [list source $output]
    set written [$loader eval {set monitor_1u}]
    interp delete $loader
    list [dict get $written rptat_segments] [dict get $written rctat_segments] \
        [dict get $written source_w] [dict get $written sink_w] [dict get $written iptat_ua]
} -result [list $rptat_segments $rctat_segments $source_w $sink_w [format %.4g [dict get $typical iptat]]]

test cell_keys {the configuration has every key that cells.tcl reads and every key of the committed one} -body {
    set loader [interp create]
    $loader eval [list source $output]
    set written [$loader eval {set monitor_1u}]
    $loader eval [list source [file join $root blocks tsfe monitor_1u.tcl]]
    set committed [$loader eval {set monitor_1u}]
    interp delete $loader
    set channel [open [file join $root blocks tsfe cells.tcl]]
    set text [read $channel]
    close $channel
    set local {}
    foreach {match name} [regexp -all -inline {\mset\s+(\w+)} $text] {
        lappend local $name
    }
    foreach {match name} [regexp -all -inline {\}\s+(\w+)\]\}} $text] {
        lappend local $name
    }
    foreach {match names} [regexp -all -inline {(?:foreach|dict for)\s+\{?([\w ]+)\}?\s} $text] {
        lappend local {*}$names
    }
    # the whole configuration goes to the amplifiers' layout, whose keys
    # amps.tcl reads (amps_derived)
    lappend local env monitor_1u
    set missing {}
    foreach {match name} [regexp -all -inline {\$(\w+)} $text] {
        if {$name ni $local && ![dict exists $written $name]} {
            lappend missing $name
        }
    }
    foreach name [dict keys $committed] {
        if {![dict exists $written $name]} {
            lappend missing $name
        }
    }
    lsort -unique $missing
} -result {}

proc relative {path} {
    global root
    string range $path [string length $root/] end
}

proc netlist_lines {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lsearch -all -inline -not -glob $lines {\* generated by *}
}

proc amps_match {monitor folder} {
    global root
    if {[catch {exec [info nameofexecutable] [file join $root blocks tsfe amps.tcl] $monitor $folder 2>@1} text]} {
        return [lindex [split $text \n] 0]
    }
    set same {}
    foreach amplifier {a1 a2} {
        lappend same [expr {[netlist_lines [file join $folder ${amplifier}amp.spice]] eq [netlist_lines [file join $root blocks tsfe ${amplifier}amp.spice]]}]
    }
    return $same
}

test amps_committed {amps.tcl on the committed monitor_1u writes the committed netlists} -body {
    amps_match [file join $root blocks tsfe monitor_1u.tcl] [file join $scratch amps_committed]
} -result {1 1}

test amps_derived {amps.tcl on the configuration derived from the default choices writes the committed netlists} -body {
    amps_match $output [file join $scratch amps_derived]
} -result {1 1}

test amps_first_line {each netlist says it is generated and by which command} -body {
    set channel [open [file join $scratch amps_derived a1amp.spice]]
    set first [gets $channel]
    close $channel
    set first
} -result "* generated by tclsh blocks/tsfe/amps.tcl $output [file join $scratch amps_derived] from [relative $output]; rerun it after sizing/size.tcl"

test amps_missing_key {a monitor file without a2_stage_fingers fails and writes nothing} -body {
    set loader [interp create]
    $loader eval [list source $output]
    set sizes [$loader eval {set monitor_1u}]
    interp delete $loader
    file mkdir [file join $scratch missing_key]
    set monitor [file join $scratch missing_key monitor_1u.tcl]
    write_file $monitor "set monitor_1u {\n[dict remove $sizes a2_stage_fingers]\n}\n"
    set folder [file join $scratch missing_key out]
    set status [catch {exec [info nameofexecutable] [file join $root blocks tsfe amps.tcl] $monitor $folder 2>@1} text]
    list $status [lindex [split $text \n] 0] [file exists $folder]
} -result [list 1 "amps: [relative [file join $scratch missing_key monitor_1u.tcl]] has no a2_stage_fingers" 0]

test refused_run {a tighter supply budget and A2 target are refused and leave no configuration behind} -body {
    set tight [file join $scratch tight.tcl]
    set tight_choices [file join $scratch tight.choices.tcl]
    write_file $tight_choices [list set choices [dict replace $choices supply_budget_ua 21 a2_offset_target_mv 0.9]]\n
    lassign [size::make monitor_1u $tight_choices [file join $scratch tight] $tight test] table messages
    list [file exists $tight] [llength $messages] [lindex $messages 0] [string match "*above A2's offset target of 0.9 mV" [lindex $messages 1]]
} -match glob -result {0 2 {supply current * at the fast corner and 90 C is above the supply budget of 21 uA*} 1}

cleanupTests
