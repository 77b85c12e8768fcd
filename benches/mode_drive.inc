* supply, bench reference current and the whole stage with its controller's gates, for the mode-change benches
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rclk clk_source clk 50
Vrst rst_n 0 {vdd}
xstage vdd 0 iref clk rst_n lp vinp vinn outp outn valid alp_stage
.option method=gear reltol=1e-4 itl1=500

* starting levels, as in stage_drive.inc, one level further down, from the levels file that the deck includes
.ic v(xstage.xcore.xp)={start_xcm} v(xstage.xcore.xn)={start_xcm}
.ic v(outp)={start_outcm} v(outn)={start_outcm} v(xstage.xcore.vcmfb)={start_vcmfb}
.nodeset v(xstage.xcore.vcmi)={start_vcmi} v(xstage.xcore.vcmo)={start_vcmo} v(xstage.xcore.vbcm)={start_vbcm}
.ic v(xstage.xcore.p1)={vdd} v(xstage.xcore.p1b)=0 v(xstage.xcore.p1e)={vdd} v(xstage.xcore.p1eb)=0 v(xstage.xcore.p0)=0 v(xstage.xcore.p0b)={vdd}
.ic v(xstage.xcore.p2)=0 v(xstage.xcore.p2b)={vdd} v(xstage.xcore.p2e)=0 v(xstage.xcore.p2eb)={vdd}

* The controller's registers start where the deck's ctrl_* parameters put them. Both the master
* and the slave latch of each flip-flop are set, since the operating point keeps whatever a latch
* finds first and an .ic on Q alone does not reach them.
.include ../build/logic/alp_ctrl.spice
.include ../build/logic/alp_ctrl_state.inc
