package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lismat netlist.tcl]

test subcircuit {ports, instances and parameters are written in order} -body {
    lismat::netlist::subcircuit pair {A B VSS} {
        {Q1 npn13G2 {A A VSS VSS} {Nx 1}}
        {Q2 npn13G2 {B B VSS VSS} {Nx 1}}
    } test
} -result {* pair, written by test
.subckt pair A B VSS
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2 B B VSS VSS npn13G2 Nx=1
.ends pair
}

test multiplier_refused {an instance with m= is refused} -body {
    lismat::netlist::subcircuit pair {A VSS} {{Q1 npn13G2 {A A VSS VSS} {Nx 1 m 8}}}
} -returnCodes error -match glob -result {*has m=; repeat the instance instead}

test duplicate_refused {an instance name written twice is refused} -body {
    lismat::netlist::subcircuit pair {A VSS} {{Q1 npn13G2 {A A VSS VSS} {}} {Q1 npn13G2 {A A VSS VSS} {}}}
} -returnCodes error -match glob -result {*instance Q1 is written twice}

cleanupTests
