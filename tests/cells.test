package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_call.tcl]
set scratch [scratch_folder cells]

# blocks/tsfe/cells.tcl in its own folder, which gets build/gds below it;
# returns {status output files}
proc draw_cells {name cells} {
    global root scratch magicrc
    set folder [file join $scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 LISMAT_CELLS=$cells magic -dnull -noconsole -rcfile $magicrc \
        [file join $root blocks tsfe cells.tcl] </dev/null 2>@1} output]
    cd $here
    set files [lsort [glob -nocomplain -directory [file join $folder build gds] -tails *.gds *.spice]]
    return [list $status $output $files]
}

test one_cell {LISMAT_CELLS=rsnk draws rsnk alone} -body {
    lassign [draw_cells one rsnk] status output files
    list $status $files
} -result {0 {rsnk.gds rsnk.spice}}

test ring_with_inner {a ring cell drawn alone draws its inner cell with it} -body {
    lassign [draw_cells ring rptat_ring] status output files
    list $status $files
} -result {0 {rptat.gds rptat.spice rptat_ring.gds rptat_ring.spice}}

test unknown_cell {a name that is no cell of tsfe is refused and nothing is drawn} -body {
    lassign [draw_cells unknown {rsnk nocell}] status output files
    list $status [string match "*LISMAT_CELLS names 'nocell', which is no cell of tsfe*" $output] $files
} -result {1 1 {}}

test empty_list {LISMAT_CELLS set to nothing is refused} -body {
    lassign [draw_cells empty { }] status output files
    list $status [string match "*LISMAT_CELLS is set but names no cell*" $output] $files
} -result {1 1 {}}

test sink_bias_segments {rsnk holds the segments of monitor_1u in two resistors} -body {
    source [file join $root blocks tsfe monitor_1u.tcl]
    set lines [spice_lines [file join $scratch one build gds rsnk.spice]]
    list [lsearch -inline $lines .subckt*] \
        [llength [lsearch -all -regexp $lines {^XRA\d+ }]] [dict get $monitor_1u sink_bias_ptat_segments] \
        [llength [lsearch -all -regexp $lines {^XRB\d+ }]] [dict get $monitor_1u sink_bias_ctat_segments]
} -result {{.subckt rsnk A1 A2 B1 B2 VSS} 10 10 23 23}

cleanupTests
