stand-in amplifiers whose outputs are not named as in benches/amp.sp
* The servos close through a1_output and a2_output, so that no a1_out or
* a2_out vector exists for the common-mode gain lines to read.
ba1 a1_output 0 v = 2000*(v(a1_p) - v(a1_n))
ca1_load a1_output 0 5.4p
va1_cm a1_pdc 0 0.7
va1_p a1_p a1_pdc dc 0 ac 1
la1_choke a1_output a1_slow 1e9
ca1_choke a1_slow 0 1
va1_target a1_target gp 0
vgp gp 0 0.49
ea1_n a1_n a1_nx a1_pdc 0 1
ea1_nx a1_nx 0 a1_slow a1_target 1

ba2 a2_output 0 v = 2000*(v(a2_p) - v(a2_n))
ca2_load a2_output 0 4.1p
va2_cm a2_pdc 0 0.7
va2_p a2_p a2_pdc dc 0 ac 1
la2_choke a2_output a2_slow 1e9
ca2_choke a2_slow 0 1
va2_target a2_target gc 0
vgc gc 0 0.49
ea2_n a2_n a2_nx a2_pdc 0 1
ea2_nx a2_nx 0 a2_slow a2_target 1

.control
set vbe = 0.7

* vectors of the block's names in an older plot, which must not be read
op
let a1_gain = 100
let a2_gain = 100
BLOCK
.endc
.end
