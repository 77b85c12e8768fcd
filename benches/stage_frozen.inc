* the stage's blocks with the clock held, series voltage probes and shunt current injectors at the OTA
* inputs and vcmfb pin, on the OTA's side of each break
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vclk clk 0 dc {clock_level}
Vsp sensor_p 0 dc {vdd/2}
Vsn sensor_n 0 dc {vdd/2}
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

xbias iref vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd 0 alp_clkgen
xsc vinp vinn xp xn outp outn vcmi vcmo p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd 0 alp_sc
Vprobep gate_inp xn dc 0 ac {probe_dm/2}
Vproben gate_inn xp dc 0 ac {-probe_dm/2}
Iinjp 0 gate_inp dc 0 ac 0
Iinjn 0 gate_inn dc 0 ac 0
xota gate_inp gate_inn outp outn vcmfb_ota vbtail vbp vbpc vbnc vbn vdd 0 alp_ota
Vprobecm vcmfb_ota vcmfb dc 0 ac {probe_cm}
Iinjcm 0 vcmfb_ota dc 0 ac 0
xcmfb outp outn vcmo vbcm vcmfb p1 p1b p2 p2b vdd 0 alp_cmfb

* DC fixtures, open at ac: x held at vcmi, vcmfb by an ideal common-mode servo
Lxp xp vcmi 1e12
Lxn xn vcmi 1e12
Bservo servo 0 v = v(vbcm) + 20*((v(outp) + v(outn))/2 - v(vcmo))
Lservo servo vcmfb 1e12

* phase nets at the held clock, which the operating point does not find alone at the cold corners
.nodeset v(p2)={clock_level} v(p2b)={vdd-clock_level} v(p2e)={clock_level} v(p2eb)={vdd-clock_level}
.nodeset v(p1)={vdd-clock_level} v(p1b)={clock_level} v(p1e)={vdd-clock_level} v(p1eb)={clock_level}
.nodeset v(p0)=0 v(p0b)={vdd}
