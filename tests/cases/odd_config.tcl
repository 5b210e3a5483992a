set odd_config {rppd_w 1.0 rppd_l}
