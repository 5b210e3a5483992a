namespace eval pelgrom {}

# A_Vt in V um for which offset_sigma gives the measured sigma in mV, with
# beta, dw and dl kept from the coefficients. It fails where those alone
# already exceed the measured sigma.
proc pelgrom::vt_from_offset {coefficients gm_id finger_w length fingers sigma_mv} {
    foreach value [list $gm_id $finger_w $length $fingers $sigma_mv] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pelgrom: '$value' is not a size, count, gm/ID or sigma above zero"
        }
    }
    set area [expr {$finger_w * $length}]
    set finger [expr {pow($sigma_mv / 1000.0 * $gm_id, 2) * $fingers / 2.0}]
    set rest [expr {pow([dict get $coefficients beta], 2) / $area
        + pow([dict get $coefficients dw] / $finger_w, 2)
        + pow([dict get $coefficients dl] / $length, 2)}]
    if {$finger <= $rest} {
        error "pelgrom: an offset sigma of $sigma_mv mV at gm/ID $gm_id per V is below what beta, dw and dl alone give"
    }
    return [expr {sqrt(($finger - $rest) * $area) / $gm_id}]
}
