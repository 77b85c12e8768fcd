ota_slew: OTA and bias in a charge-amplifier loop (beta 0.41, 2.8 pF per output), 0.8 V differential steps, inputs held at vcmi through 1 Gohm and output common mode held by an ideal CMFB fixture
Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xtie lp_bias vdd 0 sg13g2_tielo
Xota xp xn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 vdd alp_ota

* stage-like load and feedback
Clp outp 0 2.8p
Cln outn 0 2.8p
C2p outn xp 2p
C2n outp xn 2p
C1p xp sp 2p
C1n xn sn 2p
Cxp xp 0 0.85p
Cxn xn 0 0.85p

* DC path, holds the inputs at vcmi and starts the output at -0.4 V differential
Bfbp fbp 0 V = V(outn) + V(vcmi) - V(vcmo) - 0.2
Bfbn fbn 0 V = V(outp) + V(vcmi) - V(vcmo) + 0.2
Rfbp fbp xp 1g
Rfbn fbn xn 1g

* CMFB fixture, the DC law of the switched-capacitor CMFB
Bcm vcmfb 0 V = 0.5*(V(outp)+V(outn)) + V(vbcm) - V(vcmo)

* steps up at 5 ns and back at 55 ns
Vsp spd 0 PWL(0 0.6 5n 0.6 5.5n 1.0 55n 1.0 55.5n 0.6)
Vsn snd 0 PWL(0 0.6 5n 0.6 5.5n 0.2 55n 0.2 55.5n 0.6)
Rsp spd sp 100
Rsn snd sn 100

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vbpc) v(vbnc) v(vcmi) v(xota.n1) v(xota.n2) v(xota.tail)
tran 0.02n 100n 0 0.05n
let vd = v(outp) - v(outn)

* rising edge
meas tran v0 find vd at=4.9n
meas tran v1 find vd at=54.9n
let lo = v0 + 0.2*(v1 - v0)
let hi = v0 + 0.8*(v1 - v0)
meas tran t20 when vd=$&lo rise=1 from=5n
meas tran t80 when vd=$&hi rise=1 from=5n
let slew_rise_vus = 0.6*(v1 - v0)/(t80 - t20)/1e6
let err = abs(vd - v1)
meas tran tsr when err=0.4m cross=last from=5n to=54.9n
let settle_rise_ns = (tsr - 5n)*1e9

* falling edge
meas tran v2 find vd at=99.9n
let lo = v1 + 0.2*(v2 - v1)
let hi = v1 + 0.8*(v2 - v1)
meas tran t20f when vd=$&lo fall=1 from=55n
meas tran t80f when vd=$&hi fall=1 from=55n
let slew_fall_vus = 0.6*(v1 - v2)/(t80f - t20f)/1e6
let err = abs(vd - v2)
meas tran tsf when err=0.4m cross=last from=55n to=99.9n
let settle_fall_ns = (tsf - 55n)*1e9

* output common mode and cascode bias lines during the steps
let outcm = 0.5*(v(outp) + v(outn))
meas tran cm_start find outcm at=4.9n
meas tran vbpc_start find v(vbpc) at=4.9n
meas tran vbnc_start find v(vbnc) at=4.9n
meas tran cm_high max outcm from=5n to=100n
meas tran cm_low min outcm from=5n to=100n
meas tran vbpc_low min v(vbpc) from=5n to=100n
meas tran vbnc_low min v(vbnc) from=5n to=100n
let cm_excursion_mv = 1e3*max(cm_high - cm_start, cm_start - cm_low)
let vbpc_dip_mv = 1e3*(vbpc_start - vbpc_low)
let vbnc_dip_mv = 1e3*(vbnc_start - vbnc_low)

* headroom on the rising edge, where n1 falls to the clamp level and the
* tail node must stay above the tail's saturation voltage
meas tran fold_min min v(xota.n1) from=5n to=55n
let near_min = v(xota.n1) - fold_min - 1m
meas tran t_fold_min when near_min=0 fall=1 from=5n to=55n
meas tran tail_at_fold_min find v(xota.tail) at=t_fold_min
let clamp_vsg_peak_mv = 1e3*(v(vdd)[0] - fold_min)
let tail_at_peak_mv = 1e3*tail_at_fold_min

echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "vbpc_dip_mv = $&vbpc_dip_mv"
echo "vbnc_dip_mv = $&vbnc_dip_mv"
echo "clamp_vsg_peak_mv = $&clamp_vsg_peak_mv"
echo "tail_at_peak_mv = $&tail_at_peak_mv"
.endc
.end
