tsfe operating point and VDD sweep, every output held at 0.6 V
* benches/dc.tcl runs this deck: the DC sweep of VDD from 0 V follows the
* block through its start-up, in 5 mV steps and again in finer ones if
* Newton fails at a point (benches/solve.tcl). The sweep prints the block
* at every 20 mV from 1.14 to 1.32 V, and the figures at {vdd} and the line
* regulation come from those points (benches/dc_post.tcl).
* rshunt (1e13 ohm, 60 fA at 0.6 V) and gmin 1e-13: without them 8 of 360
* mismatch samples at slow, -40 C failed to converge at a sweep point.
* pivrel 0.003 against ngspice's 1e-3: with the default, the first 5 mV
* sweep failed on 31 of the 43 points at slow and -40 C of the CI run of
* d996826 (21 stopped between 0.96 and 1.13 V) and each went on to slower
* tries; with 0.003 it failed on 10 of 37 of those points, and 36 points at
* all nine corner temperatures took 39,742 Newton iterations against 41,166.
.option klu rshunt=1e13 gmin=1e-13 pivrel=0.003
.csparam at_vdd={vdd}
vdd vdd 0 1.2
xdut vdd 0 psrc csrc psnk csnk tsfe
vpsrc psrc 0 0.6
vcsrc csrc 0 0.6
vpsnk psnk 0 0.6
vcsnk csnk 0 0.6

* replicas of the start-up injectors of tsfe_core at the block's su_gate,
* a1_bias and ptat_a voltages carry their off-state current: xleak that of
* xmsu_inj1 (xmsu_inj2 into a2_bias is the same device), xleak3 that of
* xmsu_inj3 into ptat_a
erg leak_g 0 xdut.su_gate 0 1
erd leak_dx 0 xdut.a1_bias 0 1
vleak leak_d leak_dx 0
xleak leak_d leak_g vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1
erd3 leak3_dx 0 xdut.ptat_a 0 1
vleak3 leak3_d leak3_dx 0
xleak3 leak3_d leak_g vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1

.control
dc vdd 0 1.32 0.005
let last = length(v(vdd)) - 1
let value = v(vdd)[last]
echo "sweep_end = $&value"
echo "sweep_goal = 1.32"
* stop when a probed net is missing: an E source would make it afresh and rshunt hold it at 0 V
foreach net ptat_a ptat_b ctat_b su_gate a1_bias
  let level = 0
  let level = vecmax(abs(v(xdut.$net)))
  if level = 0
    echo "Error: tsfe has no net $net"
    quit 1
  end
end
let ips = i(vpsrc)*1e6
let ics = i(vcsrc)*1e6
let ipk = -i(vpsnk)*1e6
let ick = -i(vcsnk)*1e6
let idd = -i(vdd)*1e6
let pvos = 1000*(v(xdut.ptat_b) - v(xdut.ptat_a))
let cvos = 1000*(v(xdut.ctat_b) - v(xdut.ptat_a))
let su = 1000*(v(vdd) - v(xdut.su_gate))
let leak = (2*i(vleak) + i(vleak3))*1e9
let vbe = v(xdut.ptat_a)
let sweep = v(vdd)
echo "at_vdd = $&at_vdd"
* every 20 mV from 1.14 V, whatever the step
let step = sweep[1] - sweep[0]
let index = floor(1.14/step + 0.5)
let stride = floor(0.02/step + 0.5)
while index <= last
  let value = sweep[index]
  echo "sweep_vdd = $&value"
  let value = ips[index]
  echo "sweep_iptat_src_ua = $&value"
  let value = ics[index]
  echo "sweep_ictat_src_ua = $&value"
  let value = ipk[index]
  echo "sweep_iptat_snk_ua = $&value"
  let value = ick[index]
  echo "sweep_ictat_snk_ua = $&value"
  let value = idd[index]
  echo "sweep_idd_ua = $&value"
  let value = 100*ipk[index]/ips[index]
  echo "sweep_ptat_ratio_pct = $&value"
  let value = 100*ick[index]/ics[index]
  echo "sweep_ctat_ratio_pct = $&value"
  let value = pvos[index]
  echo "sweep_ptat_vos_mv = $&value"
  let value = cvos[index]
  echo "sweep_ctat_vos_mv = $&value"
  let value = su[index]
  echo "sweep_su_vsg_mv = $&value"
  let value = leak[index]
  echo "sweep_su_leak_na = $&value"
  let value = vbe[index]
  echo "sweep_vbe_v = $&value"
  let index = index + stride
end
.endc
.end
