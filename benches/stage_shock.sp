stage_shock: whole stage on transistors, a normal sample, a rail-to-rail packet, -FS and +FS at 10 MS/s, sensor through 200 ohm with 1 ns edges
.include stage_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.param vcm={vdd/2}

* The packet takes each input to 40 mV from its rail, 2.5 FS at 1.08 V and 3.1 FS at 1.32 V
.param packet={vdd/2-0.04}

* samples 0.1 packet -0.4 0.4 V differential
Vsp sensor_p 0 pwl(0 {vcm+0.05} 75n {vcm+0.05} 76n {vcm+packet} 175n {vcm+packet} 176n {vcm-0.2} 275n {vcm-0.2} 276n {vcm+0.2})
Vsn sensor_n 0 pwl(0 {vcm-0.05} 75n {vcm-0.05} 76n {vcm-packet} 175n {vcm-packet} 176n {vcm+0.2} 275n {vcm+0.2} 276n {vcm-0.2})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p1e)
tran 0.1n 448n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p1e = v(xstage.p1e)
set wr_singlescale
set wr_vecnames
wrdata stage_shock.dat vod vid p2 p1e
.endc
.end
