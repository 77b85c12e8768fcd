mode_enter: whole stage with the controller's gates entering the low-power setting, lp rises and the clock slows to 5 MHz late in the blanking
.include stage_levels.inc
.include mode_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.include ../spice/alp_stage.spice
.param vcm={vdd/2}

* settled in the full setting: both synchronizers and lp_bias at 0, the blanking count done, valid high
.param ctrl_reset_sync=3 ctrl_lp_sync=0 ctrl_lp_bias=0 ctrl_count=7 ctrl_valid=1

* lp rises in p1, so lp_bias moves and valid falls at the fourth falling edge, at 400 ns. The clock
* stays at 10 MHz for 11 periods, the shortest blanking in time, and runs at 5 MHz from 1100 ns, so
* that valid rises at the end of a 5 MHz p2 and both samples flagged valid after the change are
* amplified at 5 MHz.
Vlp lp 0 pwl(0 0 120n 0 121n {vdd})
Vclkfast clk_source clk_slow pulse(0 {vdd} 49.75n 0.5n 0.5n 49.5n 100n 11)
Vclkslow clk_slow 0 pulse(0 {vdd} 1199.75n 0.5n 0.5n 99.5n 200n)

* pattern 0.1 0.4 -0.4 0.4 -0.4 0.4 -0.35 0.15 -0.4 0.25 -0.4 0.4 -0.4 V differential, each value changed in the middle of a p2
Vsp sensor_p 0 pwl(0n {vcm+0.05} 75n {vcm+0.05} 76n {vcm+0.2} 175n {vcm+0.2} 176n {vcm-0.2} 275n {vcm-0.2} 276n {vcm+0.2} 375n {vcm+0.2} 376n {vcm-0.2} 475n {vcm-0.2} 476n {vcm+0.2} 575n {vcm+0.2} 576n {vcm-0.175} 675n {vcm-0.175} 676n {vcm+0.075} 775n {vcm+0.075} 776n {vcm-0.2} 875n {vcm-0.2} 876n {vcm+0.125} 975n {vcm+0.125} 976n {vcm-0.2} 1075n {vcm-0.2} 1076n {vcm+0.2} 1250n {vcm+0.2} 1251n {vcm-0.2})
Vsn sensor_n 0 pwl(0n {vcm-0.05} 75n {vcm-0.05} 76n {vcm-0.2} 175n {vcm-0.2} 176n {vcm+0.2} 275n {vcm+0.2} 276n {vcm-0.2} 375n {vcm-0.2} 376n {vcm+0.2} 475n {vcm+0.2} 476n {vcm-0.2} 575n {vcm-0.2} 576n {vcm+0.175} 675n {vcm+0.175} 676n {vcm-0.075} 775n {vcm-0.075} 776n {vcm+0.2} 875n {vcm+0.2} 876n {vcm-0.125} 975n {vcm-0.125} 976n {vcm+0.2} 1075n {vcm+0.2} 1076n {vcm-0.2} 1250n {vcm-0.2} 1251n {vcm+0.2})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.xcore.p2) v(xstage.xcore.p1e) v(valid)
tran 0.2n 1602n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.xcore.p2)
let p1e = v(xstage.xcore.p1e)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata mode_enter.dat vod vid p2 p1e valid
.endc
.end
