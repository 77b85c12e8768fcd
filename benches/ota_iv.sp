ota_iv: OTA and bias with the outputs held at vcmo, differential output current against differential input, enhancer included, and the x-node capacitance
Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xtie lp_bias vdd 0 sg13g2_tielo
Xota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 vdd alp_ota

* inputs at vcmi plus and minus half of vid
Vid vid 0 dc 0 ac 1
Einp inp vcmi vid 0 0.5
Einn inn vcmi vid 0 -0.5

* outputs held at a buffered vcmo, so the sources carry the OTA's output currents
Ecmo cmo 0 vcmo 0 1
Voutp outp cmo 0
Voutn outn cmo 0

* CMFB fixture, the DC law of the switched-capacitor CMFB
Bcm vcmfb 0 V = 0.5*(V(outp)+V(outn)) + V(vbcm) - V(vcmo)

* the switches on x in p2: S4 and S5 closed, S7 and S9 open; the model bench adds the wiring from alp_sc
XS4p inp inp vdd 0 vdd 0 alp_tgate_track
XS4n inn inn vdd 0 vdd 0 alp_tgate_track
XS5p inp inp vdd 0 vdd 0 alp_tgate_track
XS5n inn inn vdd 0 vdd 0 alp_tgate_track
XS7p inp c3p 0 vdd vdd 0 alp_tgate_ref
XS7n inn c3n 0 vdd vdd 0 alp_tgate_ref
Vc3p c3p vcmi 0
Vc3n c3n vcmi 0
XS9 inp inn 0 vdd vdd 0 alp_tgate_loop

.option method=gear reltol=1e-4

.control
set num_threads=1
dc Vid -0.6 0.6 5m
let id = i(Voutp) - i(Voutn)
let id_ua = 1e6*id
set wr_singlescale
set wr_vecnames
wrdata ota_iv.dat id

let gm = deriv(id)
meas dc gm_zero find gm at=0
let gm_us = 1e6*gm_zero
meas dc id_pos_small find id_ua at=0.1
meas dc id_neg_small find id_ua at=-0.1
meas dc id_pos_large find id_ua at=0.4
meas dc id_neg_large find id_ua at=-0.4
echo "gm_us = $&gm_us"
echo "id_small_ua = $&id_pos_small"
echo "id_large_ua = $&id_pos_large"
echo "id at -0.1 and -0.4 V (uA): $&id_neg_small $&id_neg_large"

* capacitance of the OTA input and the switches on x, per side, from one input source's current in
* the differential mode
op
ac lin 1 10meg 10meg
let cx = abs(imag(i(Einp)))/(2*pi*10e6*0.5)
let cx_ff = 1e15*cx
echo "cx_ff = $&cx_ff"
.endc
.end
