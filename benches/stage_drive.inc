* supply, bench reference current and 10 MHz clock of the transient benches
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vclk clk_source 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_source clk 50
xstage vdd 0 iref clk vinp vinn outp outn alp_stage

* nominal levels, so the switched-capacitor CMFB starts where it settles
* levels of the tt operating point (ota_open), vcmo is the divider at vdd/2
.param vcmo_nominal={vdd/2} vcmi_nominal=0.574 vbcm_nominal=0.373
.ic v(outp)={vcmo_nominal} v(outn)={vcmo_nominal} v(xstage.xp)={vcmi_nominal} v(xstage.xn)={vcmi_nominal}
.ic v(xstage.vcmfb)={vbcm_nominal} v(xstage.xcmfb.csp_top)={vbcm_nominal} v(xstage.xcmfb.csn_top)={vbcm_nominal}
.ic v(xstage.xsc.c2p_left)={vcmi_nominal} v(xstage.xsc.c2n_left)={vcmi_nominal}
.ic v(xstage.xsc.c2p_right)={vcmo_nominal} v(xstage.xsc.c2n_right)={vcmo_nominal}
.ic v(xstage.xsc.c3p_left)={vcmi_nominal} v(xstage.xsc.c3n_left)={vcmi_nominal}
.option method=gear reltol=1e-4

* phase nets in p1, as the clock starts low, so the clock generator's loops start broken
.ic v(xstage.p1)={vdd} v(xstage.p1b)=0 v(xstage.p1e)={vdd} v(xstage.p1eb)=0 v(xstage.p0)=0 v(xstage.p0b)={vdd}
.ic v(xstage.p2)=0 v(xstage.p2b)={vdd} v(xstage.p2e)=0 v(xstage.p2eb)={vdd}
