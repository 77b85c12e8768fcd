ota_open: OTA and bias open loop, outputs fed back to the inputs through 1e12 H inductors for DC, output common mode held by an ideal CMFB fixture
Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 alp_ota

* load
Clp outp 0 2.8p
Cln outn 0 2.8p

* DC feedback, shifted so that the inputs sit at vcmi
Efbp fbp outn vcmi vcmo 1
Efbn fbn outp vcmi vcmo 1
Lfbp fbp inp 1e12
Lfbn fbn inn 1e12

* differential ac drive
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1

* CMFB fixture, the DC law of the switched-capacitor CMFB
Bcm vcmfb 0 V = 0.5*(V(outp)+V(outn)) + V(vbcm) - V(vcmo)

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let rest_inj_p = abs(@n.xota.xma3.nsg13_lv_pmos[ids])
let rest_inj_n = abs(@n.xota.xma4.nsg13_lv_pmos[ids])
let rest_pull_n = abs(@n.xota.xma9.nsg13_lv_nmos[ids])
let rest_pull_p = abs(@n.xota.xma10.nsg13_lv_nmos[ids])
compose rest_all values $&rest_inj_p $&rest_inj_n $&rest_pull_n $&rest_pull_p
let aux_rest_ua = 1e6*vecmax(rest_all)

* The clamp diodes must rest in subthreshold at every corner. The row holds
* Vgs - Vth of Ma1 and Ma2 at -80 mV or lower. That is close to two slopes
* n Ut at 125 C, which keeps the diodes well under threshold with room for
* their 1 mV of threshold mismatch, while fast silicon at 125 C, where the
* threshold is lowest, still leaves the fold sources enough Vds.
let vov_a1 = @n.xota.xma1.nsg13_lv_pmos[vgs] - @n.xota.xma1.nsg13_lv_pmos[vth]
let vov_a2 = @n.xota.xma2.nsg13_lv_pmos[vgs] - @n.xota.xma2.nsg13_lv_pmos[vth]
let clamp_vov_mv = 1e3*max(vov_a1, vov_a2)

* input offset, the inputs follow the outputs at DC
let vos_mv = 1e3*(v(inp) - v(inn))

let outcm = 0.5*(v(outp)+v(outn))
let cm_error_mv = 1e3*(v(vcmfb)-v(vbcm))
echo "idd_ua = $&idd_ua"
echo "aux_rest_ua = $&aux_rest_ua"
echo "clamp_vov_mv = $&clamp_vov_mv"
echo "vos_mv = $&vos_mv"
echo "levels (V): n1 $&v(xota.n1) n2 $&v(xota.n2) tail $&v(xota.tail) vcmi $&v(vcmi) vcmo $&v(vcmo) vbcm $&v(vbcm) outcm $&outcm"
echo "vcmfb - vbcm (mV): $&cm_error_mv"

ac dec 20 1 10g
let vd = v(outp) - v(outn)
let gmag = db(vd)
let gph = 180/pi*cph(vd)
let gain_db = gmag[0]
echo "gain_db = $&gain_db"
meas ac ugf_hz when gmag=0 fall=1
meas ac ugf_phase_deg find gph when gmag=0 fall=1
.endc
.end
