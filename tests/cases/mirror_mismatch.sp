ptat source bank at schematic level, 40 mismatch samples at tt and 27 C
.lib cornerMOSlv.lib mos_tt_mismatch
.include bank.spice
xsp a b c d g vdd vdd mp_ptat
eg g 0 a 0 1
ia a 0 2u
ec cx 0 a 0 1
vc c cx 0
eb bx 0 a 0 1
vb b bx 0
ed dx 0 a 0 1
vd d dx 0
vdd vdd 0 1.2

.control
set temp = 27
setseed 17
let k = 0
while k < 40
  reset
  op
  let ratio = 100*i(vc)/2e-6
  echo "sample_ratio_pct = $&ratio"
  let k = k + 1
end
.endc
.end
