# tclsh benches/amp.tcl DECK
# The amp and amp_offset benches of signoff/tsfe.toml: benches/DECK.sp run
# through solve::warm (benches/solve.tcl), its first op from the kit's
# initial voltages and every later analysis from that op's node voltages.
# It prints every "name = number" line of the run and exits 1 when a run
# fails or a figure of the deck's rows is missing or not a number.
#
# | deck       | figures the rows read                                        |
# |------------|--------------------------------------------------------------|
# | amp        | a1_ and a2_ gain_db, out_margin_mv, gain_cm_db, idd_ua,      |
# |            | vos_mv                                                       |
# | amp_offset | a1_vos_mv, a2_vos_mv                                         |

set here [file dirname [file normalize [info script]]]
source [file join $here solve.tcl]

namespace eval amp {
    variable figures [dict create \
        amp {a1_gain_db a1_out_margin_mv a1_gain_cm_db a1_idd_ua a1_vos_mv
             a2_gain_db a2_out_margin_mv a2_gain_cm_db a2_idd_ua a2_vos_mv} \
        amp_offset {a1_vos_mv a2_vos_mv}]
}

# name -> value of the "name = value" lines of a log, in order; ngspice's
# measures print "name    =  value"
proc amp::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# the figures of DECK from a log, checked
proc amp::figures {deck log} {
    variable figures
    if {![dict exists $figures $deck]} {
        error "amp: no deck '$deck'; the decks are [dict keys $figures]"
    }
    set values [values $log]
    foreach name [dict get $figures $deck] {
        if {![dict exists $values $name]} {
            error "amp: $name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "amp: $name is '$value', not a number"
        }
    }
    return [dict filter $values script {name value} {
        expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
    }]
}

proc amp::run {deck} {
    variable figures
    global here
    if {![dict exists $figures $deck]} {
        error "amp: no deck '$deck'; the decks are [dict keys $figures]"
    }
    lassign [solve::environment] header netlist folder
    lassign [solve::parts [file join $here $deck.sp]] title circuit control
    cd $folder
    lassign [solve::warm $deck $title [list $header $netlist] $circuit $control] log how
    dict for {name value} [figures $deck $log] {
        puts "$name = $value"
    }
    puts "warm_start = [expr {$how eq "warm"}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {amp::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
