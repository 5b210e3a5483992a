package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder amp_layout]
foreach file {options place netlist mirror} {
    source [file join $root lismat $file.tcl]
}
source [file join $root blocks tsfe amp_layout.tcl]
source [file join $root blocks tsfe monitor_1u.tcl]
set sizes $monitor_1u

# total width per drain net and the lengths, from a netlist that a
# primitive wrote; dummies, whose nets are all one, are left out
proc drawn_widths {cell} {
    set path [file join $::root build gds $cell.spice]
    if {![file readable $path]} {
        error "$path is missing; run make cells first"
    }
    set widths {}
    set lengths {}
    foreach line [spice_lines $path] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ \S+ w=([0-9.]+)u l=([0-9.]+)u} $line -> drain gate source width length]} {
            continue
        }
        if {$drain eq $gate && $gate eq $source} {
            continue
        }
        dict set widths $drain [expr {[dict exists $widths $drain] ? [dict get $widths $drain] + $width : $width}]
        dict set lengths $length 1
    }
    list $widths [dict keys $lengths]
}

proc netlist_lines {amplifier pattern} {
    set path [file join $::root blocks tsfe ${amplifier}amp.spice]
    lmap line [spice_lines $path] {
        if {![regexp $pattern $line]} {
            continue
        }
        set line
    }
}

foreach amplifier {a1 a2} {
    set load_w [dict get $sizes ${amplifier}_load_w]
    set load_l [dict get $sizes ${amplifier}_load_l]
    set unit_w [dict get $sizes bias_unit_w]
    set unit_l [dict get $sizes ${amplifier}_bias_unit_l]

    test ${amplifier}_load_drawn "${amplifier}_load holds [dict get $sizes ${amplifier}_load_fingers] units of $load_w/$load_l a side" -body {
        lassign [drawn_widths ${amplifier}_load] widths lengths
        set side [expr {[dict get $sizes ${amplifier}_load_fingers] * $load_w}]
        list [expr {abs([dict get $widths DA] - $side) < 1e-6}] [expr {abs([dict get $widths DB] - $side) < 1e-6}] $lengths
    } -result [list 1 1 [format %g $load_l]]

    test ${amplifier}_stage_drawn "${amplifier}_stage holds [dict get $sizes ${amplifier}_stage_fingers] units of $load_w/$load_l over both halves" -body {
        lassign [drawn_widths ${amplifier}_stage] widths lengths
        set total [expr {[dict get $sizes ${amplifier}_stage_fingers] * $load_w}]
        list [expr {abs([dict get $widths DA] + [dict get $widths DB] - $total) < 1e-6}] $lengths
    } -result [list 1 [format %g $load_l]]

    test ${amplifier}_bias_drawn "${amplifier}_bias holds the bias, tail and sink units of $unit_w/$unit_l" -body {
        lassign [drawn_widths ${amplifier}_bias] widths lengths
        set result {}
        foreach drain {DA DB DC} key {bias_units tail_units sink_units} {
            lappend result [expr {round([dict get $widths $drain] / $unit_w) == [dict get $sizes ${amplifier}_$key]}]
        }
        lappend result $lengths
    } -result [list 1 1 1 [format %g $unit_l]]

    test ${amplifier}_nulling_drawn "${amplifier}_rz is [dict get $sizes nulling_segments] segments in series, and the netlist names as many" -body {
        set path [file join $root build gds ${amplifier}_rz.spice]
        set drawn 0
        foreach line [spice_lines $path] {
            if {[regexp {^XRA\d+ \S+ \S+ VSS rppd w=1u l=([0-9.]+)u} $line -> length] && $length == [dict get $sizes rppd_l]} {
                incr drawn
            }
        }
        set named [llength [netlist_lines $amplifier {^xrz\d+ }]]
        list [expr {$drawn == [dict get $sizes nulling_segments]}] [expr {$named == [dict get $sizes nulling_segments]}]
    } -result {1 1}

    test ${amplifier}_nulling_chain "the netlist's segments run from db to zero in one chain" -body {
        set nodes {}
        foreach line [netlist_lines $amplifier {^xrz\d+ }] {
            lassign $line name from to
            lappend nodes $from $to
        }
        set ends {}
        foreach node [lsort -unique $nodes] {
            if {[llength [lsearch -all -exact $nodes $node]] == 1} {
                lappend ends $node
            }
        }
        lsort $ends
    } -result {db zero}

    test ${amplifier}_netlist_devices "the netlist's load, stage, bias, tail and sink counts and sizes follow monitor_1u" -body {
        set pmos [format "w=%gu l=%gu" $load_w $load_l]
        set nmos [format "w=%gu l=%gu" $unit_w $unit_l]
        set result {}
        foreach {prefix key size} [list xmla ${amplifier}_load_fingers $pmos xmlb ${amplifier}_load_fingers $pmos \
                xmo ${amplifier}_stage_fingers $pmos xmb ${amplifier}_bias_units $nmos \
                xmt ${amplifier}_tail_units $nmos xms ${amplifier}_sink_units $nmos] {
            set lines [netlist_lines $amplifier "^$prefix\\d* "]
            set sized [llength [lsearch -all $lines "* $size ng=1"]]
            lappend result [expr {[llength $lines] == [dict get $sizes $key] && $sized == [llength $lines]}]
        }
        set result
    } -result {1 1 1 1 1 1}

    test ${amplifier}_miller_units "the Miller capacitor's units add up to [dict get $sizes miller_side] um a side" -body {
        set area 0
        set lines [netlist_lines $amplifier {^xcc\d+ }]
        foreach line $lines {
            regexp {w=([0-9.]+)u l=([0-9.]+)u} $line -> width length
            set area [expr {$area + $width * $length}]
        }
        list [expr {abs($area - [dict get $sizes miller_side] ** 2) < 1e-6}] [llength [lsearch -all -inline $lines {xcc* zero OUT cap_cmim *}]] [llength $lines]
    } -result {1 4 4}
}

# parts and their refusals
test parts_default {A1's parts at the committed sizes} -body {
    set parts [amps::parts a1 $sizes]
    list [dict get $parts load ratio] [dict get $parts stage ratio] [dict get $parts bias ratio] \
        [dict get $parts nulling segments] [dict get $parts miller pieces] [dict get $parts miller unit]
} -result [list {2 2} {2 2} {1 2 2} [dict get $sizes nulling_segments] 2 29]

test stage_two_fingers {a second stage of two fingers is drawn as two halves of one} -body {
    dict get [amps::parts a1 [dict replace $sizes a1_stage_fingers 2]] stage ratio
} -result {1 1}

test stage_one_finger {a second stage of one finger is refused} -body {
    amps::parts a1 [dict replace $sizes a1_stage_fingers 1]
} -returnCodes error -result "amps: a1_stage_fingers is 1; A1's second stage is drawn as two halves and needs at least 2 fingers"

test stage_odd {an odd second stage splits into unequal halves} -body {
    dict get [amps::parts a2 [dict replace $sizes a2_stage_fingers 7]] stage ratio
} -result {3 4}

test miller_at_limit {a 30 um capacitor is one generator unit} -body {
    set miller [dict get [amps::parts a1 [dict replace $sizes miller_side 30]] miller]
    list [dict get $miller pieces] [dict get $miller unit]
} -result {1 30}

test miller_past_limit {a 31 um capacitor is 2 x 2 units of 15.5 um} -body {
    set miller [dict get [amps::parts a1 [dict replace $sizes miller_side 31]] miller]
    list [dict get $miller pieces] [dict get $miller unit]
} -result {2 15.5}

test miller_off_grid {a side that splits off the grid is refused} -body {
    amps::parts a1 [dict replace $sizes miller_side 61]
} -returnCodes error -result "amps: miller_side 61 splits into 3 x 3 capacitors of 20.3333 um, off the 0.005 um grid"

test miller_too_small {a side below the generator's 2 um is refused} -body {
    amps::parts a1 [dict replace $sizes miller_side 1]
} -returnCodes error -result "amps: miller_side 1 is below the 2.0 um that the kit's cap_cmim generator draws"

test bias_off_grid {a bias unit off the grid is refused} -body {
    amps::parts a1 [dict replace $sizes a1_bias_unit_l 32.002]
} -returnCodes error -result "amps: a1_bias_unit_l 32.002 is off the 0.005 um grid"

# bias rows: 12 columns of 0.72 + l + 0.5 um against 160 um
test bias_rows_within {A1's bank at l = 12.1 um is 159.84 um long in one row} -body {
    amp_layout::bias_rows {w 2 l 12.1 ratio {1 2 2}} 1
} -result 1

test bias_rows_past {at l = 12.2 um one row is 161.04 um long, so it folds in two} -body {
    amp_layout::bias_rows {w 2 l 12.2 ratio {1 2 2}} 1
} -result 2

test bias_rows_default {A1's bank at 2/32 folds in five rows of 132.88 um, A2's at 2/16 in two of 154.98 um} -body {
    list [amp_layout::bias_rows [dict get [amps::parts a1 $sizes] bias] 1] [amp_layout::bias_rows [dict get [amps::parts a2 $sizes] bias] 1]
} -result {5 2}

# 14 fingers of 2/32: seven rows would be 132.88 um long but put the middle
# row 23 um from the ring (LU.b), so the shortest accepted fold is two rows
test bias_rows_refused_fold {a fold that the mirror refuses for its tie reach is passed over} -body {
    amp_layout::bias_rows {w 2 l 32 ratio {2 1 4}} 1
} -result 2

# refusals in magic, before any file is written
test refused_stage {magic refuses a one-finger stage and writes nothing} -body {
    run_call refused_stage [string map [list @ROOT@ $root] {
        source @ROOT@/blocks/tsfe/amp_layout.tcl
        source @ROOT@/blocks/tsfe/monitor_1u.tcl
        amp_layout::draw a1 [dict replace $monitor_1u a1_stage_fingers 1]
    }]
} -result [list 1 "error amps: a1_stage_fingers is 1; A1's second stage is drawn as two halves and needs at least 2 fingers" {}]

test refused_ring {magic refuses an amplifier whose pair ring is not drawn and writes nothing} -body {
    run_call refused_ring [string map [list @ROOT@ $root] {
        source @ROOT@/blocks/tsfe/amp_layout.tcl
        source @ROOT@/blocks/tsfe/monitor_1u.tcl
        amp_layout::draw a2 $monitor_1u
    }]
} -result [list 1 "error amp_layout: a2_pair_ring is not drawn in this session; draw a2_pair and its ring first" {}]

test missing_monitor_key {a monitor without nulling_segments is refused by name} -body {
    set path [makeFile "set monitor_1u {[dict remove $sizes nulling_segments]}" monitor_1u.tcl]
    set status [catch {amps::read_sizes $path} message]
    removeFile monitor_1u.tcl
    list $status [string match "amps: * has no nulling_segments" $message]
} -result {1 1}

cleanupTests
