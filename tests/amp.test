package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests amp]
file delete -force $scratch
file mkdir $scratch

# The common-mode gain lines of benches/amp.sp run on stand-in amplifiers of
# known gain (tests/cases/amp_*.sp) and on the kit's models against a second
# method.
proc block {text} {
    if {![regexp {\* cm gain begin\n(.*?)\* cm gain end} $text -> lines]} {
        error "amp: no cm gain block"
    }
    return $lines
}

proc bench_block {} {
    set channel [open [file join $::root benches amp.sp]]
    set text [read $channel]
    close $channel
    return [block $text]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one ngspice run of a case deck with the bench's block in place of BLOCK
proc run_deck {deck {map {}} {files {}}} {
    global root scratch
    set folder [file join $scratch [file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        file copy $file $folder
    }
    # the kit's .spiceinit leaves ngspice at two threads
    if {[file exists [file join $folder .spiceinit]]} {
        set channel [open [file join $folder .spiceinit] a]
        puts $channel "set num_threads=1"
        close $channel
    }
    set channel [open [file join $root tests cases $deck]]
    set text [string map [list BLOCK [bench_block] {*}$map] [read $channel]]
    close $channel
    write_file [file join $folder $deck] $text
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output
    cd $here
    return $output
}

proc number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![number $value]} {
        error "amp: no $name figure in the ngspice output"
    }
    return $value
}

proc figure_lines {output name} {
    regexp -all -line "^$name = " $output
}

# gains at 0.55 to 0.80 V, with a gain of 10 just outside each end
proc table {gains} {
    set rows {0.54 10}
    foreach cm {0.55 0.60 0.65 0.70 0.75 0.80} gain $gains {
        lappend rows $cm $gain
    }
    lappend rows 0.81 10
    join $rows ", "
}

proc least_db {gains} {
    expr {20 * log10([tcl::mathfunc::min {*}$gains])}
}

proc known {a1 a2} {
    set output [run_deck amp_known.sp [list GAINS_A1 [table $a1] GAINS_A2 [table $a2]]]
    set checks {}
    foreach name {a1 a2} gains [list $a1 $a2] {
        set simulated [figure $output ${name}_gain_cm_db]
        lappend checks [expr {abs($simulated - [least_db $gains]) < 0.1}]
    }
    return $checks
}

test known_least_low_end {a1's least gain at 0.55 V and a2's at 0.80 V read within 0.1 dB} -body {
    known {2000 2600 3300 4100 5000 6000} {900 750 600 480 400 350}
} -result {1 1}

test known_least_high_end {a1's least gain at 0.80 V and a2's at 0.55 V read within 0.1 dB} -body {
    known {6000 5000 4100 3300 2600 2000} {350 400 480 600 750 900}
} -result {1 1}

test known_least_inside {least gains at 0.70 V and 0.65 V, between larger ones, read within 0.1 dB} -body {
    known {3000 2200 4000 2100 5000 2500} {900 700 650 800 1200 1000}
} -result {1 1}

test hand_values {the hand figures of the known tables} -body {
    list [format %.2f [least_db {2000 2600 3300 4100 5000 6000}]] [format %.2f [least_db {900 750 600 480 400 350}]]
} -result {66.02 50.88}

test missing_output {with no a1_out or a2_out vector no gain figure is printed} -body {
    set output [run_deck amp_missing.sp]
    list [figure_lines $output a1_gain_cm_db] [figure_lines $output a2_gain_cm_db]
} -result {0 0}

test failed_op {an op that fails at one common mode leaves both figures out} -body {
    set output [run_deck amp_diverge.sp]
    list [regexp {simulation\(s\) aborted} $output] [figure_lines $output a1_gain_cm_db] [figure_lines $output a2_gain_cm_db]
} -result {1 0 0}

test nan_reading {a nan reading on a1 leaves its figure out, and a2 still reads 3000} -body {
    set output [run_deck amp_garbled.sp]
    list [figure_lines $output a1_gain_cm_db] [expr {abs([figure $output a2_gain_cm_db] - 20 * log10(3000)) < 0.1}]
} -result {0 1}

test no_block {a bench without the block markers is refused} -body {
    block "foreach cm 0.55 0.60\nend\n"
} -returnCodes error -result {amp: no cm gain block}

# second method on the kit's models at tt, 27 C and 1.2 V
test second_method {the least gain of each amplifier from the block lies within 1 dB of a DC reading with 40 mV output steps} -body {
    set files {}
    foreach name {a1 a2} {
        set pair [file join $root build gds ${name}_pair.spice]
        if {![file exists $pair]} {
            error "amp: $pair is missing; run make cells first"
        }
        lappend files $pair [file join $root blocks tsfe ${name}amp.spice]
    }
    lappend files [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set output [run_deck amp_kit.sp {} $files]
    set steps [regexp -all -inline -line {^step (\S+) (\S+) (\S+) (\S+) (\S+)$} $output]
    if {[llength $steps] != 36} {
        error "amp: [expr {[llength $steps] / 6}] of 6 DC points in the ngspice output"
    }
    set dc {a1 {} a2 {}}
    foreach {line cm a1 a2 swing1 swing2} $steps {
        foreach value [list $a1 $a2 $swing1 $swing2] {
            if {![number $value]} {
                error "amp: garbled DC point at $cm V: $a1 $a2 $swing1 $swing2"
            }
        }
        # the servo must have moved each output by the 40 mV step
        if {abs($swing1 - 40) > 0.5 || abs($swing2 - 40) > 0.5} {
            error "amp: output swings of $swing1 and $swing2 mV at $cm V, not 40 mV"
        }
        dict lappend dc a1 $a1
        dict lappend dc a2 $a2
    }
    set checks {}
    foreach name {a1 a2} {
        set ac [figure $output ${name}_gain_cm_db]
        set step [tcl::mathfunc::min {*}[dict get $dc $name]]
        puts "amp: $name least gain [format %.3f $ac] dB by ac, [format %.3f $step] dB by DC steps, difference [format %.3f [expr {$ac - $step}]] dB"
        lappend checks [expr {abs($ac - $step) < 1}]
    }
    return $checks
} -result {1 1}

# benches/amp.tcl: the figures of a run
source [file join $root benches amp.tcl]

proc amp_log {{drop {}} {set {}}} {
    set lines {}
    foreach {name value} {iptat_ua 2.18 a1_vos_mv -0.017 a1_idd_ua 1.38 a1_gain_db 75.7
            a1_out_margin_mv 249.6 a2_vos_mv -0.034 a2_idd_ua 0.996 a2_gain_db 69.2
            a2_out_margin_mv 334.5 a1_gain_cm_db 74.6 a2_gain_cm_db 67.9} {
        if {$name eq $drop} continue
        if {[dict exists $set $name]} {
            set value [dict get $set $name]
        }
        if {[string match *_gain_db $name]} {
            lappend lines [format "%-20s=  %s" $name $value]
        } else {
            lappend lines "$name = $value"
        }
    }
    return "Circuit: amp case\n[join $lines \n]\nDoing analysis at TEMP = 27.000000\n"
}

test figures_read {echo lines and the measures' spaced lines are read, in order} -body {
    set figures [amp::figures amp [amp_log]]
    list [dict keys $figures] [dict get $figures a1_gain_db] [dict get $figures a2_out_margin_mv]
} -result [list [list iptat_ua a1_vos_mv a1_idd_ua a1_gain_db a1_out_margin_mv a2_vos_mv a2_idd_ua \
    a2_gain_db a2_out_margin_mv a1_gain_cm_db a2_gain_cm_db] 75.7 334.5]

test figures_missing {a row's figure missing from the log fails} -body {
    amp::figures amp [amp_log a2_gain_cm_db]
} -returnCodes error -result {amp: a2_gain_cm_db is missing}

test figures_nan {a row's figure of nan fails} -body {
    amp::figures amp [amp_log {} {a1_out_margin_mv nan}]
} -returnCodes error -result {amp: a1_out_margin_mv is 'nan', not a number}

test figures_garbled {a row's figure that is no number fails} -body {
    amp::figures amp [amp_log {} {a1_gain_db 7.5e+01x}]
} -returnCodes error -result {amp: a1_gain_db is '7.5e+01x', not a number}

test figures_empty {a row's figure printed empty fails} -body {
    amp::figures amp_offset "a1_vos_mv = \na2_vos_mv = -0.5\n"
} -returnCodes error -result {amp: a1_vos_mv is missing}

test figures_offset {the offset deck needs only the two offsets} -body {
    amp::figures amp_offset "iptat_ua = 2.3\na1_vos_mv = -0.27\na2_vos_mv = -0.50\n"
} -result {iptat_ua 2.3 a1_vos_mv -0.27 a2_vos_mv -0.50}

test figures_unknown_deck {a deck the bench does not know fails} -body {
    amp::figures amp_gain [amp_log]
} -returnCodes error -result {amp: no deck 'amp_gain'; the decks are amp amp_offset}

# Second method on the kit's models at tt, 27 C and 1.2 V, with the drawn
# cells' schematic netlists: benches/amp.sp from its first op (solve::warm)
# against the deck as written, every analysis from the kit's initial
# voltages. Tolerances: 0.1 dB of gain, 0.01 mV of offset, 0.05 uA of
# supply current and 10 mV (two servo steps) of output margin.
test warm_second_method {the figures of amp.sp from its first op match the deck as written} -body {
    set folder [file join $scratch warm]
    file delete -force $folder
    file mkdir $folder
    set netlist {}
    foreach file [list {*}[lmap cell {rptat rctat mp_ptat mp_ctat a1_pair a2_pair} {
            file join $root build gds $cell.spice}] \
            [file join $root blocks tsfe a1amp.spice] [file join $root blocks tsfe a2amp.spice]] {
        if {![file exists $file]} {
            error "amp: $file is missing; run make cells first"
        }
        append netlist [solve::slurp $file] \n
    }
    solve::spill [file join $folder cells.spice] $netlist
    set libs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    solve::spill [file join $folder header.spice] [join [list "* tt temp=27" \
        ".lib [file join $libs cornerMOSlv.lib] mos_tt" ".lib [file join $libs cornerRES.lib] res_typ" \
        ".lib [file join $libs cornerCAP.lib] cap_typ" ".lib [file join $libs cornerHBT.lib] hbt_typ" \
        ".temp 27" ".param vdd=1.2"] \n]\n
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    lassign [solve::parts [file join $root benches amp.sp]] title circuit control
    set here [pwd]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    cd $folder
    set code [catch {
        set includes [list [file join $folder header.spice] [file join $folder cells.spice]]
        lassign [solve::warm amp $title $includes $circuit $control] warm how
        lassign [solve::ngspice amp_written [solve::deck $title $includes $circuit $control]] status written
    } message]
    cd $here
    set ::env(PDK) $kit
    if {$code} {
        error $message
    }
    if {$how ne "warm"} {
        error "amp: the run from the first op failed; see [file join $folder amp.txt]"
    }
    set warm [amp::figures amp $warm]
    set written [amp::figures amp $written]
    set checks {}
    foreach {name tolerance} {a1_gain_db 0.1 a2_gain_db 0.1 a1_gain_cm_db 0.1 a2_gain_cm_db 0.1
            a1_vos_mv 0.01 a2_vos_mv 0.01 a1_idd_ua 0.05 a2_idd_ua 0.05
            a1_out_margin_mv 10 a2_out_margin_mv 10} {
        set difference [expr {[dict get $warm $name] - [dict get $written $name]}]
        puts "amp: $name [dict get $warm $name] from the first op, [dict get $written $name] as written"
        lappend checks [expr {abs($difference) <= $tolerance}]
    }
    return $checks
} -result {1 1 1 1 1 1 1 1 1 1}

# Second method for the netlist without its capacitors (solve::dc_netlist,
# which the block's DC runs read), on the kit's models at tt, 27 C and
# 1.2 V: the cells' schematic netlists with capacitors added inside both
# amplifiers (one line continued), and benches/amp_offset.sp, two ops, run
# on them as written and on the copy without the capacitors. Tolerance:
# 1e-4 mV of offset.
test dc_netlist_second_method {amp_offset without the capacitors matches the deck as written with them} -body {
    set folder [file join $scratch dc_netlist]
    file delete -force $folder
    file mkdir $folder
    set netlist {}
    foreach file [list {*}[lmap cell {rptat rctat mp_ptat mp_ctat a1_pair a2_pair} {
            file join $root build gds $cell.spice}] \
            [file join $root blocks tsfe a1amp.spice] [file join $root blocks tsfe a2amp.spice]] {
        if {![file exists $file]} {
            error "amp: $file is missing; run make cells first"
        }
        append netlist [solve::slurp $file] \n
    }
    set added 0
    foreach {cell ports} {a1amp {INP INN OUT IBIAS VDD VSS} a2amp {INP INN OUT IBIAS VDD VSS}} {
        set lines "Cadd_${cell}_0 OUT VSS 50f\nCadd_${cell}_1 INP\n+ INN 20f"
        incr added 2
        foreach a [lrange $ports 0 end-1] b [lrange $ports 1 end] {
            append lines "\nCadd_${cell}_${a}_$b $a $b 5f"
            incr added
        }
        set at [string first ".subckt $cell " $netlist]
        set end [string first \n $netlist $at]
        if {$at < 0} {
            error "amp: no subcircuit $cell in the cells"
        }
        set netlist [string replace $netlist $end $end "\n$lines\n"]
    }
    solve::spill [file join $folder cells.spice] $netlist
    set libs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    solve::spill [file join $folder header.spice] [join [list "* tt temp=27" \
        ".lib [file join $libs cornerMOSlv.lib] mos_tt" ".lib [file join $libs cornerRES.lib] res_typ" \
        ".lib [file join $libs cornerCAP.lib] cap_typ" ".lib [file join $libs cornerHBT.lib] hbt_typ" \
        ".temp 27" ".param vdd=1.2"] \n]\n
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    lassign [solve::parts [file join $root benches amp_offset.sp]] title circuit control
    set here [pwd]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    cd $folder
    set code [catch {
        set header [file join $folder header.spice]
        lassign [solve::ngspice amp_offset_written [solve::deck $title \
            [list $header [file join $folder cells.spice]] $circuit $control]] status written
        solve::dc_netlist [file join $folder cells.spice] [file join $folder cells_dc.spice]
        lassign [solve::ngspice amp_offset_dc [solve::deck $title \
            [list $header [file join $folder cells_dc.spice]] $circuit $control]] status stripped
    } message]
    cd $here
    set ::env(PDK) $kit
    if {$code} {
        error $message
    }
    set kept [regexp -all -line {^C} [solve::slurp [file join $folder cells_dc.spice]]]
    set written [amp::figures amp_offset $written]
    set stripped [amp::figures amp_offset $stripped]
    set checks [list [regexp -all -line {^Cadd_} $netlist] $added $kept]
    foreach name {a1_vos_mv a2_vos_mv} {
        set difference [expr {[dict get $stripped $name] - [dict get $written $name]}]
        puts "amp_offset: $name [dict get $stripped $name] without the capacitors, [dict get $written $name] with them"
        lappend checks [expr {abs($difference) <= 1e-4}]
    }
    return $checks
} -result {14 14 0 1 1}

cleanupTests
