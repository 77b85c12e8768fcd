lp_stage_loop: stage_loop in the low-power setting, lp_bias held high
xtie lp_bias vdd 0 sg13g2_tiehi
.include stage_loop_body.inc
