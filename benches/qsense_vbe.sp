qsense vbe difference of the 1x and 8x groups at 2 uA each
xdut a b 0 qsense
ia 0 a 2u
ib 0 b 2u
btemp t 0 v=temper

.control
op
let vbe1_mv = 1000*v(a)
let dvbe_mv = 1000*(v(a) - v(b))
let kelvin = v(t) + 273.15
let hand_mv = 1000*1.380649e-23*kelvin/1.602176634e-19*ln(8)
let dvbe_err_pct = 100*(dvbe_mv - hand_mv)/hand_mv
echo "temp_c = $&v(t)"
echo "vbe1_mv = $&vbe1_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_hand_mv = $&hand_mv"
echo "dvbe_err_pct = $&dvbe_err_pct"
.endc
.end
