stage_startup: whole stage on transistors from every node at zero, supply ramped in 500 ns with the 10 MHz clock running, alternating +-0.2 V samples through 200 ohm
Vdd vdd 0 pwl(0 0 500n {vdd})
Iref 0 iref 20u
Vclk clk_source 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_source clk 50
xstage vdd 0 iref clk lp_bias vinp vinn outp outn alp_core
xtie lp_bias vdd 0 sg13g2_tielo
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.param vcm={vdd/2}
.option method=gear reltol=1e-4

Vsp sensor_p 0 pulse({vcm-0.1} {vcm+0.1} 75n 1n 1n 99n 200n)
Vsn sensor_n 0 pulse({vcm+0.1} {vcm-0.1} 75n 1n 1n 99n 200n)
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vinp) v(vinn) v(xstage.vcmo) v(xstage.p2) v(xstage.p1e)
tran 0.4n 3500n uic

let vsupply = v(vdd)
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let outcm = (v(outp) + v(outn))/2
let vcmo = v(xstage.vcmo)
let p2 = v(xstage.p2)
let p1e = v(xstage.p1e)
set wr_singlescale
set wr_vecnames
wrdata stage_startup.dat vsupply vod vid outcm vcmo p2 p1e
.endc
.end
