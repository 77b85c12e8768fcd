stage_levels: whole stage on transistors with the stage_step samples for 20 periods, levels of the floating nodes and the references late in p1
.include stage_drive.inc
.include stage_levels_body.inc
