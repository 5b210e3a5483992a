resistance of one rppd segment against temperature
.include setup.spice
xr top 0 0 rppd w={rppd_w} l={rppd_l}
itop 0 top 2u
btemp celsius 0 v=temper

.control
foreach label m40 27 90
  set celsius = $label
  strcmp cold $label m40
  if $cold = 0
    set celsius = -40
  end
  option temp = $celsius
  op
  let ohm = v(top)/2e-6
  echo "rppd_{$label}c_ohm = $&ohm"
  echo "temp_{$label}c = $&v(celsius)"
end
.endc
.end
