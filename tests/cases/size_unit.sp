gm/ID of one finger of the derived source and sink units at I_PTAT, typical, -40 C
.lib cornerMOSlv.lib mos_tt
.include unit.spice
.temp -40
xsource source_d source_d 0 0 sg13_lv_pmos w={source_finger_w} l={source_l} ng=1
isource source_d 0 {finger_current}
xsink sink_d sink_d 0 0 sg13_lv_nmos w={sink_finger_w} l={sink_l} ng=1
isink 0 sink_d {finger_current}
.nodeset v(source_d)=-0.7 v(sink_d)=0.4

.control
op
let source = @n.xsource.nsg13_lv_pmos[gm]/abs(@n.xsource.nsg13_lv_pmos[ids])
let sink = @n.xsink.nsg13_lv_nmos[gm]/abs(@n.xsink.nsg13_lv_nmos[ids])
echo "source_gm_id = $&source"
echo "sink_gm_id = $&sink"
.endc
.end
