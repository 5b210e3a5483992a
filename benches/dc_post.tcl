# tclsh benches/dc_post.tcl [run.log]
# Figures of the dc bench from the values that benches/dc.sp prints.
# benches/dc.tcl calls it on the log of the sweep that reached its end; on
# its own it reads run.log in SIGNOFF_DIR. It prints "name = value" lines
# and exits 1 when an input is missing, garbled or short.
#
# | figure             | meaning                                                  |
# |--------------------|----------------------------------------------------------|
# | idd_ua             | supply current at {vdd}                                  |
# | line_pct           | largest change of any output from its 1.2 V value, %     |
# | mirror_err_pct     | larger of PTAT and CTAT of abs(100 sunk / sourced - 100) |
# | ptat_ratio_pct     | 100 sunk / sourced, PTAT; ctat_ratio_pct likewise        |
# | ptat_vos_mv        | V(ptat_b) - V(ptat_a); ctat_vos_mv: V(ctat_b) - V(ptat_a)|
# | iptat_ua           | sourced PTAT output                                      |
# | iptat_err_pct      | iptat_ua against the sizing script's hand figure, %      |
# | su_gate_margin_mv  | su_limit_mv less the injectors' VDD - V(su_gate)         |
# | su_leak_pct        | the injectors' current against the sourced PTAT output, %|
# | vbe_v, ictat_ua    | V(ptat_a) and the sourced CTAT output, for hand checks   |

namespace eval dcpost {
    # The three injectors (two 0.15/1.5 and one 0.15/4 lv PMOS) draw 0.05 %
    # of I_PTAT together (1.46 nA of 2.93 uA) at the fast corner, 90 C and
    # 1.32 V with a source-gate voltage of 104 mV; the same voltage draws
    # less at every other corner and temperature.
    variable su_limit_mv 104.0
    variable outputs {iptat_src_ua ictat_src_ua iptat_snk_ua ictat_snk_ua}
    variable sweep_names {vdd iptat_src_ua ictat_src_ua iptat_snk_ua ictat_snk_ua idd_ua
        ptat_ratio_pct ctat_ratio_pct ptat_vos_mv ctat_vos_mv su_vsg_mv su_leak_na vbe_v}
}

# dict of name -> list of values, for at_vdd and the sweep_ names
proc dcpost::parse {text} {
    variable sweep_names
    set data [dict create]
    set known [concat at_vdd [lmap name $sweep_names {string cat sweep_ $name}]]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $known} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "dc: '$name' has no number: '$value'"
        }
        dict lappend data $name $value
    }
    return $data
}

proc dcpost::hand_iptat {config} {
    if {![file readable $config]} {
        error "dc: no hand figure: $config is missing"
    }
    set monitor_1u {}
    source $config
    if {![dict exists $monitor_1u iptat_ua]} {
        error "dc: no hand figure: $config has no iptat_ua"
    }
    set hand [dict get $monitor_1u iptat_ua]
    if {![string is double -strict $hand] || $hand <= 0} {
        error "dc: hand figure iptat_ua '$hand' is not a positive number"
    }
    return $hand
}

# index of the sweep point at the supply voltage v, or an error
proc dcpost::point {vdds v} {
    set index 0
    foreach x $vdds {
        if {abs($x - $v) < 1e-6} { return $index }
        incr index
    }
    error "dc: the sweep has no point at $v V"
}

# figures from parsed data and the hand figure of I_PTAT
proc dcpost::figures {data hand} {
    variable su_limit_mv
    variable outputs
    variable sweep_names
    if {![dict exists $data at_vdd] || [llength [dict get $data at_vdd]] != 1} {
        error "dc: at_vdd must be printed once"
    }
    set count -1
    foreach name $sweep_names {
        if {![dict exists $data sweep_$name]} {
            error "dc: sweep_$name is missing"
        }
        set values [dict get $data sweep_$name]
        if {$count < 0} {
            set count [llength $values]
        } elseif {[llength $values] != $count} {
            error "dc: sweep_$name has [llength $values] values, sweep_vdd $count"
        }
        set $name $values
    }
    foreach end {1.14 1.32} {
        point $vdd $end
    }
    set nominal [point $vdd 1.2]
    set k [point $vdd [dict get $data at_vdd]]

    foreach name $outputs {
        set reference [lindex [set $name] $nominal]
        if {$reference <= 0} {
            error "dc: $name is [format %g $reference] uA at 1.2 V"
        }
    }
    set line 0.0
    foreach name $outputs {
        set reference [lindex [set $name] $nominal]
        foreach value [set $name] {
            set change [expr {abs(100.0 * ($value / $reference - 1.0))}]
            if {$change > $line} { set line $change }
        }
    }
    set pratio [lindex $ptat_ratio_pct $k]
    set cratio [lindex $ctat_ratio_pct $k]
    set iptat [lindex $iptat_src_ua $k]
    if {$iptat <= 0} {
        error "dc: the sourced PTAT output is [format %g $iptat] uA"
    }
    return [dict create \
        idd_ua [lindex $idd_ua $k] \
        line_pct $line \
        mirror_err_pct [expr {max(abs($pratio - 100.0), abs($cratio - 100.0))}] \
        ptat_ratio_pct $pratio \
        ctat_ratio_pct $cratio \
        ptat_vos_mv [lindex $ptat_vos_mv $k] \
        ctat_vos_mv [lindex $ctat_vos_mv $k] \
        iptat_ua $iptat \
        iptat_err_pct [expr {100.0 * ($iptat / $hand - 1.0)}] \
        su_gate_margin_mv [expr {$su_limit_mv - [lindex $su_vsg_mv $k]}] \
        su_leak_pct [expr {100.0 * [lindex $su_leak_na $k] * 1e-3 / $iptat}] \
        vbe_v [lindex $vbe_v $k] \
        ictat_ua [lindex $ictat_src_ua $k]]
}

proc dcpost::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $argv] > 0} {
        set log [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set log [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "dc: no run.log given and SIGNOFF_DIR is not set"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set hand [hand_iptat [file join $root blocks tsfe monitor_1u.tcl]]
    dict for {name value} [figures [parse $text] $hand] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "dc_post.tcl"} {
    if {[catch {dcpost::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
