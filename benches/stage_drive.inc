* full setting: 10 MHz clock, lp_bias low, the setting's own starting levels
.param clock_period=100n step_period=2 time_step=0.1n
xtie lp_bias vdd 0 sg13g2_tielo
.include stage_levels.inc
.include stage_drive_body.inc
