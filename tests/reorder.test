package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies reorder_study.tcl]

proc small {} {
    reorderstudy::read_text [file join $::root tests cases reorder_small.spice]
}

# element cards by subcircuit, each card its lines joined
proc cards {text} {
    set cards {}
    foreach card [reorder::check $text] {
        lassign $card kind number lines
        switch $kind {
            subckt { set name [lindex [lindex $lines 0] 1] }
            element { dict lappend cards $name [join $lines \n] }
        }
    }
    return $cards
}

proc sorted {text} {
    dict map {name list} [cards $text] {lsort $list}
}

# node words by subcircuit, in card order
proc nodes {text} {
    set nodes {}
    foreach card [reorder::check $text] {
        lassign $card kind number lines
        switch $kind {
            subckt {
                set name [lindex [lindex $lines 0] 1]
                dict set nodes $name {}
            }
            element {
                foreach word [reorder::nodes $lines [reorder::words $lines]] {
                    dict lappend nodes $name [reorder::word $lines $word]
                }
            }
        }
    }
    return $nodes
}

proc headers {text} {
    lsearch -all -inline -regexp [split $text \n] {^(\.subckt|\+ BIAS)}
}

proc order {text} {
    dict values [cards $text]
}

# permute

test permute_same_cards {a permuted netlist has each subcircuit's cards, sorted, as before} -body {
    expr {[sorted [reorder::permute [small] 1]] eq [sorted [small]]}
} -result 1

test permute_same_nodes {a permuted netlist has the same set of nodes} -body {
    set before [dict map {name list} [nodes [small]] {lsort -unique $list}]
    set after [dict map {name list} [nodes [reorder::permute [small] 1]] {lsort -unique $list}]
    expr {$before eq $after}
} -result 1

test permute_fixed_lines {.subckt, .ends, comment and blank lines keep their line numbers} -body {
    set before [split [small] \n]
    set after [split [reorder::permute [small] 3] \n]
    set moved {}
    foreach line $before again $after {
        if {[regexp {^[.*]|^$} $line] && $line ne $again} {
            lappend moved $line
        }
    }
    list [llength $before] [llength $after] $moved [expr {[headers [small]] eq [headers [reorder::permute [small] 3]]}]
} -result {32 32 {} 1}

test permute_moves {seed 1 moves cards in both subcircuits} -body {
    set before [order [small]]
    set after [order [reorder::permute [small] 1]]
    list [expr {[lindex $before 0] ne [lindex $after 0]}] [expr {[lindex $before 1] ne [lindex $after 1]}]
} -result {1 1}

test permute_seeds_differ {two seeds give two orders} -body {
    expr {[order [reorder::permute [small] 1]] ne [order [reorder::permute [small] 2]]}
} -result 1

test permute_seed_repeats {a seed gives the same order again, whatever Tcl's rand was seeded with} -body {
    expr {srand(11)}
    set first [reorder::permute [small] 2]
    expr {srand(12)}
    expr {$first eq [reorder::permute [small] 2]}
} -result 1

test permute_bad_seed {a seed that is no whole number fails} -body {
    reorder::permute [small] -1
} -returnCodes error -result {reorder: seed '-1' is not a whole number of zero or more}

# rename

test rename_card_count {rename keeps every card and every line} -body {
    set renamed [reorder::rename [small] 4]
    list [expr {[llength [join [order $renamed]]] == [llength [join [order [small]]]]}] \
        [expr {[llength [split $renamed \n]] == [llength [split [small] \n]]}]
} -result {1 1}

test rename_keeps_names {ports, .subckt lines and names without __ stay where they were} -body {
    set renamed [reorder::rename [small] 4]
    set changed {}
    dict for {name list} [nodes [small]] {
        foreach node $list again [dict get [nodes $renamed] $name] {
            if {[string first __ $node] < 0 && $node ne $again} {
                lappend changed $node
            }
        }
    }
    list $changed [expr {[headers [small]] eq [headers $renamed]}]
} -result {{} 1}

test rename_pieces {every piece becomes BASE__pN with its own BASE} -body {
    set wrong {}
    dict for {name map} [reorder::rename_map [small] 4] {
        dict for {old new} $map {
            set base [string range $old 0 [string first __ $old]-1]
            if {![regexp "^${base}__p\[0-9\]+\$" $new]} {
                lappend wrong $old $new
            }
        }
    }
    list [dict size [dict get [reorder::rename_map [small] 4] outer]] $wrong
} -result {7 {}}

test rename_one_to_one {distinct pieces stay distinct, in each subcircuit} -body {
    set counts {}
    dict for {name map} [reorder::rename_map [small] 4] {
        lappend counts $name [dict size $map] [llength [lsort -unique [dict values $map]]]
    }
    set before [dict map {name list} [nodes [small]] {llength [lsort -unique $list]}]
    set after [dict map {name list} [nodes [reorder::rename [small] 4]] {llength [lsort -unique $list]}]
    list $counts [expr {$before eq $after}]
} -result {{inner 3 3 outer 7 7} 1}

test rename_inverse {the renamed netlist through the inverted map is the original} -body {
    set map [reorder::rename_map [small] 4]
    set inverse [dict map {name names} $map {lreverse $names}]
    set renamed [reorder::rename [small] 4]
    list [expr {$renamed ne [small]}] [expr {[reorder::apply_map $renamed $inverse] eq [small]}]
} -result {1 1}

test rename_node_positions {instance names, subcircuit names and parameters are no nodes} -body {
    reorder::rename ".subckt top A\nX1 A__t1 n__t2 cell__v2 m=1\nR1 n n__t2 1\n.ends top\n" 4
} -result ".subckt top A\nX1 A__p1 n__p0 cell__v2 m=1\nR1 n n__p0 1\n.ends top\n"

test rename_file_both {the rename variant is renamed and permuted} -setup {
    set out [makeFile {} reorder_out.spice]
} -body {
    reorder::file [file join $root tests cases reorder_small.spice] $out rename 4
    set text [reorderstudy::read_text $out]
    list [expr {$text eq [reorder::permute [reorder::rename [small] 4] 4]}] [expr {[order $text] ne [order [reorder::rename [small] 4]]}]
} -cleanup {
    removeFile reorder_out.spice
} -result {1 1}

# garbled netlists

test no_ends {a .subckt with no .ends fails} -body {
    reorder::check ".subckt a X\nR1 X Y 1\n.subckt b Y\nR2 Y 0 1\n.ends b\n"
} -returnCodes error -result {reorder: line 1: .subckt a has no .ends}

test no_ends_at_end {a .subckt open at the end fails} -body {
    reorder::permute [string map {".ends outer" ""} [small]] 1
} -returnCodes error -result {reorder: line 14: .subckt outer has no .ends}

test ends_alone {an .ends without .subckt fails} -body {
    reorder::check "* cells\n.ends a\n"
} -returnCodes error -result {reorder: line 2: .ends without .subckt}

test plus_first {a + line with no card before it fails} -body {
    reorder::rename "+ w=1u\n[small]" 1
} -returnCodes error -result {reorder: line 1: a + line with no card before it}

test plus_after_comment {a + line after a comment fails} -body {
    reorder::check ".subckt a X\n* note\n+ w=1u\n.ends a\n"
} -returnCodes error -result {reorder: line 3: a + line with no card before it}

test element_outside {an element card outside any subcircuit fails} -body {
    reorder::permute "R0 a b 1\n[small]" 1
} -returnCodes error -result {reorder: line 1: element card R0 outside any subcircuit}

test twice {a subcircuit defined twice fails} -body {
    reorder::check "[small]\n.subckt inner A\n.ends inner\n"
} -returnCodes error -result {reorder: line 33: .subckt inner is defined twice}

test missing_file {a missing netlist fails} -body {
    reorder::file [file join $root tests cases nonetlist.spice] [file join [temporaryDirectory] out.spice] permute 1
} -returnCodes error -match glob -result {reorder: */tests/cases/nonetlist.spice is missing}

test empty_file {an empty netlist fails} -setup {
    set in [makeFile {} reorder_empty.spice]
} -body {
    reorder::file $in [file join [temporaryDirectory] out.spice] permute 1
} -cleanup {
    removeFile reorder_empty.spice
} -returnCodes error -result {reorder: the netlist is empty}

test comments_only {a netlist of comments fails} -body {
    reorder::check "* cells\n\n"
} -returnCodes error -result {reorder: the netlist has no .subckt}

test unknown_letter {rename fails on an element whose nodes it does not read} -body {
    reorder::rename ".subckt a X\nA1 \[X\] Y__t1 gate\n.ends a\n" 1
} -returnCodes error -result {reorder: A1: element letter A is not one rename reads}

# judging

test tolerance_past {a figure just past the relative tolerance fails} -body {
    lindex [reorderstudy::compare {iptat_ua 2.0} {iptat_ua 2.0021}] 0
} -result {{iptat_ua 2.0 -> 2.0021, past the tolerance 0.002}}

test tolerance_inside {a figure just inside the relative tolerance passes} -body {
    lindex [reorderstudy::compare {iptat_ua 2.0} {iptat_ua 2.0019}] 0
} -result {}

test tolerance_absolute {a small figure is held to 1e-3 in its unit} -body {
    list [lindex [reorderstudy::compare {vos_mv 0.05} {vos_mv 0.0509}] 0] \
        [llength [lindex [reorderstudy::compare {vos_mv 0.05} {vos_mv 0.0511}] 0]]
} -result {{} 1}

test figure_missing {a figure the original printed and the rerun did not fails} -body {
    lindex [reorderstudy::compare {idd_ua 15.2 vbe_v 0.77} {idd_ua 15.2}] 0
} -result {{vbe_v is missing}}

test figure_not_number {a figure the rerun printed as no number fails} -body {
    lindex [reorderstudy::compare {idd_ua 15.2} {idd_ua nan}] 0
} -result {{idd_ua is not a number: 'nan'}}

test sweep_short {a repeated figure printed fewer times fails at the first missing one} -body {
    lindex [reorderstudy::compare {sweep_vdd {1.14 1.16 1.18}} {sweep_vdd {1.14 1.16}}] 0
} -result {{sweep_vdd[2] is missing}}

test worst_first {the worst difference is found when it comes first} -body {
    lindex [reorderstudy::compare {b 2.0 a 1.0} {b 2.0018 a 1.0005}] 1
} -match glob -result {b 0.0017999* 0.002}

test worst_last {the worst difference is found when it comes last} -body {
    lindex [reorderstudy::compare {a 1.0 b 2.0} {a 1.0005 b 2.0018}] 1
} -match glob -result {b 0.0017999* 0.002}

test grid_inside {a margin read off the 5 mV servo grid may move by one step} -body {
    lindex [reorderstudy::compare {a1_out_margin_mv 420.0} {a1_out_margin_mv 415.01}] 0
} -result {}

test grid_past {a margin that moves by more than one grid step fails} -body {
    lindex [reorderstudy::compare {a2_out_margin_mv 420.0} {a2_out_margin_mv 425.01}] 0
} -result {{a2_out_margin_mv 420.0 -> 425.01, past the tolerance 5}}

test grid_other_figure {a figure off the grid keeps the 1e-3 tolerance} -body {
    llength [lindex [reorderstudy::compare {a1_vos_mv 0.5} {a1_vos_mv 0.51}] 0]
} -result 1

test draws_value {a mismatch sample is judged by its figures being there, not by their values} -body {
    lindex [reorderstudy::compare {ptat_vos_mv 1.3 iptat_ua 2.0} {ptat_vos_mv -0.7 iptat_ua 2.1} 1] 0
} -result {}

test draws_missing {a mismatch sample with a figure missing or not a number fails} -body {
    lindex [reorderstudy::compare {ptat_vos_mv 1.3 iptat_ua 2.0} {iptat_ua nan} 1] 0
} -result {{ptat_vos_mv is missing} {iptat_ua is not a number: 'nan'}}

test figures_read {figures are read from name = number lines, repeats kept} -body {
    reorderstudy::figures "Doing analysis at TEMP = 27.000000\nat_vdd = 1.2\nsweep_vdd = 1.14\nsweep_vdd = 1.16\nptat_ugf            =  6.542087e+04\n"
} -result {at_vdd 1.2 sweep_vdd {1.14 1.16} ptat_ugf 6.542087e+04}

test transient_op {a log with ngspice's transient fallback fails} -body {
    reorderstudy::problems "Note: Starting dynamic gmin stepping\nNote: Transient op started\nNote: Transient op finished successfully\n"
} -result {{Note: Transient op started}}

test error_lines {an Error line and an interrupted run fail, a figure named error_c does not} -body {
    reorderstudy::problems "error_c = 0.39\nError: The operating point could not be simulated successfully.\nsimulation interrupted\n"
} -result {{Error: The operating point could not be simulated successfully.} {simulation interrupted}}

proc point {folder files} {
    file mkdir $folder
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

test judge_folder {a rerun is judged on its exit codes, its logs and its figures against the original} -setup {
    set base [file join [temporaryDirectory] reorder_judge]
    point $base/original {run.log "at_vdd = 1.2\n" post.log "idd_ua = 15.19\nvbe_v = 0.772\n"}
    point $base/same {run.log "at_vdd = 1.2\n" post.log "idd_ua = 15.1901\nvbe_v = 0.772\n"}
    point $base/fallback {run.log "Note: Transient op started\nat_vdd = 1.2\n" post.log "idd_ua = 15.19\nvbe_v = 0.772\n"}
    point $base/short {run.log "at_vdd = 1.2\n" post.log "idd_ua = 15.19\n"}
} -body {
    list [lindex [reorderstudy::judge $base/original $base/same {run.log 0 post.log 0}] 0] \
        [lindex [reorderstudy::judge $base/original $base/fallback {run.log 0 post.log 0}] 0] \
        [lindex [reorderstudy::judge $base/original $base/short {run.log 0 post.log 0}] 0] \
        [lindex [reorderstudy::judge $base/original $base/same {run.log 1}] 0]
} -cleanup {
    file delete -force $base
} -result {{} {{run.log: Note: Transient op started}} {{post.log: vbe_v is missing}} {{run.log: exit code 1}}}

test judge_original_failed {a failure the original run shared is said so} -setup {
    set base [file join [temporaryDirectory] reorder_judge]
    point $base/original {run.log "Error: loop: no operating point, so no loop gain\n"}
    point $base/again {run.log "Error: loop: no operating point, so no loop gain\n"}
} -body {
    lindex [reorderstudy::judge $base/original $base/again {run.log 0}] 0
} -cleanup {
    file delete -force $base
} -result {{run.log: Error: loop: no operating point, so no loop gain} {the original run had 'Error: loop: no operating point, so no loop gain'}}

proc table {results} {
    set reorderstudy::results $results
    lindex [split [reorderstudy::report] \n] end
}

test report_worst_first {the table names the point with the worst difference when it comes first} -body {
    table {{permute_1 dc p1} {{} {idd_ua 0.009 0.0152}} {permute_1 dc p2} {{} {vbe_v 0.0001 0.001}}}
} -match regexp -result {^permute_1 +dc +2 +0 +0.009 +idd_ua at p1 +0.0152$}

test report_worst_last {the table names the point with the worst difference when it comes last} -body {
    table {{permute_1 dc p2} {{} {vbe_v 0.0001 0.001}} {permute_1 dc p1} {{} {idd_ua 0.009 0.0152}}}
} -match regexp -result {^permute_1 +dc +2 +0 +0.009 +idd_ua at p1 +0.0152$}

test report_failures {each failed point has a line with its variant, bench, point and reason} -body {
    set reorderstudy::results {{rename_4 loop tt_temp_90} {{{run.log: exit code 1}} {}} {rename_4 loop tt_temp_27} {{} {}}}
    lrange [split [reorderstudy::report] \n] 0 0
} -result {{rename_4 loop tt_temp_90: run.log: exit code 1}}

cleanupTests
