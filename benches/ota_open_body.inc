Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 vdd alp_ota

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

* replica of one clamp unit (Ma1 and Ma2 are six of them) at 1 uA, which is
* within 31 mV of the kit model's threshold at every corner
Vclamp clamp_supply 0 {vdd}
Xclamp clamp clamp clamp_supply clamp_supply sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Iclamp clamp 0 1u

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6

* The clamp diodes must rest in subthreshold at every corner. The margin is
* the replica's Vsg at threshold less the larger fold-node drop vdd - n. It
* needs no device probe, so the deck runs on the extracted OTA as well.
let drop1 = v(vdd) - v(xota.n1)
let drop2 = v(vdd) - v(xota.n2)
let clamp_vsg = v(clamp_supply) - v(clamp)
let clamp_margin_mv = 1e3*(clamp_vsg - max(drop1, drop2))

* input offset, the inputs follow the outputs at DC
let vos_mv = 1e3*(v(inp) - v(inn))

let outcm = 0.5*(v(outp)+v(outn))
let cm_error_mv = 1e3*(v(vcmfb)-v(vbcm))
echo "idd_ua = $&idd_ua"
echo "clamp_margin_mv = $&clamp_margin_mv"
echo "vos_mv = $&vos_mv"
echo "fold drops (V): $&drop1 $&drop2, clamp replica Vsg (V): $&clamp_vsg"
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
