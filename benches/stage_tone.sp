stage_tone: whole stage on transistors, a 0.8 Vpp differential tone near Nyquist sampled coherently at 10 MS/s, sensor through 200 ohm
.include stage_drive.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.param vcm={vdd/2}

* tone_bin cycles in tone_samples clock periods, after warmup periods
.param tone_samples=32 tone_bin=15 warmup=4
.param tone_freq={tone_bin/tone_samples*10meg}
Vsp sensor_p 0 sin({vcm} 0.2 {tone_freq})
Vsn sensor_n 0 sin({vcm} -0.2 {tone_freq})
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200
.tran 0.1n {(warmup+tone_samples)*100n+45n}

.control
set num_threads=1

* .param cannot read the temperature, so the corner's starting levels are picked here and the deck is read again
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(vinp) v(vinn) v(xstage.p2) v(xstage.p1e)
run

let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let p2 = v(xstage.p2)
let p1e = v(xstage.p1e)
set wr_singlescale
set wr_vecnames
wrdata stage_tone.dat vod vid p2 p1e
.endc
.end
