.include stage_frozen.inc
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.param clock_level={vdd} probe_dm=1 probe_cm=0

* Each loop takes two ac runs at the same break, y on the OTA side and x on the network side:
*   voltage injection  Tv = -v(x)/v(y)
*   current injection  Ti = i(into x)/i(into y)
*   loop gain          T = (Tv Ti - 1)/(Tv + Ti + 2)
* which holds whatever the impedances on the two sides (Middlebrook's double injection). The
* vcmfb break needs it: the sink gates load the node harder than the sense capacitors drive it.
* The band starts at 100 kHz. The stage is reset every period, and below that, junction leakage on x
* at 125 C bends the loop gain of the frozen stage, which no sampled signal sees.
* Runs ac1 to ac6 are p2 differential, p2 common mode and p1 differential, voltage then current.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* differential loop in p2
ac dec 40 100k 10g
let tv = -(v(xn) - v(xp))/(v(gate_inp) - v(gate_inn))
alter vprobep acmag=0
alter vproben acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 40 100k 10g
let ix = i(vprobep) - i(vproben)
let ti = ix/(1 - ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_p2.dat t_re t_im

* common-mode loop in p2
alter iinjp acmag=0
alter iinjn acmag=0
alter vprobecm acmag=1
ac dec 40 100k 10g
let tv = -v(vcmfb)/v(vcmfb_ota)
alter vprobecm acmag=0
alter iinjcm acmag=1
ac dec 40 100k 10g
let ix = i(vprobecm)
let ti = ix/(1 - ix)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_cm.dat t_re t_im

* differential loop in p1, feedback through C3
alter iinjcm acmag=0
alter vp2 dc=0
alter vp2e dc=0
alter vp2b dc=$supply
alter vp2eb dc=$supply
alter vp1 dc=$supply
alter vp1e dc=$supply
alter vp1b dc=0
alter vp1eb dc=0
alter vprobep acmag=0.5
alter vproben acmag=-0.5
ac dec 40 100k 10g
let tv = -(v(xn) - v(xp))/(v(gate_inp) - v(gate_inn))
alter vprobep acmag=0
alter vproben acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 40 100k 10g
let ix = i(vprobep) - i(vproben)
let ti = ix/(1 - ix)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_hold.dat t_re t_im
.endc
.end
