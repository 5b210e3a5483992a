gm/ID, VGS and gds of diode-connected lv MOS fingers against drain current
.include setup.spice
xsource source_d source_d 0 0 sg13_lv_pmos w={bank_finger_w} l={source_l} ng=1
isource source_d 0 1u
xsink sink_d sink_d 0 0 sg13_lv_nmos w={bank_finger_w} l={sink_l} ng=1
isink 0 sink_d 1u
xcascode cascode_d cascode_d 0 0 sg13_lv_nmos w={bank_finger_w} l={cascode_l} ng=1
icascode 0 cascode_d 1u
xa1 a1_d a1_d 0 0 sg13_lv_nmos w={a1_finger_w} l={a1_l} ng=1
ia1 0 a1_d 1u
xa2 a2_d a2_d 0 0 sg13_lv_nmos w={a2_finger_w} l={a2_l} ng=1
ia2 0 a2_d 1u
btemp celsius 0 v=temper
.nodeset v(source_d)=-0.7 v(sink_d)=0.5 v(cascode_d)=0.3 v(a1_d)=0.3 v(a2_d)=0.3

.control
foreach label m40 27 90
  set celsius = $label
  strcmp cold $label m40
  if $cold = 0
    set celsius = -40
  end
  option temp = $celsius

  foreach na 50 100 125 250 500 1000 2000 4000 8000
    foreach device source sink cascode a1 a2
      alter i{$device} dc = $na*1e-9
    end
    op

    let gm_id = @n.xsource.nsg13_lv_pmos[gm]/abs(@n.xsource.nsg13_lv_pmos[ids])
    let vgs = -v(source_d)
    let gds = @n.xsource.nsg13_lv_pmos[gds]
    echo "source_{$label}c_{$na}na_gm_id = $&gm_id"
    echo "source_{$label}c_{$na}na_vgs = $&vgs"
    echo "source_{$label}c_{$na}na_gds = $&gds"

    foreach device sink cascode a1 a2
      let gm_id = @n.x{$device}.nsg13_lv_nmos[gm]/abs(@n.x{$device}.nsg13_lv_nmos[ids])
      let vgs = v({$device}_d)
      let gds = @n.x{$device}.nsg13_lv_nmos[gds]
      echo "{$device}_{$label}c_{$na}na_gm_id = $&gm_id"
      echo "{$device}_{$label}c_{$na}na_vgs = $&vgs"
      echo "{$device}_{$label}c_{$na}na_gds = $&gds"
    end
  end
  echo "temp_{$label}c = $&v(celsius)"
end
.endc
.end
