input pair of A1 at schematic level, 40 mismatch samples at tt and 27 C
.lib cornerMOSlv.lib mos_tt_mismatch
.include pair.spice
.temp 27
xa1 da db ga gb s 0 a1_pair
vga ga 0 0.7
vgb gb gbx 0
vgbase gbx 0 0.7
vda drain da 0
vdb drain db 0
ia s 0 0.5u
vdrain drain 0 0.9

.control
setseed 23
let sample = 0
while sample < 40
  reset
  set shift = 0
  repeat 4
    alter vgb dc = $shift
    op
    let unequal = i(vda) - i(vdb)
    set unequal = "$&unequal"
    let nudged = $shift + 1e-4
    alter vgb dc = $&nudged
    op
    let slope = (i(vda) - i(vdb) - $unequal)/1e-4
    let next = $shift - $unequal/slope
    set shift = "$&next"
  end
  let dvgs = -1000*$shift
  echo "sample_dvgs_mv = $&dvgs"
  let sample = sample + 1
end
.endc
.end
