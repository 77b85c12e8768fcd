stage_sequence: whole stage on transistors, 12 samples at 10 MS/s with one rail-to-rail packet followed by -FS, sensor through 200 ohm with 1 ns edges
.include stage_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.param vcm={vdd/2}

* The packet takes each input to 40 mV from its rail, 2.5 FS at 1.08 V and 3.1 FS at 1.32 V
.param packet={vdd/2-0.04}

* pattern 0.1 -0.25 0.4 -0.4 0.3 packet -0.4 0.2 -0.35 0.05 0.4 -0.15 V differential
Vsp sensor_p 0 pwl(0 {vcm+0.05} 75n {vcm+0.05} 76n {vcm-0.125} 175n {vcm-0.125} 176n {vcm+0.2} 275n {vcm+0.2} 276n {vcm-0.2} 375n {vcm-0.2} 376n {vcm+0.15} 475n {vcm+0.15} 476n {vcm+packet} 575n {vcm+packet} 576n {vcm-0.2} 675n {vcm-0.2} 676n {vcm+0.1} 775n {vcm+0.1} 776n {vcm-0.175} 875n {vcm-0.175} 876n {vcm+0.025} 975n {vcm+0.025} 976n {vcm+0.2} 1075n {vcm+0.2} 1076n {vcm-0.075})
Vsn sensor_n 0 pwl(0 {vcm-0.05} 75n {vcm-0.05} 76n {vcm+0.125} 175n {vcm+0.125} 176n {vcm-0.2} 275n {vcm-0.2} 276n {vcm+0.2} 375n {vcm+0.2} 376n {vcm-0.15} 475n {vcm-0.15} 476n {vcm-packet} 575n {vcm-packet} 576n {vcm+0.2} 675n {vcm+0.2} 676n {vcm-0.1} 775n {vcm-0.1} 776n {vcm+0.175} 875n {vcm+0.175} 876n {vcm-0.025} 975n {vcm-0.025} 976n {vcm-0.2} 1075n {vcm-0.2} 1076n {vcm+0.075})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p1e)
tran 0.1n 1245n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p1e = v(xstage.p1e)
set wr_singlescale
set wr_vecnames
wrdata stage_sequence.dat vod vid p2 p1e
.endc
.end
