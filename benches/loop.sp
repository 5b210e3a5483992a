tsfe loop gain of the PTAT and CTAT loops, broken at each amplifier's output
* tsfe is built from its own subcircuits, tsfe_core, A1 and A2, wired as
* in tsfe, with probes: at each amplifier's output a 0 V source from
* the amplifier's output to the bank gate and a 0 A source into the
* amplifier's output. Two AC runs, one with each source at 1, give the loop
* gain T with the loading of both sides (voltage and current injection).
* The PTAT loop's probe is vpi and ipi, the CTAT loop's vci and ici.
* benches/loop.tcl runs the circuit first with a DC sweep of VDD from 0 V
* (benches/solve.tcl), and then this deck with every node set to the
* sweep's last point, so that the operating point of each AC run is the
* one that the block reaches from power-up. rshunt puts 1e13 ohm (60 fA at
* 0.6 V) from every node to ground.
.option rshunt=1e13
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
op
let value = i(vpsrc)*1e6
echo "op_iptat_ua = $&value"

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
echo "ctat_loop_pm_deg = $&pm"
let value = ctat_ugf
echo "ctat_loop_ugf_hz = $&value"
let value = ctat_dc_gain
echo "ctat_loop_gain_db = $&value"
.endc
.end
