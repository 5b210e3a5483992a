rptat and rctat alone and interleaved at the bias of the references
xptat a1 a2 0 rptat
xctat b1 0 0 rctat
xref c1 c2 d1 0 0 rref
iptat 0 a1 2.2u
vptat a2 0 0.684
ictat 0 b1 2.2u
iref_ptat 0 c1 2.2u
vref_ptat c2 0 0.684
iref_ctat 0 d1 2.2u

.control
let rsh_typ = 260
let ptat_squares = 96
let ctat_squares = 1200
op
let rptat = (v(a1) - v(a2))/2.2e-6
let rctat = v(b1)/2.2e-6
let ref_ptat = (v(c1) - v(c2))/2.2e-6
let ref_ctat = v(d1)/2.2e-6
let hand_ptat = rsh_typ*ptat_squares
let hand_ctat = rsh_typ*ctat_squares
let drawn_ratio = ctat_squares/ptat_squares
let rptat_kohm = rptat/1000
let rctat_kohm = rctat/1000
let rptat_err_pct = 100*(rptat - hand_ptat)/hand_ptat
let rctat_err_pct = 100*(rctat - hand_ctat)/hand_ctat
let ratio_err_pct = 100*(rctat/rptat - drawn_ratio)/drawn_ratio
let ref_ratio_pct = 100*(ref_ctat/ref_ptat)/drawn_ratio
let ref_ratio_err_pct = ref_ratio_pct - 100
echo "rptat_kohm = $&rptat_kohm"
echo "rctat_kohm = $&rctat_kohm"
echo "rptat_err_pct = $&rptat_err_pct"
echo "rctat_err_pct = $&rctat_err_pct"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ref_ratio_pct = $&ref_ratio_pct"
echo "ref_ratio_err_pct = $&ref_ratio_err_pct"
.endc
.end
