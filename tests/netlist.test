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

proc cdl_body {instances} {
    set lines [split [string trim [lismat::netlist::cdl cell {A B VSS} $instances]] \n]
    lrange $lines 1 end-1
}

test cdl_npn {an npn13G2 is a Q line in the kit symbol's lvs_format} -body {
    cdl_body {{Q1 npn13G2 {A A VSS VSS} {Nx 1 le 0.9u we 0.07u}}}
} -result {{QQ1 A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1}}

test cdl_rppd {an rppd is an R line with three nodes} -body {
    cdl_body {{RA1 rppd {A1 A_2 VSS} {w 1u l 12u}}}
} -result {{RRA1 A1 A_2 VSS rppd w=1u l=12u b=0 m=1}}

test cdl_nmos {an sg13_lv_nmos is an M line with drain, gate, source and bulk} -body {
    cdl_body {{MA1 sg13_lv_nmos {DA G S VSS} {w 4u l 24u ng 1}}}
} -result {{MMA1 DA G S VSS sg13_lv_nmos w=4u l=24u ng=1 m=1}}

test cdl_pmos {an sg13_lv_pmos is an M line too} -body {
    cdl_body {{MB1 sg13_lv_pmos {DB G S VDD} {w 8u l 16u ng 2}}}
} -result {{MMB1 DB G S VDD sg13_lv_pmos w=8u l=16u ng=2 m=1}}

test cdl_dummy {a device with every terminal on one net is left out} -body {
    cdl_body {
        {RA1 rppd {A1 A2 VSS} {w 1u l 12u}}
        {RD1 rppd {VSS VSS VSS} {w 1u l 12u}}
    }
} -result {{RRA1 A1 A2 VSS rppd w=1u l=12u b=0 m=1}}

test cdl_frame {ports and the cell frame match the subcircuit} -body {
    lismat::netlist::cdl pair {A B VSS} {{Q1 npn13G2 {A A VSS VSS} {Nx 1 le 0.9u we 0.07u}}} test
} -result {* pair, written by test
.subckt pair A B VSS
QQ1 A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1
.ends pair
}

test cdl_unknown_model {a model without a CDL form is refused, dummy or not} -body {
    cdl_body {{X1 nodevice {VSS VSS} {}}}
} -returnCodes error -result {cdl cell: instance X1 has model 'nodevice', which has no CDL form; the CDL writer knows npn13G2, rppd, sg13_lv_nmos and sg13_lv_pmos}

test cdl_unknown_parameter {a parameter the CDL form does not carry is refused} -body {
    cdl_body {{RA1 rppd {A1 A2 VSS} {w 1u l 12u ps 0.2u}}}
} -returnCodes error -match glob -result {*RA1 (rppd) has parameter ps, which its CDL form does not carry}

test cdl_terminals {a wrong terminal count is refused} -body {
    cdl_body {{RA1 rppd {A1 A2} {w 1u l 12u}}}
} -returnCodes error -match glob -result {*RA1 (rppd) has 2 terminals, the deck reads 3}

cleanupTests
