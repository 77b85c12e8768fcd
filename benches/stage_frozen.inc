* the stage's blocks with the phases held at the rails, series voltage probes and shunt current injectors at the OTA
* inputs and vcmfb pin, on the OTA's side of each break
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vsp sensor_p 0 dc {vdd/2}
Vsn sensor_n 0 dc {vdd/2}
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200

xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias

* phases at the rails, p2 for clock_level = vdd and p1 for 0
Vp2 p2 0 dc {clock_level}
Vp2b p2b 0 dc {vdd-clock_level}
Vp2e p2e 0 dc {clock_level}
Vp2eb p2eb 0 dc {vdd-clock_level}
Vp1 p1 0 dc {vdd-clock_level}
Vp1b p1b 0 dc {clock_level}
Vp1e p1e 0 dc {vdd-clock_level}
Vp1eb p1eb 0 dc {clock_level}
Vp0 p0 0 dc 0
Vp0b p0b 0 dc {vdd}

xsc vinp vinn xp xn outp outn vcmi vcmo p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd 0 alp_sc
Vprobep gate_inp xn dc 0 ac {probe_dm/2}
Vproben gate_inn xp dc 0 ac {-probe_dm/2}
Iinjp 0 gate_inp dc 0 ac 0
Iinjn 0 gate_inn dc 0 ac 0
xota gate_inp gate_inn outp outn vcmfb_ota vbtail vbp vbpc vbnc vbn vdd 0 vdd alp_ota
Vprobecm vcmfb_ota vcmfb dc 0 ac {probe_cm}
Iinjcm 0 vcmfb_ota dc 0 ac 0
xcmfb outp outn vcmo vbcm vcmfb p1 p1b p2 p2b vdd 0 alp_cmfb

* DC fixtures, open at ac: x follows its own output shifted from vcmo to vcmi, as through C2,
* and vcmfb comes from an ideal common-mode servo at unity gain
* Holding x at a fixed level leaves the OTA open loop at DC, where the operating point can latch,
* and B sources in these loops stall the operating point at the cold corners, so they are E sources.
Exp xp_dc xp_shift outp vcmo 1
Vxp xp_shift vcmi 0
Exn xn_dc xn_shift outn vcmo 1
Vxn xn_shift vcmi 0
Lxp xp_dc xp 1e12
Lxn xn_dc xn 1e12
Eservop servo servo_half outp vcmo 0.5
Eservon servo_half servo_base outn vcmo 0.5
Vservo servo_base vbcm 0
Lservo servo vcmfb 1e12
