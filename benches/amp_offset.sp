reference amplifiers, input offset at the gate voltage that their bank needs
* Linear sources and more iterations for the first point of each DC
* analysis: with the B-form servo, a reordered extraction failed to converge.
* KLU: both operating points of the extracted amplifiers start by gmin
* stepping, which took 21.7 s a sample with the default solver and 5.6 s
* with KLU, to the same offsets (tt, 27 C, sample 1).
.option klu itl1=400 itl2=400
* An ideal core gives the corner's I_PTAT = dVbe / rptat, I_CTAT = Vbe / rctat
* and the common mode Vbe. The first op measures them, and plain current
* sources then carry them, because ops with current sources that divide node
* voltages converge slowly. Each bank, diode-connected at its current, gives
* the gate voltage that its amplifier must hold. A servo through a 1e9 H
* choke sets the output to that voltage at DC and leaves the loop open for AC.
xq1 qa qa 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq81 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq82 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq83 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq84 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq85 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq86 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq87 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq88 qc qc 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
iqa 0 qa 2u
iqc 0 qc 2u
xrp rp 0 0 rptat
irp 0 rp 1u
xrc rc 0 0 rctat
irc 0 rc 1u

* bank gates at their currents
xsp gp sp_b sp_c sp_d gp vdd vdd mp_ptat
isp gp 0 2u
vsp_b sp_b 0 0.6
vsp_c sp_c 0 0.6
vsp_d sp_d 0 0.6
xsc gc sc_b sc_c gc vdd vdd mp_ctat
isc gc 0 2u
vsc_b sc_b 0 0.6
vsc_c sc_c 0 0.6
vdd vdd 0 {vdd}

* a1: bias I_PTAT / 8 from its own supply, load the bank's gate capacitance
vdd_a1 vdd_a1 0 {vdd}
ia1_bias vdd_a1 a1_bias 0.25u
xa1 a1_p a1_n a1_out a1_bias vdd_a1 0 a1amp
ca1_load a1_out 0 5.4p
va1_cm a1_pdc 0 0.7
va1_p a1_p a1_pdc dc 0 ac 1
la1_choke a1_out a1_slow 1e9
ca1_choke a1_slow 0 1
va1_target a1_target gp 0
ea1_n a1_n a1_nx a1_pdc 0 1
ea1_nx a1_nx 0 a1_slow a1_target 1

* a2: bias I_PTAT / 8 from its own supply, load the bank's gate capacitance
vdd_a2 vdd_a2 0 {vdd}
ia2_bias vdd_a2 a2_bias 0.25u
xa2 a2_p a2_n a2_out a2_bias vdd_a2 0 a2amp
ca2_load a2_out 0 4.1p
va2_cm a2_pdc 0 0.7
va2_p a2_p a2_pdc dc 0 ac 1
la2_choke a2_out a2_slow 1e9
ca2_choke a2_slow 0 1
va2_target a2_target gc 0
ea2_n a2_n a2_nx a2_pdc 0 1
ea2_nx a2_nx 0 a2_slow a2_target 1

.control
* ngspice's transient operating point is left out: an op that needs it
* fails the run instead of giving a figure
optran 1 1 1 0 0 0
* corner currents and Vbe, then fixed sources
op
let iptat = (v(qa) - v(qc))/(v(rp)/1e-6)
let ictat = v(qa)/(v(rc)/1e-6)
let bias = iptat/8
let iptat_ua = iptat*1e6
let vbe = v(qa)
echo "iptat_ua = $&iptat_ua"
set iptat = "$&iptat"
set ictat = "$&ictat"
set bias = "$&bias"
set vbe = "$&vbe"
alter isp dc = $iptat
alter isc dc = $ictat
alter ia1_bias dc = $bias
alter va1_cm dc = $vbe
alter ia2_bias dc = $bias
alter va2_cm dc = $vbe
op
let vos = 1000*(v(a1_p) - v(a1_n))
echo "a1_vos_mv = $&vos"
let vos = 1000*(v(a2_p) - v(a2_n))
echo "a2_vos_mv = $&vos"
.endc
.end
