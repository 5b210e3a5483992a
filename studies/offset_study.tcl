# tclsh studies/offset_study.tcl ?--corners "tt slow fast"? ?--cases all|zero?
# make study-offset: the offset study of the plan (step 7). A voltage source
# in series with the input of A1 and of A2 in a copy of the extracted tsfe
# netlist of the last sign-off run, at 0, 5 and 10 mV, with the polarity
# that raises the regulated node on the resistor side (ptat_b for A1, ctat_b
# for A2; design review DR3). Each case runs the tempsense bench's DC table
# from -40 to 90 C (readout/tempsense.tcl, without its transients) with the
# fitted constants of readout/constants.tcl, never fitted again.
#
# Before the cases, a check at tt and 27 C: 5 mV at A1 must change the
# sourced I_PTAT by 5 mV over rptat's hand resistance within 5 %, and -5 mV
# must lower it; the same for A2 and I_CTAT over rctat.
#
# Folders: build/study_offset/CORNER/a1_X_a2_Y; report build/study_offset/report.txt.
# Exit 1 when the build is missing, the check fails or any case fails.
#
# | case field  | meaning                                        |
# |-------------|------------------------------------------------|
# | slope_cpc   | (N(90 C) - N(-40 C)) / 130 C, counts per C     |
# | n_m40, n_90 | counts at -40 and 90 C                         |
# | error_c     | largest calibrated error by magnitude, in C    |

namespace eval offsetstudy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable levels {0 5 10}
    variable check_mv 5
    variable check_tolerance 0.05
    # rppd sheet resistance of the hand figures (doc/lismat.rst)
    variable sheet_ohm 260.0
    variable thesis "2.14 to 2.27"
}

source [file join $offsetstudy::root readout tempsense.tcl]

# Model names of the MOS devices that can be an amplifier's input
proc offsetstudy::is_mos {model} {
    return [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [string tolower $model]]
}

# true when NODE is a piece of NET: NET itself or NET__SUFFIX
proc offsetstudy::piece_of {node net} {
    set node [string tolower $node]
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# The input devices of amplifier AMP (a1 or a2) in an extracted flat netlist
# of tsfe: MOS lines whose gate is a piece of SENSE and whose drain or
# source lies on a net of the amplifier (xa1_..., xa2_...). Returns their
# line indices.
proc offsetstudy::inputs {lines amp sense} {
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $words 0]] && [llength $words] >= 6
                && [is_mos [lindex $words 5]]
                && [piece_of [lindex $words 2] $sense]
                && ([string match -nocase x${amp}_* [lindex $words 1]]
                    || [string match -nocase x${amp}_* [lindex $words 3]])} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# The netlist TEXT with A1_MV in series with each gate of A1's input on
# ptat_b and A2_MV with each gate of A2's input on ctat_b. The gate moves to
# a node of its own, and "vos_AMP_K NODE GATE -V" holds it V below the
# sensed node, so the amplifier, which holds its two gates equal, holds the
# resistor side V above ptat_a.
proc offsetstudy::insert {text a1_mv a2_mv} {
    foreach value [list $a1_mv $a2_mv] {
        if {![string is double -strict $value]} {
            error "offset: the offset '$value' is not a number of mV"
        }
    }
    set lines [split $text \n]
    set top [lsearch -regexp $lines {^\s*\.(?:subckt|SUBCKT)\s+tsfe\s}]
    if {$top < 0} {
        error "offset: the netlist has no subcircuit tsfe"
    }
    set sources {}
    foreach {amp sense mv} [list a1 ptat_b $a1_mv a2 ctat_b $a2_mv] {
        set devices [inputs $lines $amp $sense]
        if {[llength $devices] == 0} {
            error "offset: the netlist has no input device of [string toupper $amp] (a MOS gate on $sense with its drain or source on an x${amp}_ net)"
        }
        set k 0
        foreach index $devices {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            set gate [lindex $words 2]
            set node os_${amp}_$k
            lset words 2 $node
            lset lines $index [join $words " "]
            lappend sources [format "vos_%s_%d %s %s %s" $amp $k $node $gate [expr {-$mv / 1000.0}]]
            incr k
        }
    }
    set end [lsearch -start $top -regexp $lines {^\s*\.(?:ends|ENDS)\M}]
    if {$end < 0} {
        error "offset: the subcircuit tsfe has no .ends"
    }
    set lines [linsert $lines $end {*}$sources]
    return [join $lines \n]
}

# {temp {iptat_src ictat_src iptat_snk ictat_snk count error} ...} of the
# tempsense bench's points.txt, every temperature of the table once
proc offsetstudy::table {path} {
    if {![file readable $path]} {
        error "offset: the readout table $path is missing"
    }
    set text [solve::slurp $path]
    set table [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 9} {
            error "offset: a line of $path has [llength $words] fields, not 9: '$line'"
        }
        set temp [lindex $words 0]
        if {$temp ni $tempsense::temps} {
            error "offset: $path has a point at '$temp' C, not in the table"
        }
        foreach value [lrange $words 1 6] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "offset: $path has '$value' at $temp C, not a number"
            }
        }
        if {[dict exists $table $temp]} {
            error "offset: $path has the point at $temp C twice"
        }
        dict set table $temp [lrange $words 1 6]
    }
    foreach temp $tempsense::temps {
        if {![dict exists $table $temp]} {
            error "offset: $path has no point at $temp C"
        }
    }
    return $table
}

# slope, counts at the ends and the largest calibrated error of a table
proc offsetstudy::figures {table} {
    set first [lindex $tempsense::temps 0]
    set last [lindex $tempsense::temps end]
    set n_first [lindex [dict get $table $first] 4]
    set n_last [lindex [dict get $table $last] 4]
    set errors {}
    dict for {temp set} $table {
        lappend errors [lindex $set 5]
    }
    return [dict create slope_cpc [expr {($n_last - $n_first) / double($last - $first)}] \
        n_m40 $n_first n_90 $n_last error_c [expr {abs([sigma_delta::worst $errors])}]]
}

# the case of CASES (a dict of name -> figures) with the largest error
proc offsetstudy::worst_case {cases} {
    set worst ""
    set largest -1
    dict for {name figures} $cases {
        if {![dict exists $figures error_c]} continue
        set value [dict get $figures error_c]
        if {$value > $largest} {
            set largest $value
            set worst $name
        }
    }
    if {$worst eq ""} {
        error "offset: no case has an error figure"
    }
    return $worst
}

# the sign-off inputs of the tempsense point of CORNER
proc offsetstudy::inputs_of {corner} {
    variable root
    set folder [file join $root build signoff tsfe spec tempsense $corner]
    foreach file {header.spice cells.spice} {
        if {![file readable [file join $folder $file]]} {
            error "offset: [file join $folder $file] is missing; run make signoff first"
        }
    }
    return [list [file join $folder header.spice] [file join $folder cells.spice]]
}

# Run BODY with the SIGNOFF_ variables of a run in FOLDER, back in the
# working folder afterwards
proc offsetstudy::in_run {folder header netlist temp body} {
    global env
    set saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        lappend saved $name [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    variable root
    set spice [file join $root build signoff tsfe spice]
    if {![file readable [file join $spice .spiceinit]]} {
        error "offset: [file join $spice .spiceinit] is missing; run make signoff first"
    }
    foreach name {SPICE_USERINIT_DIR PDK} {
        lappend saved $name [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_TEMP $temp \
        SPICE_USERINIT_DIR $spice PDK ihp-sg13g2]
    set here [pwd]
    set code [catch {uplevel 1 $body} result]
    cd $here
    foreach {name value} $saved {
        set env($name) $value
    }
    return -code $code $result
}

# a case folder with the netlist of A1_MV and A2_MV
proc offsetstudy::prepare {folder header netlist a1_mv a2_mv} {
    file delete -force $folder
    file mkdir $folder
    file copy $header [file join $folder header.spice]
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel [insert [solve::slurp $netlist] $a1_mv $a2_mv]
    close $channel
}

# sourced I_PTAT and I_CTAT at 27 C and the corner's supply, by the supply
# sweep of benches/solve.tcl
proc offsetstudy::currents {folder header netlist a1_mv a2_mv} {
    prepare $folder $header $netlist $a1_mv $a2_mv
    set log [in_run $folder [file join $folder header.spice] [file join $folder cells.spice] 27 {
        lassign [tempsense::circuit] title circuit
        cd $folder
        solve::dc_netlist [file join $folder cells.spice] cells_dc.spice
        set control [join [list {option temp = 27} {dc vdd 0 $&at_vdd 0.005} \
            {let last = length(v(vdd)) - 1} {let value = v(vdd)[last]} \
            {echo "sweep_end = $&value"} {echo "sweep_goal = $&at_vdd"} \
            {let value = i(vpsrc)[last]*1e6} {echo "iptat_ua = $&value"} \
            {let value = i(vcsrc)[last]*1e6} {echo "ictat_ua = $&value"}] \n]
        lindex [solve::sweep check $title [list [file join $folder header.spice] \
            [file join $folder cells_dc.spice]] $circuit $control] 0
    }]
    set result {}
    foreach name {iptat_ua ictat_ua} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "offset: the check run in $folder printed no $name"
        }
        lappend result $value
    }
    return $result
}

# the hand resistance of a resistor of monitor_1u: sheet x squares
proc offsetstudy::hand_ohm {segments_key} {
    variable root
    variable sheet_ohm
    set monitor_1u {}
    source [file join $root blocks tsfe monitor_1u.tcl]
    foreach key [list rppd_w rppd_l $segments_key] {
        if {![dict exists $monitor_1u $key]} {
            error "offset: monitor_1u has no $key"
        }
    }
    return [expr {$sheet_ohm * [dict get $monitor_1u rppd_l] / [dict get $monitor_1u rppd_w] \
        * [dict get $monitor_1u $segments_key]}]
}

# Judges the check: CURRENTS is {mv {iptat ictat} ...} for 0, +MV and -MV at
# one amplifier; INDEX 0 reads I_PTAT, 1 I_CTAT. Returns {change hand}
# in uA, or fails.
proc offsetstudy::judge {amp currents index ohm} {
    variable check_mv
    variable check_tolerance
    set zero [lindex [dict get $currents 0] $index]
    set up [lindex [dict get $currents $check_mv] $index]
    set down [lindex [dict get $currents -$check_mv] $index]
    set change [expr {$up - $zero}]
    set hand [expr {$check_mv * 1e-3 / $ohm * 1e6}]
    if {abs($change / $hand - 1.0) > $check_tolerance} {
        error [format "offset: %g mV at %s changed the current by %.4f uA, the hand figure %g mV / %.0f ohm is %.4f uA" \
            $check_mv [string toupper $amp] $change $check_mv $ohm $hand]
    }
    if {!($down < $zero)} {
        error [format "offset: -%g mV at %s did not lower the current (%.4f uA against %.4f uA)" \
            $check_mv [string toupper $amp] $down $zero]
    }
    return [list $change $hand]
}

proc offsetstudy::check {out} {
    variable check_mv
    lassign [inputs_of tt] header netlist
    set lines {}
    foreach {amp index key} {a1 0 rptat_segments a2 1 rctat_segments} {
        set currents {}
        foreach mv [list 0 $check_mv -$check_mv] {
            set a1 [expr {$amp eq "a1" ? $mv : 0}]
            set a2 [expr {$amp eq "a2" ? $mv : 0}]
            dict set currents $mv [currents [file join $out check ${amp}_$mv] $header $netlist $a1 $a2]
        }
        lassign [judge $amp $currents $index [hand_ohm $key]] change hand
        lappend lines [format "check %s: %+g mV changes the current by %.4f uA, hand %.4f uA (%+.2f %%); %+g mV lowers it" \
            [string toupper $amp] $check_mv $change $hand [expr {100.0 * ($change / $hand - 1.0)}] -$check_mv]
    }
    return $lines
}

# one case: {slope_cpc .. n_m40 .. n_90 .. error_c ..} or an error
proc offsetstudy::run_case {folder header netlist a1_mv a2_mv} {
    prepare $folder $header $netlist $a1_mv $a2_mv
    variable root
    in_run $folder [file join $folder header.spice] [file join $folder cells.spice] -40 {
        if {[catch {exec tclsh [file join $root readout tempsense.tcl] dc \
                > [file join $folder tempsense.txt] 2> [file join $folder tempsense.err]}]} {
            set reason [string trim [solve::slurp [file join $folder tempsense.err]]]
            error [expr {$reason eq "" ? "the tempsense bench exited with an error" : $reason}]
        }
    }
    return [figures [table [file join $folder points.txt]]]
}

proc offsetstudy::main {argv} {
    variable root
    variable levels
    variable thesis
    set corners {tt slow fast}
    set cases all
    foreach {option value} $argv {
        switch -- $option {
            --corners { set corners $value }
            --cases { set cases $value }
            default { error "offset: unknown option '$option'" }
        }
    }
    if {$cases ni {all zero}} {
        error "offset: --cases is '$cases', not all or zero"
    }
    set out [file join $root build study_offset]
    file mkdir $out
    set report [check $out]
    foreach line $report {
        puts $line
    }
    set pairs {}
    foreach a1 $levels {
        foreach a2 $levels {
            if {$cases eq "zero" && ($a1 != 0 || $a2 != 0)} continue
            lappend pairs $a1 $a2
        }
    }
    set failed 0
    foreach corner $corners {
        lassign [inputs_of $corner] header netlist
        set results [dict create]
        lappend report "" "corner $corner: case, slope (counts/C), N(-40 C), N(90 C), error (C); thesis $thesis counts/C"
        foreach {a1 a2} $pairs {
            set name a1_${a1}_a2_$a2
            set folder [file join $out $corner $name]
            if {[catch {run_case $folder $header $netlist $a1 $a2} figures]} {
                set line [format "%-6s A1 %2s mV, A2 %2s mV: failed: %s" $corner $a1 $a2 $figures]
                incr failed
            } else {
                dict set results $name $figures
                dict with figures {
                    set line [format "%-6s A1 %2s mV, A2 %2s mV: %.4f %4d %4d %.3f" $corner $a1 $a2 \
                        $slope_cpc $n_m40 $n_90 $error_c]
                }
            }
            puts $line
            lappend report $line
        }
        if {$cases eq "all" && [dict size $results] > 0} {
            foreach {amp first last} {A1 a1_0_a2_0 a1_10_a2_0 A2 a1_0_a2_0 a1_0_a2_10} {
                if {[dict exists $results $first] && [dict exists $results $last]} {
                    set change [expr {([dict get $results $last slope_cpc] - [dict get $results $first slope_cpc]) / 10.0}]
                    lappend report [format "%-6s slope change per mV at %s: %+.5f counts/C" $corner $amp $change]
                }
            }
            set worst [worst_case $results]
            lappend report [format "%-6s largest error: %s, %.3f C" $corner $worst [dict get $results $worst error_c]]
        }
    }
    set channel [open [file join $out report.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts "offset: [expr {[llength $pairs] / 2 * [llength $corners]}] cases, $failed failed; see [file join $out report.txt]"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offsetstudy::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    if {$result > 0} {
        exit 1
    }
}
