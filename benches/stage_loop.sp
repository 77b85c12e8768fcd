stage_loop: stage held in p2 and in p1 by a DC clock, series probes at the OTA inputs and vcmfb pin, floating x held at vcmi and vcmfb by an ideal common-mode servo, both through 1e12 H inductors
.include stage_frozen.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.param clock_level={vdd} probe_dm=1 probe_cm=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential loop in p2
ac dec 40 10k 10g
let vgate = v(gate_inp) - v(gate_inn)
let vreturn = v(xn) - v(xp)
let t_re = real(-vreturn/vgate)
let t_im = imag(-vreturn/vgate)
wrdata loop_p2.dat t_re t_im

* common-mode loop in p2
alter vprobep acmag=0
alter vproben acmag=0
alter vprobecm acmag=1
ac dec 40 10k 10g
let t_re = real(-v(vcmfb)/v(vcmfb_ota))
let t_im = imag(-v(vcmfb)/v(vcmfb_ota))
wrdata loop_cm.dat t_re t_im

* differential loop in p1, feedback through C3
alter vclk dc=0
alter vprobep acmag=0.5
alter vproben acmag=-0.5
alter vprobecm acmag=0
ac dec 40 10k 10g
let vgate = v(gate_inp) - v(gate_inn)
let vreturn = v(xn) - v(xp)
let t_re = real(-vreturn/vgate)
let t_im = imag(-vreturn/vgate)
wrdata loop_hold.dat t_re t_im
.endc
.end
