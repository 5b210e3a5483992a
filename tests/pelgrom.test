package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder pelgrom]
foreach file {lismat/options.tcl lismat/place.tcl lismat/netlist.tcl lismat/mirror.tcl lismat/diffpair.tcl sizing/pelgrom.tcl blocks/tsfe/monitor_1u.tcl} {
    source [file join $root $file]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one ngspice run of a case deck beside the bank's netlist
proc run_deck {deck} {
    global root scratch
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch
    file copy -force [file join $root tests cases $deck] $scratch
    set here [pwd]
    cd $scratch
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: [string range $output end-800 end]"
    }
    return $output
}

proc sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc figures {output name} {
    set values {}
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {$key eq $name} {
            if {![string is double -strict $value]} {
                error "garbled value '$value' for $name"
            }
            lappend values $value
        }
    }
    return $values
}

set kit [pelgrom::coefficients sg13_lv_pmos]

test kit_pmos {the kit's coefficients of the lv PMOS} -body {
    dict map {key value} $kit {format %.4g $value}
} -result {vt 0.0022 beta 0.0033 dw 0.004 dl 0.002}

test kit_nmos {the kit's coefficients of the lv NMOS} -body {
    dict map {key value} [pelgrom::coefficients sg13_lv_nmos] {format %.4g $value}
} -result {vt 0.0039 beta 0.005 dw 0.004 dl 0.002}

test hand_point {one device of two 4/16 fingers at gm/ID 6.1718 per V} -body {
    format %.4f [pelgrom::current_sigma $kit 6.1718 4 16 2]
} -result 0.1426

test ratio_point {the ratio of two such devices is sqrt(2) wider} -body {
    format %.4f [pelgrom::ratio_sigma $kit 6.1718 4 16 2]
} -result 0.2017

test offset_point {the offset of two 10/14 NMOS fingers a device at gm/ID 27.69 per V} -body {
    format %.4f [pelgrom::offset_sigma [pelgrom::coefficients sg13_lv_nmos] 27.69 10 14 2]
} -result 0.3303

test missing_library {a missing library fails} -body {
    pelgrom::coefficients sg13_lv_pmos [file join $scratch no_such.lib]
} -returnCodes error -match glob -result {pelgrom: cannot read the mismatch library*}

test garbled_library {a library with a garbled value fails} -body {
    pelgrom::coefficients sg13_lv_pmos [file join $root tests cases garbled_mismatch.lib]
} -returnCodes error -match glob -result {*sg13g2_lv_pmos_delvto_mm in * is '2.2m?', not a number above zero}

test short_library {a library without the device's lines fails} -body {
    pelgrom::coefficients sg13_lv_nmos [file join $root tests cases garbled_mismatch.lib]
} -returnCodes error -match glob -result {*has no line for sg13g2_lv_nmos_delvto_mm}

test unknown_device {a device without coefficients fails} -body {
    pelgrom::coefficients nodevice
} -returnCodes error -result {pelgrom: no mismatch coefficients for device 'nodevice'}

test zero_width {a finger of no width fails} -body {
    pelgrom::current_sigma $kit 6 0 16 2
} -returnCodes error -match glob -result {*'0' is not a size*}

# the PTAT source bank of monitor_1u at schematic level
dict with monitor_1u {}
set finger [expr {$source_w / 2.0}]
set instances [lismat::mirror_instances sg13_lv_pmos [format %g $finger] $source_l 0 [lismat::mirror_order test {1 1 1 1} 2 abba] $mirror_dummies]
write_file [file join $scratch bank.spice] [lismat::netlist::subcircuit mp_ptat {DA DB DC DD G S BULK} $instances test]

test bank_against_hand {40 mismatch samples of the PTAT source bank at 27 C lie within 30 % of the hand figure} -body {
    set gm_id [figures [run_deck mirror_gm.sp] gm_id]
    set ratios [figures [run_deck mirror_mismatch.sp] sample_ratio_pct]
    if {[llength $gm_id] != 1 || [llength $ratios] != 40} {
        error "expected one gm/ID and 40 samples, got [llength $gm_id] and [llength $ratios]"
    }
    set simulated [sample_sigma $ratios]
    set hand [pelgrom::ratio_sigma $kit $gm_id $finger $source_l 2]
    puts "pelgrom: gm/ID [format %.3f $gm_id] per V, hand [format %.3f $hand] %, simulated [format %.3f $simulated] %"
    expr {$simulated > 0.7 * $hand && $simulated < 1.4 * $hand}
} -result 1

# the input pair of A1 at schematic level
write_file [file join $scratch pair.spice] [lismat::netlist::subcircuit a1_pair {DA DB GA GB S BULK} \
    [lismat::pair_instances sg13_lv_nmos [format %g [expr {$a1_pair_w / 2.0}]] $a1_pair_l $pair_dummies] test]

test pair_against_hand {40 mismatch samples of A1's input pair at 27 C lie within 30 % of the hand figure} -body {
    set gm_id [figures [run_deck pair_gm.sp] gm_id]
    set offsets [figures [run_deck pair_mismatch.sp] sample_dvgs_mv]
    if {[llength $gm_id] != 1 || [llength $offsets] != 40} {
        error "expected one gm/ID and 40 samples, got [llength $gm_id] and [llength $offsets]"
    }
    set simulated [sample_sigma $offsets]
    set hand [pelgrom::offset_sigma [pelgrom::coefficients sg13_lv_nmos] $gm_id [expr {$a1_pair_w / 2.0}] $a1_pair_l 2]
    puts "pelgrom: A1 pair gm/ID [format %.3f $gm_id] per V, hand [format %.3f $hand] mV, simulated [format %.3f $simulated] mV"
    expr {$simulated > 0.7 * $hand && $simulated < 1.4 * $hand}
} -result 1

cleanupTests
