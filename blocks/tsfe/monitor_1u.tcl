# First estimate of monitor_1u, before the sizing script exists: 8 x 12 um of
# 1 um rppd gives about 25 kohm and 2.2 uA of PTAT current at 27 C, and 100
# segments (1,200 squares) give a CTAT to PTAT current ratio near 1.0.
# Mirror units are sized for a current sigma of 0.18 % at -40 C with margin:
# PMOS 8/20 at 0.13 % and NMOS 8/64 at 0.16 % by the kit's Pelgrom figures.
# The input pair of A1 is sized for an offset sigma near 0.35 mV at 0.25 uA
# a device, that of A2 for about 1 mV.
# The sizing script will write this file and replace these first estimates.
set monitor_1u {
    rppd_w 1.0
    rppd_l 12
    rptat_segments 8
    rctat_segments 100
    res_dummies 2
    source_w 8
    source_l 20
    sink_w 8
    sink_l 64
    sink_cascode 1
    mirror_dummies 1
    a1_pair_w 20
    a1_pair_l 14
    a2_pair_w 8
    a2_pair_l 4
    pair_dummies 1
}
