# tclsh benches/startup.tcl
# The startup bench of signoff/tsfe.toml: the sweep of benches/startup.sp
# through benches/solve.tcl on the netlist without its capacitors
# (solve::dc_netlist), its transient on the whole netlist in a run of its own, then the
# figures of benches/startup_post.tcl. It exits 1 when the sweep fails at
# every step, the transient fails, or a figure cannot be formed.

set here [file dirname [file normalize [info script]]]
source [file join $here solve.tcl]
source [file join $here startup_post.tcl]

proc startup_run {} {
    global here
    set root [file dirname $here]
    lassign [solve::environment] header netlist folder
    lassign [solve::parts [file join $here startup.sp]] title circuit control
    set at [string first "\ntran " "\n$control"]
    if {$at < 0} {
        error "startup: benches/startup.sp has no tran line"
    }
    set includes [list $header $netlist]
    cd $folder
    solve::dc_netlist $netlist cells_dc.spice
    lassign [solve::sweep startup $title [list $header [file join $folder cells_dc.spice]] $circuit \
        [string range $control 0 $at-1]] log step

    # the transient starts from VDD = 0 V, where the block has one solution
    lassign [solve::ngspice startup_tran [solve::deck $title $includes $circuit \
        "$solve::sweep_start\n[string range $control $at end]"]] code tran
    set reason [solve::trouble $tran]
    if {$reason eq "" && $code} {
        set reason "ngspice exited with $code"
    }
    if {$reason ne ""} {
        error "startup: $reason (see startup_tran.log)"
    }
    startuppost::print "$log\n$tran" $root
    puts [format "sweep_step_mv = %g" [expr {1000.0 * $step}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch startup_run message]} {
        puts stderr $message
        exit 1
    }
}
