input pairs at equal drain currents with the common mode at 0.7 V
* Gate A sits at 0.7 V. A source in series with gate B is moved by four
* secant steps until both drain currents are equal, so its value is the
* pair's offset. Only that shift is carried from one op to the next,
* because every op starts a new plot and echo keeps six digits.
* Drains are held at 0.9 V and the source is fed from an ideal tail.

* client's quad at 1 uA a device
xain ain_da ain_db ain_ga ain_gb ain_s 0 ain
vain_ga ain_ga 0 0.7
vain_gb ain_gb ain_gbx 0
vain_gbase ain_gbx 0 0.7
vain_da drain ain_da 0
vain_db drain ain_db 0
iain ain_s 0 2u

* input pair of A1 at 0.25 uA a device
xa1 a1_da a1_db a1_ga a1_gb a1_s 0 a1_pair
va1_ga a1_ga 0 0.7
va1_gb a1_gb a1_gbx 0
va1_gbase a1_gbx 0 0.7
va1_da drain a1_da 0
va1_db drain a1_db 0
ia1 a1_s 0 0.5u

* input pair of A2 at 0.25 uA a device
xa2 a2_da a2_db a2_ga a2_gb a2_s 0 a2_pair
va2_ga a2_ga 0 0.7
va2_gb a2_gb a2_gbx 0
va2_gbase a2_gbx 0 0.7
va2_da drain a2_da 0
va2_db drain a2_db 0
ia2 a2_s 0 0.5u

vdrain drain 0 0.9
vdd vdd 0 {vdd}

.control
* ain
set shift = 0
repeat 4
  alter vain_gb dc = $shift
  op
  let unequal = i(vain_da) - i(vain_db)
  set unequal = "$&unequal"
  let nudged = $shift + 1e-4
  alter vain_gb dc = $&nudged
  op
  let slope = (i(vain_da) - i(vain_db) - $unequal)/1e-4
  let next = $shift - $unequal/slope
  set shift = "$&next"
end
alter vain_gb dc = $shift
op
let dvgs = -1000*$shift
let left = 100*abs(i(vain_da) - i(vain_db))/abs(i(vain_da))
echo "ain_dvgs_mv = $&dvgs"
echo "ain_current_mismatch_pct = $&left"

* a1
set shift = 0
repeat 4
  alter va1_gb dc = $shift
  op
  let unequal = i(va1_da) - i(va1_db)
  set unequal = "$&unequal"
  let nudged = $shift + 1e-4
  alter va1_gb dc = $&nudged
  op
  let slope = (i(va1_da) - i(va1_db) - $unequal)/1e-4
  let next = $shift - $unequal/slope
  set shift = "$&next"
end
alter va1_gb dc = $shift
op
let dvgs = -1000*$shift
let left = 100*abs(i(va1_da) - i(va1_db))/abs(i(va1_da))
echo "a1_dvgs_mv = $&dvgs"
echo "a1_current_mismatch_pct = $&left"

* a2
set shift = 0
repeat 4
  alter va2_gb dc = $shift
  op
  let unequal = i(va2_da) - i(va2_db)
  set unequal = "$&unequal"
  let nudged = $shift + 1e-4
  alter va2_gb dc = $&nudged
  op
  let slope = (i(va2_da) - i(va2_db) - $unequal)/1e-4
  let next = $shift - $unequal/slope
  set shift = "$&next"
end
alter va2_gb dc = $shift
op
let dvgs = -1000*$shift
let left = 100*abs(i(va2_da) - i(va2_db))/abs(i(va2_da))
echo "a2_dvgs_mv = $&dvgs"
echo "a2_current_mismatch_pct = $&left"
.endc
.end
