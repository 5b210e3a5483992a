# miller_factor: Cc of 1.5 gm1 C_load / gm6 gave 53 to 64 degrees into the
# bank's gate in the amp bench. nulling_factor: 1.4 / gm6 puts the zero in
# the left half-plane, 11 degrees better than 1 / gm6 for A1.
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
    sink_bias_ptat_segments 10
    sink_bias_ctat_segments 23

    a1_pair_w 20
    a1_pair_l 14
    a2_pair_w 8
    a2_pair_l 4
    pair_current_ua 0.25
    startup_ua 0.3

    bias_fraction 0.125
    bias_unit_w 2
    a1_bias_unit_l 32
    a2_bias_unit_l 16
    a1_tail 2
    a1_stage 2
    a1_load_w 6
    a1_load_l 6
    a1_load_fingers 2
    a1_load_pf 5.4
    a2_tail 0.5
    a2_stage 2
    a2_load_w 4
    a2_load_l 4
    a2_load_fingers 1
    a2_load_pf 4.1

    miller_factor 1.5
    nulling_factor 1.4
    nulling_segments 37
    nulling_tolerance_pct 10

    supply_budget_ua 25
    amplifier_budget_ua 2.0
    unit_sigma_budget_pct 0.18
    a1_offset_target_mv 0.5
    a2_offset_target_mv 2
    count_floor 32
    count_ceiling 480
    cycles 512

    res_dummies 2
    mirror_dummies 1
    pair_dummies 1
}
