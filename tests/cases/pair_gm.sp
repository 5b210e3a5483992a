gm/ID of one finger of A1's input pair at 0.25 uA a device, tt and 27 C
.lib cornerMOSlv.lib mos_tt
.include pair.spice
.temp 27
xa1 drain drain g g s 0 a1_pair
vg g 0 0.7
ia s 0 0.5u
vdrain drain 0 0.9

.control
op
let gm_id = @n.xa1.xma1.nsg13_lv_nmos[gm]/@n.xa1.xma1.nsg13_lv_nmos[ids]
echo "gm_id = $&gm_id"
.endc
.end
