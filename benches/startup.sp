tsfe start-up: VDD ramped from 0 V in 1 us, outputs held at 0.6 V
* benches/startup.tcl runs this deck in two ngspice runs, split at the
* tran line. The on-state DC solution comes from a DC sweep of VDD from
* 0 V to {vdd} in 5 mV steps, and in finer ones if Newton fails at a point
* (benches/solve.tcl). The transient then ramps VDD from 0 V to {vdd} in
* 1 us and runs 20 us of settling and one 51.2 us conversion (512 periods
* of 10 MHz). benches/startup_post.tcl turns the printed values into
* settle_pct, mean_ua and the mean errors of the conversion.
* VDD's DC value is 0 V, so that the transient starts from the unpowered
* block: with {vdd} there, the transient began from an operating point at
* full supply and VDD stepped to 0 V at its first step.
.option klu method=gear
.csparam at_vdd={vdd}
vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
xdut vdd 0 psrc csrc psnk csnk tsfe
vpsrc psrc 0 0.6
vcsrc csrc 0 0.6
vpsnk psnk 0 0.6
vcsnk csnk 0 0.6

.control
dc vdd 0 $&at_vdd 0.005
let last = length(v(vdd)) - 1
let value = v(vdd)[last]
echo "sweep_end = $&value"
echo "sweep_goal = $&at_vdd"
let value = i(vpsrc)[last]*1e6
echo "dc_iptat_src_ua = $&value"
let value = i(vcsrc)[last]*1e6
echo "dc_ictat_src_ua = $&value"
let value = -i(vpsnk)[last]*1e6
echo "dc_iptat_snk_ua = $&value"
let value = -i(vcsnk)[last]*1e6
echo "dc_ictat_snk_ua = $&value"
tran 20n 72.2u 0 0.2u
meas tran t21_iptat_src find i(vpsrc) at=21u
meas tran t21_ictat_src find i(vcsrc) at=21u
meas tran t21_iptat_snk find i(vpsnk) at=21u
meas tran t21_ictat_snk find i(vcsnk) at=21u
meas tran conv_iptat_src avg i(vpsrc) from=21u to=72.2u
meas tran conv_ictat_src avg i(vcsrc) from=21u to=72.2u
meas tran conv_iptat_snk avg i(vpsnk) from=21u to=72.2u
meas tran conv_ictat_snk avg i(vcsnk) from=21u to=72.2u
meas tran charge integ i(vdd) from=0 to=72.2u
let value = t21_iptat_src*1e6
echo "t21_iptat_src_ua = $&value"
let value = t21_ictat_src*1e6
echo "t21_ictat_src_ua = $&value"
let value = -t21_iptat_snk*1e6
echo "t21_iptat_snk_ua = $&value"
let value = -t21_ictat_snk*1e6
echo "t21_ictat_snk_ua = $&value"
let value = conv_iptat_src*1e6
echo "conv_iptat_src_ua = $&value"
let value = conv_ictat_src*1e6
echo "conv_ictat_src_ua = $&value"
let value = -conv_iptat_snk*1e6
echo "conv_iptat_snk_ua = $&value"
let value = -conv_ictat_snk*1e6
echo "conv_ictat_snk_ua = $&value"
let value = -charge*1e9
echo "charge_nc = $&value"
.endc
.end
