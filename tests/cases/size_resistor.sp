rptat and rctat of the interleaved rref at schematic level, typical, 27 C
.lib cornerRES.lib res_typ
.include rref.spice
.temp 27
xr ptat_b 0 ctat_b 0 0 rref
iptat 0 ptat_b 2u
ictat 0 ctat_b 2u

.control
op
let rptat = v(ptat_b)/2e-6
let rctat = v(ctat_b)/2e-6
echo "rptat_ohm = $&rptat"
echo "rctat_ohm = $&rctat"
.endc
.end
