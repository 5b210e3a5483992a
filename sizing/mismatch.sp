gate-voltage difference of two diode-connected lv MOS fingers, 40 mismatch samples at 27 C
.include setup.spice
.temp 27
xna na na 0 0 sg13_lv_nmos w={a1_finger_w} l={a1_l} ng=1
xnb nb nb 0 0 sg13_lv_nmos w={a1_finger_w} l={a1_l} ng=1
ina 0 na 125n
inb 0 nb 125n
xpa pa pa 0 0 sg13_lv_pmos w={bank_finger_w} l={source_l} ng=1
xpb pb pb 0 0 sg13_lv_pmos w={bank_finger_w} l={source_l} ng=1
ipa pa 0 1u
ipb pb 0 1u
btemp celsius 0 v=temper
.nodeset v(na)=0.15 v(nb)=0.15 v(pa)=-0.7 v(pb)=-0.7

.control
setseed 29
let sample = 0
while sample < 40
  reset
  op
  let nmos = 1000*(v(na) - v(nb))
  let pmos = 1000*(v(pb) - v(pa))
  echo "nmos_dvgs_mv = $&nmos"
  echo "pmos_dvgs_mv = $&pmos"
  echo "sample_temp_c = $&v(celsius)"
  let sample = sample + 1
end
.endc
.end
