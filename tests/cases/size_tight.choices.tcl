set choices {
    iptat_target_ua 2.2
    rppd_w 1.0
    rppd_l 12
    ctat_ratio_target 1.0

    unit_sigma_target_pct 0.18
    unit_sigma_margin_pct 10
    unit_width_floor 8
    source_l 20
    sink_l 64
    sink_cascode 1

    a1_pair_w 20
    a1_pair_l 14
    a2_pair_w 8
    a2_pair_l 4
    pair_current_ua 0.25

    tail_ua 0.5
    stage_ua 0.5
    bias_ua 0.25
    startup_ua 0.3

    supply_budget_ua 21
    unit_sigma_budget_pct 0.18
    a1_offset_target_mv 0.5
    a2_offset_target_mv 0.9
    count_floor 32
    count_ceiling 480
    cycles 512

    res_dummies 2
    mirror_dummies 1
    pair_dummies 1
}
