tsfe loop gain of the PTAT and CTAT loops, broken at each amplifier's output
* tsfe is built from its own subcircuits, tsfe_core, A1 and A2, wired as
* in tsfe, with probes: at each amplifier's output a 0 V source from
* the amplifier's output to the bank gate and a 0 A source into the
* amplifier's output. Two AC runs, one with each source at 1, give the loop
* gain T with the loading of both sides (voltage and current injection).
* The PTAT loop's probe is vpi and ipi, the CTAT loop's vci and ici.
* rshunt puts 1e11 ohm (6 pA at 0.6 V) or 1e13 ohm (60 fA) from every
* node to ground. KLU solved the extracted block's operating points about
* three times faster but found none at 5 of 9 points, against 3 of 9 with
* the default solver.
.option rshunt=1e11 noopiter
.csparam at_vdd={vdd}
vdd vdd 0 {vdd}
xcore vdd 0 psrc csrc psnk csnk ptat_a ptat_b ctat_b pgate_p pgate_c a1_bias a2_bias su_gate tsfe_core
xa1 ptat_b ptat_a a1_out a1_bias vdd 0 a1amp
xa2 ctat_b ptat_a a2_out a2_bias vdd 0 a2amp
vpi pgate_p a1_out dc 0 ac 0
ipi 0 a1_out dc 0 ac 0
vci pgate_c a2_out dc 0 ac 0
ici 0 a2_out dc 0 ac 0
vpsrc psrc 0 0.6
vcsrc csrc 0 0.6
vpsnk psnk 0 0.6
vcsnk csnk 0 0.6

.control
* The operating point of the AC runs comes from a plain op. Its sourced
* PTAT output must equal that of a DC sweep of VDD from 0 V within 0.2 %,
* or the margins are void and print as 0. The op runs with ngspice's
* default solver and rshunt at 1e11 ohm, and again at 1e13 ohm if it lands
* on another solution of the DC equations. It skips the plain Newton start
* (noopiter) and begins with gmin stepping, because the first iterations
* from the initial junction voltages sent the HBT thermal nodes to NaN at
* tt and 90 C, and every later method then failed.
* ngspice's transient operating point is left out (a stop time of 0): an
* operating point that needs it is not taken as one, and with the extracted
* amplifiers it took about 8 minutes to fail at each 90 C point.
optran 1 1 1 0 0 0
dc vdd 0 $&at_vdd 0.01
let last = length(v(vdd)) - 1
let ramp = i(vpsrc)[last]
set ramp = "$&ramp"
op
let error = 1
let solved = 0
if length(i(vpsrc)) = 1
  let solved = 1
  let error = abs(i(vpsrc)/$ramp - 1)
end
if error > 0.002
  option rshunt=1e13
  op
  let error = 1
  let solved = 0
  if length(i(vpsrc)) = 1
    let solved = 1
    let error = abs(i(vpsrc)/$ramp - 1)
  end
end
* without an operating point every AC run would fail the same way
if solved = 0
  echo "Error: loop: no operating point, so no loop gain"
  quit 1
end
echo "loop_op_error = $&error"
set error = "$&error"

alter vpi acmag = 1
ac dec 20 1 100meg
set pv = $curplot
alter vpi acmag = 0
alter ipi acmag = 1
ac dec 20 1 100meg
set pj = $curplot
alter ipi acmag = 0
* loop gain begin: PTAT
let vy1 = {$pv}.v(pgate_p)
let vx1 = {$pv}.v(a1_out)
let i1 = -{$pv}.i(vpi)
let v2 = {$pj}.v(a1_out)
let i2 = -{$pj}.i(vpi)
let g = (1 - i2)*vy1/v2 + i1
let hg = (1 - i2)/v2 - g
let zl = v2/i2
let t = hg*zl/(g*zl + 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ptat_ugf when tdb=0
meas ac ptat_phase find tph when tdb=0
meas ac ptat_dc_gain find tdb at=1
let pm = 180 + ptat_phase
* loop gain end
if $error > 0.002
  let pm = 0
end
echo "ptat_loop_pm_deg = $&pm"
let value = ptat_ugf
echo "ptat_loop_ugf_hz = $&value"
let value = ptat_dc_gain
echo "ptat_loop_gain_db = $&value"

alter vci acmag = 1
ac dec 20 1 100meg
set cv = $curplot
alter vci acmag = 0
alter ici acmag = 1
ac dec 20 1 100meg
set ci = $curplot
alter ici acmag = 0
let vy1 = {$cv}.v(pgate_c)
let vx1 = {$cv}.v(a2_out)
let i1 = -{$cv}.i(vci)
let v2 = {$ci}.v(a2_out)
let i2 = -{$ci}.i(vci)
let g = (1 - i2)*vy1/v2 + i1
let hg = (1 - i2)/v2 - g
let zl = v2/i2
let t = hg*zl/(g*zl + 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ctat_ugf when tdb=0
meas ac ctat_phase find tph when tdb=0
meas ac ctat_dc_gain find tdb at=1
let pm = 180 + ctat_phase
if $error > 0.002
  let pm = 0
end
echo "ctat_loop_pm_deg = $&pm"
let value = ctat_ugf
echo "ctat_loop_ugf_hz = $&value"
let value = ctat_dc_gain
echo "ctat_loop_gain_db = $&value"
.endc
.end
