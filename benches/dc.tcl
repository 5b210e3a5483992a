# tclsh benches/dc.tcl
# The dc bench of signoff/tsfe.toml: benches/dc.sp through benches/solve.tcl,
# on the netlist without its capacitors (solve::dc_netlist), then the
# figures of benches/dc_post.tcl. It exits 1 when the sweep fails at
# every step or a figure cannot be formed.

set here [file dirname [file normalize [info script]]]
source [file join $here solve.tcl]
source [file join $here dc_post.tcl]

proc dc_run {} {
    global here
    set root [file dirname $here]
    lassign [solve::environment] header netlist folder
    lassign [solve::parts [file join $here dc.sp]] title circuit control
    cd $folder
    solve::dc_netlist $netlist cells_dc.spice
    set includes [list $header [file join $folder cells_dc.spice]]
    lassign [solve::sweep dc $title $includes $circuit $control] log step
    set figures [dcpost::figures [dcpost::parse $log] \
        [dcpost::hand_iptat [file join $root blocks tsfe monitor_1u.tcl]]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "sweep_step_mv = %g" [expr {1000.0 * $step}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch dc_run message]} {
        puts stderr $message
        exit 1
    }
}
