ota_slew: OTA and bias in a charge-amplifier loop (beta 0.41, 2.8 pF per output), 0.8 V differential steps, inputs held at vcmi through 1 Gohm and output common mode held by an ideal CMFB fixture
Vdd vdd 0 {vdd}
Iref 0 iref 20u

Xbias iref vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xota xp xn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd 0 alp_ota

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
save v(outp) v(outn) v(vbpc) v(vbnc) v(vcmi) @n.xota.xm5.nsg13_lv_pmos[ids] @n.xota.xm6.nsg13_lv_pmos[ids] @n.xota.xm7.nsg13_lv_nmos[ids] @n.xota.xm8.nsg13_lv_nmos[ids] @n.xota.xm11.nsg13_lv_pmos[ids] @n.xota.xm12.nsg13_lv_pmos[ids] @n.xota.xm13.nsg13_lv_nmos[ids] @n.xota.xm14.nsg13_lv_nmos[ids] @n.xota.xma1.nsg13_lv_pmos[ids] @n.xota.xma1.nsg13_lv_pmos[vgs] @n.xota.xma1.nsg13_lv_pmos[vth] @n.xota.xm1.nsg13_lv_nmos[vgs] @n.xota.xm1.nsg13_lv_nmos[vth] @n.xota.xm0.nsg13_lv_nmos[vgs] @n.xota.xm0.nsg13_lv_nmos[vth]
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

* cascode peak currents
let peak_m5_ua = 1e6*vecmax(abs(@n.xota.xm5.nsg13_lv_pmos[ids]))
let peak_m6_ua = 1e6*vecmax(abs(@n.xota.xm6.nsg13_lv_pmos[ids]))
let peak_m7_ua = 1e6*vecmax(abs(@n.xota.xm7.nsg13_lv_nmos[ids]))
let peak_m8_ua = 1e6*vecmax(abs(@n.xota.xm8.nsg13_lv_nmos[ids]))
let peak_m11_ua = 1e6*vecmax(abs(@n.xota.xm11.nsg13_lv_pmos[ids]))
let peak_m13_ua = 1e6*vecmax(abs(@n.xota.xm13.nsg13_lv_nmos[ids]))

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

* headroom at the clamp's peak on the rising edge, where Ma1, M1 and M0 carry the step
let clamp_current = abs(@n.xota.xma1.nsg13_lv_pmos[ids])
meas tran clamp_peak max clamp_current from=5n to=55n
let near_peak = clamp_current - 0.999*clamp_peak
meas tran t_peak when near_peak=0 rise=1 from=5n to=55n
let clamp_vov = @n.xota.xma1.nsg13_lv_pmos[vgs] - @n.xota.xma1.nsg13_lv_pmos[vth]
let pair_vov = @n.xota.xm1.nsg13_lv_nmos[vgs] - @n.xota.xm1.nsg13_lv_nmos[vth]
let tail_vov = @n.xota.xm0.nsg13_lv_nmos[vgs] - @n.xota.xm0.nsg13_lv_nmos[vth]
meas tran clamp_vth find @n.xota.xma1.nsg13_lv_pmos[vth] at=t_peak
meas tran clamp_vov_peak find clamp_vov at=t_peak
meas tran pair_vov_peak find pair_vov at=t_peak
meas tran tail_vov_peak find tail_vov at=t_peak
meas tran vcmi_peak find v(vcmi) at=t_peak
let clamp_peak_ua = 1e6*clamp_peak
let clamp_vth_mv = 1e3*clamp_vth
let clamp_vov_peak_mv = 1e3*clamp_vov_peak
let pair_vov_mv = 1e3*pair_vov_peak
let tail_vov_mv = 1e3*tail_vov_peak
let vcmi_mv = 1e3*vcmi_peak

echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "peak_m5_ua = $&peak_m5_ua"
echo "peak_m6_ua = $&peak_m6_ua"
echo "peak_m7_ua = $&peak_m7_ua"
echo "peak_m8_ua = $&peak_m8_ua"
echo "peak_m11_ua = $&peak_m11_ua"
echo "peak_m13_ua = $&peak_m13_ua"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "vbpc_dip_mv = $&vbpc_dip_mv"
echo "vbnc_dip_mv = $&vbnc_dip_mv"
echo "clamp_peak_ua = $&clamp_peak_ua"
echo "clamp_vth_mv = $&clamp_vth_mv"
echo "clamp_vov_peak_mv = $&clamp_vov_peak_mv"
echo "pair_vov_mv = $&pair_vov_mv"
echo "tail_vov_mv = $&tail_vov_mv"
echo "vcmi_mv = $&vcmi_mv"
.endc
.end
