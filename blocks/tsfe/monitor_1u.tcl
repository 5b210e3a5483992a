# First estimate of monitor_1u, before the sizing script exists: 8 x 12 um of
# 1 um rppd gives about 25 kohm and 2.2 uA of PTAT current at 27 C, and 100
# segments (1,200 squares) give a CTAT to PTAT current ratio near 1.0. The
# sizing script will write this file and replace the counts.
set monitor_1u {
    rppd_w 1.0
    rppd_l 12
    rptat_segments 8
    rctat_segments 100
    res_dummies 2
}
