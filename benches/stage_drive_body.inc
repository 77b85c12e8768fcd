* supply, bench reference current and clock of the transient benches
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vclk clk_source 0 pulse(0 {vdd} {clock_period/2-0.25n} 0.5n 0.5n {clock_period/2-0.5n} {clock_period})
Rclk clk_source clk 50
xstage vdd 0 iref clk lp_bias vinp vinn outp outn alp_core
* Newton needs more than its default 100 iterations for the operating point at slow_cold from some
* starting levels, and the gmin and source stepping that follow then fail
.option method=gear reltol=1e-4 itl1=500

* starting levels
* At t = 0 the stage is in p1, where closed switches tie every plate to a reference, x or an output,
* so the operating point sets the references and the plates. Only x (with C3's left plate), the
* outputs and vcmfb float at DC. They start at the steady levels of a long run at the corner.
* Without a guess for the references, Newton failed at slow_cold for one start in three, so they
* get a .nodeset, which leaves the operating point itself unchanged.
.ic v(xstage.xp)={start_xcm} v(xstage.xn)={start_xcm}
.ic v(outp)={start_outcm} v(outn)={start_outcm} v(xstage.vcmfb)={start_vcmfb}
.nodeset v(xstage.vcmi)={start_vcmi} v(xstage.vcmo)={start_vcmo} v(xstage.vbcm)={start_vbcm}

* phase nets in p1, as the clock starts low, so the clock generator's loops start broken
.ic v(xstage.p1)={vdd} v(xstage.p1b)=0 v(xstage.p1e)={vdd} v(xstage.p1eb)=0 v(xstage.p0)=0 v(xstage.p0b)={vdd}
.ic v(xstage.p2)=0 v(xstage.p2b)={vdd} v(xstage.p2e)=0 v(xstage.p2eb)={vdd}
