stage_step: whole stage on transistors, -FS, -FS, +FS, -FS samples at 10 MS/s, sensor through 200 ohm with 1 ns edges
.include stage_drive.inc

* 4.45 periods read the steps in periods 2 and 3, and make steady runs 20.45 with --at periods=20.45
.param periods=4.45
.include stage_step_body.inc
