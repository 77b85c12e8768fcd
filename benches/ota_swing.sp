ota_swing: OTA and bias open loop as ota_open, differential output moved off zero by a shift in the DC feedback, gain at 0, +-0.2 and +-0.4 V
Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xtie lp_bias vdd 0 sg13g2_tielo
Xota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 vdd alp_ota

* load
Clp outp 0 2.8p
Cln outn 0 2.8p

* DC feedback, shifted so that the inputs sit at vcmi and the outputs at vcmo plus and minus half of vshift
Efbp fbp shp vcmi vcmo 1
Efbn fbn shn vcmi vcmo 1
Vshp shp outn dc 0
Vshn shn outp dc 0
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
let shifts = vector(5)
let shifts[0] = 0
let shifts[1] = 0.2
let shifts[2] = -0.2
let shifts[3] = 0.4
let shifts[4] = -0.4
let gains = vector(5)
let outputs = vector(5)
let index = 0
while index < 5
  let half = shifts[index]/2
  alter vshp dc = $&half
  let half = -half
  alter vshn dc = $&half
  ac lin 1 1 1
  let gains[index] = db(v(outp) - v(outn))
  op
  let outputs[index] = v(outp) - v(outn)
  let index = index + 1
end
let vod_mv = 1e3*outputs
echo "differential output (mV): $&vod_mv"
let gain_db_zero = gains[0]
let gain_db_pos_half = gains[1]
let gain_db_neg_half = gains[2]
let gain_db_pos = gains[3]
let gain_db_neg = gains[4]
let gain_db_fs = min(gain_db_pos, gain_db_neg)
echo "gain_db_zero = $&gain_db_zero"
echo "gain_db_pos_half = $&gain_db_pos_half"
echo "gain_db_neg_half = $&gain_db_neg_half"
echo "gain_db_pos = $&gain_db_pos"
echo "gain_db_neg = $&gain_db_neg"
echo "gain_db_fs = $&gain_db_fs"
.endc
.end
