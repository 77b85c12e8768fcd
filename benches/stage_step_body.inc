.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.include stage_step_input.inc

.tran {time_step} {periods*clock_period}

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p2e) v(xstage.p1e) i(vdd) v(xstage.xp) v(xstage.xn)
save v(xstage.xota.n1) v(xstage.xota.n2) v(xstage.vbpc) v(xstage.vbnc)
run

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p2e = v(xstage.p2e)
let p1e = v(xstage.p1e)
let idd = -i(vdd)
let xcm = (v(xstage.xp) + v(xstage.xn))/2
let fold1 = v(xstage.xota.n1)
let fold2 = v(xstage.xota.n2)
let outcm = (v(outp) + v(outn))/2
let vbpc = v(xstage.vbpc)
let vbnc = v(xstage.vbnc)
set wr_singlescale
set wr_vecnames
wrdata stage_step.dat vod vid p2 p2e p1e idd xcm fold1 fold2 outcm vbpc vbnc
.endc
.end
