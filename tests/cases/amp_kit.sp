reference amplifiers on the kit's models at tt, 27 C and 1.2 V, gain over the common mode by two methods
* The ideal core and the banks of benches/amp.sp are replaced by that
* bench's own figures at tt, 27 C and 1.2 V: bias I_PTAT / 8, the gate
* voltages of the PTAT and CTAT banks, and Vbe. Amplifiers, loads and servos
* are as in the bench.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include a1_pair.spice
.include a2_pair.spice
.include a1amp.spice
.include a2amp.spice
.temp 27
.option klu itl1=400 itl2=400

vdd_a1 vdd_a1 0 1.2
ia1_bias vdd_a1 a1_bias 0.27299516u
xa1 a1_p a1_n a1_out a1_bias vdd_a1 0 a1amp
ca1_load a1_out 0 5.4p
va1_cm a1_pdc 0 0.68372123
va1_p a1_p a1_pdc dc 0 ac 1
la1_choke a1_out a1_slow 1e9
ca1_choke a1_slow 0 1
va1_target a1_target gp 0
vgp gp 0 0.49320179
ea1_n a1_n a1_nx a1_pdc 0 1
ea1_nx a1_nx 0 a1_slow a1_target 1

vdd_a2 vdd_a2 0 1.2
ia2_bias vdd_a2 a2_bias 0.27299516u
xa2 a2_p a2_n a2_out a2_bias vdd_a2 0 a2amp
ca2_load a2_out 0 4.1p
va2_cm a2_pdc 0 0.68372123
va2_p a2_p a2_pdc dc 0 ac 1
la2_choke a2_out a2_slow 1e9
ca2_choke a2_slow 0 1
va2_target a2_target gc 0
vgc gc 0 0.49448597
ea2_n a2_n a2_nx a2_pdc 0 1
ea2_nx a2_nx 0 a2_slow a2_target 1

.control
set vbe = 0.68372123
BLOCK

* second method: two ops at each common mode with the servo's target 20 mV
* either side of the gate voltage, gain as d out / d input, tight tolerances.
* A vntol under 1e-7 V sends some ops to ngspice's fallbacks, down to the
* transient op, which cannot settle the 1 F servo and so gives a wrong point.
* The output swing is printed so that such a point is caught.
option reltol=1e-6 vntol=1e-7 abstol=1e-13
foreach cm 0.55 0.60 0.65 0.70 0.75 0.80
  alter va1_cm dc = $cm
  alter va2_cm dc = $cm
  alter va1_target dc = -0.02
  alter va2_target dc = -0.02
  op
  set low = $curplot
  alter va1_target dc = 0.02
  alter va2_target dc = 0.02
  op
  let a1 = db((v(a1_out) - {$low}.v(a1_out))/(v(a1_p) - v(a1_n) - {$low}.v(a1_p) + {$low}.v(a1_n)))
  let a2 = db((v(a2_out) - {$low}.v(a2_out))/(v(a2_p) - v(a2_n) - {$low}.v(a2_p) + {$low}.v(a2_n)))
  let swing1 = 1000*(v(a1_out) - {$low}.v(a1_out))
  let swing2 = 1000*(v(a2_out) - {$low}.v(a2_out))
  echo "step $cm $&a1 $&a2 $&swing1 $&swing2"
end
.endc
.end
