package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests probe]
file delete -force $scratch
file mkdir $scratch

testConstraint signoff [expr {[auto_execok signoff] ne ""}]

# The dc bench runs through signoff sim on a stand-in tsfe of ideal parts
# (tests/cases/probe_tsfe.spice), whole or with one probed net renamed, as
# an extracted netlist loses a net that is not labelled at the top.
proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc stand_in {missing} {
    global root scratch
    set text [read_file [file join $root tests cases probe_tsfe.spice]]
    if {$missing ne ""} {
        if {![regsub -all "\\m$missing\\M" $text ${missing}_inner text]} {
            error "probe: the stand-in has no net $missing"
        }
    }
    set path [file join $scratch tsfe_[expr {$missing eq "" ? "whole" : $missing}].spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# exit code and output of signoff sim of the dc bench at tt
proc run_dc {missing} {
    global root scratch
    set netlist [stand_in $missing]
    set name [file rootname [file tail $netlist]]
    set here [pwd]
    cd $root
    set code [catch {exec env OMP_NUM_THREADS=1 signoff sim tests/cases/probe.toml dc --schematic \
        --corner tt --samples 0 -j 1 -D netlist=$netlist --out [file join $scratch $name] 2>@1} output]
    cd $here
    if {$code && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "probe: signoff did not run: $output"
    }
    return [list [expr {$code ? [lindex $::errorCode 2] : 0}] $output]
}

proc figure {output name} {
    if {![regexp [format {(?:^|[ ,])%s=([^,\s]+)} $name] $output -> value]} {
        return none
    }
    return $value
}

proc missing_net {net} {
    lassign [run_dc $net] code output
    list [expr {$code != 0}] [regexp "Error: tsfe has no net $net" $output] \
        [figure $output ptat_vos_mv] [figure $output vbe_v]
}

test probe_list {the check in benches/dc.sp covers every net of xdut that the bench probes} -body {
    set deck [read_file [file join $root benches dc.sp]]
    set probed [lsort -unique [regexp -all -inline {xdut\.\w+} $deck]]
    if {![regexp -line {^foreach net (.*)$} $deck -> checked]} {
        error "probe: benches/dc.sp has no foreach over its probed nets"
    }
    expr {[lsort [lmap net $checked {string cat xdut. $net}]] eq $probed ? "ok" : "probed $probed, checked $checked"}
} -result ok

test whole {with every net the bench prints its figures: ptat_b 0.06 mV above ptat_a at 0.6 V} -constraints signoff -body {
    lassign [run_dc ""] code output
    list $code [figure $output ptat_vos_mv] [figure $output vbe_v]
} -result {0 0.06 0.6}

test missing_let_net {without ctat_b, read only by let, the run fails with no figure} -constraints signoff -body {
    missing_net ctat_b
} -result {1 1 none none}

test missing_source_net {without a1_bias, read only by an E source, the run fails with no figure} -constraints signoff -body {
    missing_net a1_bias
} -result {1 1 none none}

test missing_shared_net {without su_gate, read by an E source and by let, the run fails with no figure} -constraints signoff -body {
    missing_net su_gate
} -result {1 1 none none}

cleanupTests
