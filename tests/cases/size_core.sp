ideal-amplifier core of monitor_1u at schematic level, typical, 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include cells.spice
.temp 27
xq ptat_a ptat_c 0 qsense
xr ptat_b ptat_c ctat_b 0 0 rref
btemp celsius 0 v=temper

* A1 and A2 as VCVS: ptat_b and ctat_b are held at ptat_a
eptat ptat_held 0 ptat_a 0 1
vptat ptat_held ptat_b 0
ectat ctat_held 0 ptat_a 0 1
vctat ctat_held ctat_b 0
ia 0 ptat_a 2u

.control
* A closed copy of leg B's current into leg A lets the solver settle on the
* core's zero-current state, so leg A is set to leg B's current until they agree.
repeat 30
  op
  alter ia dc = i(vptat)
end
op

let iptat = 1e6*i(vptat)
let leg = 1e6*@ia[dc]
let ictat = 1e6*i(vctat)
let vbe = 1000*v(ptat_a)
let dvbe = 1000*(v(ptat_a) - v(ptat_c))
echo "iptat_ua = $&iptat"
echo "leg_a_ua = $&leg"
echo "ictat_ua = $&ictat"
echo "vbe1_mv = $&vbe"
echo "dvbe_mv = $&dvbe"
echo "temp_c = $&v(celsius)"
.endc
.end
