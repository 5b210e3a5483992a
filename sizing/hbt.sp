Vbe of one npn13G2 unit and of eight in parallel against current and temperature
.include setup.spice
xq1 one one 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
ione 0 one 2u
xq8a eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8b eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8c eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8d eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8e eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8f eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8g eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq8h eight eight 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
ieight 0 eight 2u
btemp celsius 0 v=temper

.control
foreach label m40 27 90
  set celsius = $label
  strcmp cold $label m40
  if $cold = 0
    set celsius = -40
  end
  option temp = $celsius

  * the core runs at I_PTAT, so the points around 2 uA are kept for interpolation
  foreach na 1000 2000 4000
    alter ione dc = $na*1e-9
    alter ieight dc = $na*1e-9
    op
    echo "vbe1_{$label}c_{$na}na = $&v(one)"
    echo "vbe8_{$label}c_{$na}na = $&v(eight)"
  end
  echo "temp_{$label}c = $&v(celsius)"
end
.endc
.end
