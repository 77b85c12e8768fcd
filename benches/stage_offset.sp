stage_offset: whole stage on transistors with the sample's mismatch, a zero sample then 0.2 V, sensor through 200 ohm with 1 ns edges
.include stage_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.param vcm={vdd/2}

* The run starts from the corner's stored levels, so its first p2 is already a steady sample
Vsp sensor_p 0 pwl(0 {vcm} 75n {vcm} 76n {vcm+0.1})
Vsn sensor_n 0 pwl(0 {vcm} 75n {vcm} 76n {vcm-0.1})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p2e) v(xstage.p1e)
tran 0.2n 210n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p2e = v(xstage.p2e)
let p1e = v(xstage.p1e)
set wr_singlescale
set wr_vecnames
wrdata stage_offset.dat vod vid p2 p2e p1e
.endc
.end
