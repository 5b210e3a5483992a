# the dc bench on a stand-in tsfe; tests/probe.test sets netlist with -D
kind = "analog"
kit = "ihp-sg13g2"

[vars]
netlist = "tests/cases/probe_tsfe.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
res = "wcs"
hbt = "wcs"
cap = "wcs"
vdd = 1.2
temp = 27

[[corner]]
name = "fast"
process = "ff"
res = "bcs"
hbt = "bcs"
cap = "bcs"
vdd = 1.2
temp = 27

[[cell]]
name = "tsfe"
layout = ""
schematic = "$netlist"

[[bench]]
name = "dc"
command = "tclsh benches/dc.tcl"
cell = "tsfe"

[[spec]]
name = "ptat_vos"
figure = "dc.ptat_vos_mv"
min = 0.05
max = 0.07
unit = "mV"
cell = "tsfe"
about = "ptat_b less ptat_a of the stand-in, 0.06 mV at 1.2 V"
