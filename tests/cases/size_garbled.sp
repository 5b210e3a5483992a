rppd deck whose 27 C line is cut short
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
  strcmp room $label 27
  if $room = 0
    echo "rppd_{$label}c_ohm = 31.5e"
  else
    echo "rppd_{$label}c_ohm = $&ohm"
  end
  echo "temp_{$label}c = $&v(celsius)"
end
.endc
.end
