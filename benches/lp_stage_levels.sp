lp_stage_levels: stage_levels in the low-power setting at 5 MS/s, levels of the floating nodes and the references late in p1
.include lp_stage_drive.inc
.include stage_levels_body.inc
