lp_stage_step: stage_step in the low-power setting, -FS, +FS, -FS, -FS samples at 5 MS/s, sensor through 200 ohm with 1 ns edges
.include lp_stage_drive.inc

* 3.45 periods read the steps in periods 1 and 2
.param periods=3.45
.include stage_step_body.inc
