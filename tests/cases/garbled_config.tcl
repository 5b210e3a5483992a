set garbled_config {
    rppd_w 1.0
    rppd_l 12
    rptat_segments 8
