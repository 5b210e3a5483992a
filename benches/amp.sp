reference amplifiers open loop at the gate voltage that their bank needs
* benches/amp.tcl runs this deck twice (solve::warm in benches/solve.tcl):
* the control up to its first op, which writes that op's node voltages,
* and then the whole control with every node set to them, so that no later
* op, AC point or DC sweep starts from the kit's initial voltages.
* The output sweeps add 1e-12 inside db(): where the output stops moving
* the gain reads -240 dB, which fails, instead of voiding the run.
* Linear sources and more iterations for the first point of each DC
* analysis: with the B-form servo, a reordered extraction failed to converge.
* KLU: with the default solver a DC sweep of the common mode lost convergence
* at tt, 90 C and 1.32 V on one build (HBT thermal node NaN at the step from
* one common mode to the next); KLU converged at all 18 points there.
* rshunt of 1e13 ohm: at slow and -40 C the first operating point of the
* extracted amplifiers failed gmin and source stepping and hung in the
* transient fallback; with the shunt it converges (0.1 pA a volt).
.option klu itl1=400 itl2=400 rshunt=1e13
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

* a1 at the gate voltage; it needs 66 dB
op
let vos = 1000*(v(a1_p) - v(a1_n))
let idd = -i(vdd_a1)*1e6
let gate = v(a1_target)
echo "a1_vos_mv = $&vos"
echo "a1_idd_ua = $&idd"
echo "a1_gate_v = $&gate"
set gate = "$&gate"
ac dec 20 0.01 100meg
let gain = db(v(a1_out))
let phase = 180/pi*cph(v(a1_out))
meas ac a1_gain_db find gain at=0.01
meas ac a1_ugf_hz when gain=0
meas ac a1_phase find phase when gain=0
let pm = 180 + a1_phase
echo "a1_pm_deg = $&pm"

* lowest output with the gain still at 66 dB: a DC sweep of the servo's
* target down from the gate voltage, gain as d out / d input
dc va1_target 0 -0.45 -0.005
let out = v(a1_out)
let gain = db(abs(deriv(out)/deriv(v(a1_p) - v(a1_n))) + 1e-12)
let index = 0
let low = out[0]
while index < length(out)
  if gain[index] < 66
    break
  end
  let low = out[index]
  let index = index + 1
end
let margin = 1000*($gate - low)
echo "a1_out_margin_mv = $&margin"

* a2 at the gate voltage; it needs 50 dB
op
let vos = 1000*(v(a2_p) - v(a2_n))
let idd = -i(vdd_a2)*1e6
let gate = v(a2_target)
echo "a2_vos_mv = $&vos"
echo "a2_idd_ua = $&idd"
echo "a2_gate_v = $&gate"
set gate = "$&gate"
ac dec 20 0.01 100meg
let gain = db(v(a2_out))
let phase = 180/pi*cph(v(a2_out))
meas ac a2_gain_db find gain at=0.01
meas ac a2_ugf_hz when gain=0
meas ac a2_phase find phase when gain=0
let pm = 180 + a2_phase
echo "a2_pm_deg = $&pm"

* lowest output with the gain still at 50 dB: a DC sweep of the servo's
* target down from the gate voltage, gain as d out / d input
dc va2_target 0 -0.45 -0.005
let out = v(a2_out)
let gain = db(abs(deriv(out)/deriv(v(a2_p) - v(a2_n))) + 1e-12)
let index = 0
let low = out[0]
while index < length(out)
  if gain[index] < 50
    break
  end
  let low = out[index]
  let index = index + 1
end
let margin = 1000*($gate - low)
echo "a2_out_margin_mv = $&margin"

* least gain over the input common mode from 0.55 to 0.80 V at the gate
* voltage: one ac point at each common mode, both amplifiers in one analysis
* Each point is read in a new empty plot, so that a failed ac leaves nothing
* to read instead of the last point's vectors. A point counts only if its
* gain is finite (abs() < 1000 is false for nan), and a figure is printed
* only if all six points count.
* cm gain begin
set a1_least = 1000
set a2_least = 1000
set a1_points = 0
set a2_points = 0
foreach cm 0.55 0.60 0.65 0.70 0.75 0.80
  alter va1_cm dc = $cm
  alter va2_cm dc = $cm
  setplot new
  ac lin 1 0.01 0.01
  let a1_gain = db(v(a1_out)/(v(a1_p) - v(a1_n)))
  let a2_gain = db(v(a2_out)/(v(a2_p) - v(a2_n)))
  if a1_gain < $a1_least
    set a1_least = "$&a1_gain"
  end
  if a2_gain < $a2_least
    set a2_least = "$&a2_gain"
  end
  if abs(a1_gain) < 1000
    let count = $a1_points + 1
    set a1_points = "$&count"
  end
  if abs(a2_gain) < 1000
    let count = $a2_points + 1
    set a2_points = "$&count"
  end
end
alter va1_cm dc = $vbe
alter va2_cm dc = $vbe
if $a1_points = 6
  echo "a1_gain_cm_db = $a1_least"
end
if $a2_points = 6
  echo "a2_gain_cm_db = $a2_least"
end
* cm gain end
.endc
.end
