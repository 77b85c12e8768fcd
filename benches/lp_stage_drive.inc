* low-power setting: 5 MHz clock, lp_bias high, the setting's own starting levels
* The step comes a period earlier than in the full setting, because a 5 MHz period costs twice the CPU time
* and the amplification phase is long enough that one period from the starting levels settles the stage.
* The largest time step is 0.2 ns, twice the full setting's, as the OTA settles about half as fast. At tt it
* moved settling by 0.06 ns and the held error by 2 uV, and saved a quarter of the run time.
.param clock_period=200n step_period=1 time_step=0.2n
xtie lp_bias vdd 0 sg13g2_tiehi
.include lp_stage_levels.inc
.include stage_drive_body.inc
