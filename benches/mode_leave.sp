mode_leave: whole stage with the controller's gates leaving the low-power setting, lp falls first and the clock returns to 10 MHz once valid has fallen
.include lp_stage_levels.inc
.include mode_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.include ../spice/alp_stage.spice
.param vcm={vdd/2}

* settled in the low-power setting: both synchronizers and lp_bias at 1, the blanking count done, valid high
.param ctrl_reset_sync=3 ctrl_lp_sync=3 ctrl_lp_bias=1 ctrl_count=7 ctrl_valid=1

* lp falls in p1, so lp_bias moves and valid falls at the fourth falling edge, at 750 ns. The clock
* runs at 5 MHz until then and at 10 MHz from the next rising edge, 800 ns, which gives the full
* setting the shortest blanking in time.
Vlp lp 0 pwl(0 {vdd} 170n {vdd} 171n 0)
Vclkslow clk_source clk_fast pulse(0 {vdd} 49.75n 0.5n 0.5n 99.5n 200n 4)
Vclkfast clk_fast 0 pulse(0 {vdd} 799.75n 0.5n 0.5n 49.5n 100n)

* pattern 0.1 0.4 -0.4 0.4 -0.4 0.4 -0.35 0.15 -0.4 0.25 -0.4 0.4 -0.4 V differential, each value changed in the middle of a p2
Vsp sensor_p 0 pwl(0n {vcm+0.05} 100n {vcm+0.05} 101n {vcm+0.2} 300n {vcm+0.2} 301n {vcm-0.2} 500n {vcm-0.2} 501n {vcm+0.2} 700n {vcm+0.2} 701n {vcm-0.2} 825n {vcm-0.2} 826n {vcm+0.2} 925n {vcm+0.2} 926n {vcm-0.175} 1025n {vcm-0.175} 1026n {vcm+0.075} 1125n {vcm+0.075} 1126n {vcm-0.2} 1225n {vcm-0.2} 1226n {vcm+0.125} 1325n {vcm+0.125} 1326n {vcm-0.2} 1425n {vcm-0.2} 1426n {vcm+0.2} 1525n {vcm+0.2} 1526n {vcm-0.2})
Vsn sensor_n 0 pwl(0n {vcm-0.05} 100n {vcm-0.05} 101n {vcm-0.2} 300n {vcm-0.2} 301n {vcm+0.2} 500n {vcm+0.2} 501n {vcm-0.2} 700n {vcm-0.2} 701n {vcm+0.2} 825n {vcm+0.2} 826n {vcm-0.2} 925n {vcm-0.2} 926n {vcm+0.175} 1025n {vcm+0.175} 1026n {vcm-0.075} 1125n {vcm-0.075} 1126n {vcm+0.2} 1225n {vcm+0.2} 1226n {vcm-0.125} 1325n {vcm-0.125} 1326n {vcm+0.2} 1425n {vcm+0.2} 1426n {vcm-0.2} 1525n {vcm-0.2} 1526n {vcm+0.2})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.xcore.p2) v(xstage.xcore.p1e) v(valid)
tran 0.2n 1702n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.xcore.p2)
let p1e = v(xstage.xcore.p1e)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata mode_leave.dat vod vid p2 p1e valid
.endc
.end
