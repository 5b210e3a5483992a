stand-in amplifiers whose operating point fails at a common mode of 0.80 V
* ln() of a negative argument above 0.78 V stops every op there, and so
* the ac point at 0.80 V; the other five points read 2000 and 3000.
ba1 a1_out 0 v = (2000 + 0*ln(0.78 - v(a1_pdc)))*(v(a1_p) - v(a1_n))
ca1_load a1_out 0 5.4p
va1_cm a1_pdc 0 0.7
va1_p a1_p a1_pdc dc 0 ac 1
la1_choke a1_out a1_slow 1e9
ca1_choke a1_slow 0 1
va1_target a1_target gp 0
vgp gp 0 0.49
ea1_n a1_n a1_nx a1_pdc 0 1
ea1_nx a1_nx 0 a1_slow a1_target 1

ba2 a2_out 0 v = 3000*(v(a2_p) - v(a2_n))
ca2_load a2_out 0 4.1p
va2_cm a2_pdc 0 0.7
va2_p a2_p a2_pdc dc 0 ac 1
la2_choke a2_out a2_slow 1e9
ca2_choke a2_slow 0 1
va2_target a2_target gc 0
vgc gc 0 0.49
ea2_n a2_n a2_nx a2_pdc 0 1
ea2_nx a2_nx 0 a2_slow a2_target 1

.control
set vbe = 0.7
BLOCK
.endc
.end
