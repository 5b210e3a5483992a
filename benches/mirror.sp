mirror banks with 2 uA into the reference unit and every output drain at the reference drain voltage
* client's bank, reference DA diode-connected by a wire
xmp mp_a mp_b mp_c mp_d mp_a vdd vdd mp
imp mp_a 0 2u
emp_b mp_bx 0 mp_a 0 1
vmp_b mp_b mp_bx 0
emp_c mp_cx 0 mp_a 0 1
vmp_c mp_c mp_cx 0
emp_d mp_dx 0 mp_a 0 1
vmp_d mp_d mp_dx 0

* The banks of the block have their gate driven from the reference drain
* through a buffer, which supplies the bank's gate leakage as the block's
* gate drivers will (about 0.2 % of 2 uA for a bank at fast, 90 C).

* ptat source bank, core leg A is the reference
xsp sp_a sp_b sp_c sp_d sp_g vdd vdd mp_ptat
esp_g sp_gx 0 sp_a 0 1
vsp_g sp_gx sp_g 0
isp sp_a 0 2u
esp_b sp_bx 0 sp_a 0 1
vsp_b sp_b sp_bx 0
esp_c sp_cx 0 sp_a 0 1
vsp_c sp_c sp_cx 0
esp_d sp_dx 0 sp_a 0 1
vsp_d sp_d sp_dx 0

* ctat source bank
xsc sc_a sc_b sc_c sc_g vdd vdd mp_ctat
esc_g sc_gx 0 sc_a 0 1
vsc_g sc_gx sc_g 0
isc sc_a 0 2u
esc_b sc_bx 0 sc_a 0 1
vsc_b sc_b sc_bx 0
esc_c sc_cx 0 sc_a 0 1
vsc_c sc_c sc_cx 0

* sink banks: wide-swing cascode, gate on the reference cascode drain and
* cascode gate 0.1 V above it
xnp np_a np_b np_g np_cg 0 0 mn_ptat
enp_g np_gx 0 np_a 0 1
vnp_g np_gx np_g 0
bnp_cg np_cg 0 v=v(np_a)+0.1
inp vdd np_a 2u
enp_b np_bx 0 np_a 0 1
vnp_b np_bx np_b 0

xnc nc_a nc_b nc_g nc_cg 0 0 mn_ctat
enc_g nc_gx 0 nc_a 0 1
vnc_g nc_gx nc_g 0
bnc_cg nc_cg 0 v=v(nc_a)+0.1
inc vdd nc_a 2u
enc_b nc_bx 0 nc_a 0 1
vnc_b nc_bx nc_b 0

vdd vdd 0 {vdd}

.control
op
let iref = 2e-6

* client's bank
let ratio = 100*i(vmp_b)/iref
let err = ratio - 100
echo "mp_b_ratio_pct = $&ratio"
echo "mp_err_pct = $&err"
let ratio = 100*i(vmp_c)/iref
let err = ratio - 100
echo "mp_c_ratio_pct = $&ratio"
echo "mp_err_pct = $&err"
let ratio = 100*i(vmp_d)/iref
let err = ratio - 100
echo "mp_d_ratio_pct = $&ratio"
echo "mp_err_pct = $&err"

* ptat source bank
let ratio = 100*i(vsp_b)/iref
let err = ratio - 100
echo "src_ptat_b_ratio_pct = $&ratio"
echo "src_ptat_err_pct = $&err"
let ratio = 100*i(vsp_c)/iref
let err = ratio - 100
echo "src_ptat_c_ratio_pct = $&ratio"
echo "src_ptat_err_pct = $&err"
let ratio = 100*i(vsp_d)/iref
let err = ratio - 100
echo "src_ptat_d_ratio_pct = $&ratio"
echo "src_ptat_err_pct = $&err"

* ctat source bank
let ratio = 100*i(vsc_b)/iref
let err = ratio - 100
echo "src_ctat_b_ratio_pct = $&ratio"
echo "src_ctat_err_pct = $&err"
let ratio = 100*i(vsc_c)/iref
let err = ratio - 100
echo "src_ctat_c_ratio_pct = $&ratio"
echo "src_ctat_err_pct = $&err"

* ptat sink bank
let ratio = 100*i(vnp_b)/iref
let err = ratio - 100
echo "snk_ptat_b_ratio_pct = $&ratio"
echo "snk_ptat_err_pct = $&err"

* ctat sink bank
let ratio = 100*i(vnc_b)/iref
let err = ratio - 100
echo "snk_ctat_b_ratio_pct = $&ratio"
echo "snk_ctat_err_pct = $&err"

* gate leakage of each bank against the reference current
let leak = 100*abs(i(vsp_g))/iref
echo "src_ptat_gate_leak_pct = $&leak"
let leak = 100*abs(i(vsc_g))/iref
echo "src_ctat_gate_leak_pct = $&leak"
let leak = 100*abs(i(vnp_g))/iref
echo "snk_ptat_gate_leak_pct = $&leak"
let leak = 100*abs(i(vnc_g))/iref
echo "snk_ctat_gate_leak_pct = $&leak"
.endc
.end
