gm/ID of one finger of the ptat source bank at 2 uA a unit, tt and 27 C
.lib cornerMOSlv.lib mos_tt
.include bank.spice
xsp a b c d g vdd vdd mp_ptat
eg g 0 a 0 1
ia a 0 2u
eb b 0 a 0 1
ec c 0 a 0 1
ed d 0 a 0 1
vdd vdd 0 1.2

.control
set temp = 27
op
let gm = @n.xsp.xma1.nsg13_lv_pmos[gm]
let ids = @n.xsp.xma1.nsg13_lv_pmos[ids]
let gm_id = gm/abs(ids)
echo "finger_ids_ua = $&ids"
echo "gm_id = $&gm_id"
.endc
.end
