stage_step: whole stage on transistors, -FS, -FS, +FS, -FS samples at 10 MS/s, sensor through 200 ohm with 1 ns edges
.include stage_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_stage.spice
.param vcm={vdd/2}

* sensor, one sample every 100 ns, changed in the middle of p2
Vsp sensor_p 0 pwl(0 {vcm-0.2} 75n {vcm-0.2} 76n {vcm-0.2} 175n {vcm-0.2} 176n {vcm+0.2} 275n {vcm+0.2} 276n {vcm-0.2})
Vsn sensor_n 0 pwl(0 {vcm+0.2} 75n {vcm+0.2} 76n {vcm+0.2} 175n {vcm+0.2} 176n {vcm-0.2} 275n {vcm-0.2} 276n {vcm+0.2})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1
save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p2e) v(xstage.p1e) i(vdd) v(xstage.xp) v(xstage.xn) v(xstage.xota.n1) v(xstage.xota.n2)
tran 0.1n 445n

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p2e = v(xstage.p2e)
let p1e = v(xstage.p1e)
let idd = -i(vdd)
let xcm = (v(xstage.xp) + v(xstage.xn))/2
let fold1 = v(xstage.xota.n1)
let fold2 = v(xstage.xota.n2)
set wr_singlescale
set wr_vecnames
wrdata stage_step.dat vod vid p2 p2e p1e idd xcm fold1 fold2
.endc
.end
