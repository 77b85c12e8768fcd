clkgen: clock generator driving its real switch load, phase gaps, turn-off order of the p2e switches and supply current
Vdd vdd 0 {vdd}
Vsense vdd vddclk 0

* bench clock, 10 MHz, 50 ohm source
Vclock clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
Rclock clksrc clk 50

Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vddclk 0 alp_clkgen

* switch channels held at vcmi, where x and C3's left plate sit, because the turn-off levels of the
* p2e switches depend on it
Iref 0 iref 20u
Xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd 0 alp_bias
Xtie lp_bias vdd 0 sg13g2_tielo
Emid midsrc 0 vcmi 0 1
Rmid midsrc mid 100
Cmid mid 0 10p

* p1: S1 x2, S6 x2, S6o x2, S7 x2, CMFB x4
XS1a mid mid p1 p1b vdd 0 alp_tgate_track
XS1b mid mid p1 p1b vdd 0 alp_tgate_track
XS6a mid mid p1 p1b vdd 0 alp_tgate_ref
XS6b mid mid p1 p1b vdd 0 alp_tgate_ref
XS6oa mid mid p1 p1b vdd 0 alp_tgate_ref
XS6ob mid mid p1 p1b vdd 0 alp_tgate_ref
XS7a mid mid p1 p1b vdd 0 alp_tgate_ref
XS7b mid mid p1 p1b vdd 0 alp_tgate_ref
XC1a mid mid p1 p1b vdd 0 alp_tgate_ref
XC1b mid mid p1 p1b vdd 0 alp_tgate_ref
XC1c mid mid p1 p1b vdd 0 alp_tgate_ref
XC1d mid mid p1 p1b vdd 0 alp_tgate_ref

* p1e: S3 x2
XS3a mid mid p1e p1eb vdd 0 alp_tgate_ref
XS3b mid mid p1e p1eb vdd 0 alp_tgate_ref

* p2: S2, S5o x2, CMFB x4
XS2 mid mid p2 p2b vdd 0 alp_tgate_loop
XS5oa mid mid p2 p2b vdd 0 alp_tgate_loop
XS5ob mid mid p2 p2b vdd 0 alp_tgate_loop
XC2a mid mid p2 p2b vdd 0 alp_tgate_ref
XC2b mid mid p2 p2b vdd 0 alp_tgate_ref
XC2c mid mid p2 p2b vdd 0 alp_tgate_ref
XC2d mid mid p2 p2b vdd 0 alp_tgate_ref

* p2e: S4 x2, S5 x2, S8 x2
XS4a mid mid p2e p2eb vdd 0 alp_tgate_track
XS4b mid mid p2e p2eb vdd 0 alp_tgate_track
XS5a mid mid p2e p2eb vdd 0 alp_tgate_track
XS5b mid mid p2e p2eb vdd 0 alp_tgate_track
XS8a mid mid p2e p2eb vdd 0 alp_tgate_ref
XS8b mid mid p2e p2eb vdd 0 alp_tgate_ref

* p0: S9, loop size, once a period
XS9 mid mid p0 p0b vdd 0 alp_tgate_loop

* p0b: S10 between the OTA's fold nodes, which sit about 0.2 V under vdd, and its
* route inside the drawn OTA (balb, 12.2 fF extracted)
Vfold vdd fold dc 0.2
XS10 fold p0b fold vdd sg13_lv_pmos w=14u l=0.2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XCw0ota p0b 0 cparasitic c=12.2f

* phase wiring
XCw1 p1 0 cparasitic c=40f
XCw1b p1b 0 cparasitic c=40f
XCw2 p2 0 cparasitic c=40f
XCw2b p2b 0 cparasitic c=40f
XCw1e p1e 0 cparasitic c=20f
XCw1eb p1eb 0 cparasitic c=20f
XCw2e p2e 0 cparasitic c=20f
XCw2eb p2eb 0 cparasitic c=20f
XCw0 p0 0 cparasitic c=20f
XCw0b p0b 0 cparasitic c=20f

.option method=gear reltol=1e-4

* Start in p1 with clk low. Pinning the phases opens the feedback loops, without which the
* operating point fails at slow_cold.
.ic v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd}
+ v(p2e)=0 v(p2eb)={vdd} v(p0)=0 v(p0b)={vdd}
+ v(xclkgen.p1done)=0 v(xclkgen.p2done)={vdd} v(xclkgen.p0done)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every net of the generator, its outputs and the gate stacks' inner nodes included
set nodes = ( p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b xclkgen.ckn xclkgen.ck xclkgen.sdh xclkgen.p0done xclkgen.en1b
+ xclkgen.en1 xclkgen.late1a xclkgen.en1d xclkgen.lat1b xclkgen.lat1 xclkgen.e1b xclkgen.e1
+ xclkgen.p1pre xclkgen.p1bpre xclkgen.p1epre xclkgen.p1ebpre xclkgen.q1b xclkgen.off1 xclkgen.gap1a
+ xclkgen.off1d xclkgen.p1doneb xclkgen.p1done xclkgen.sb xclkgen.s xclkgen.pulsea xclkgen.pulseb
+ xclkgen.sdb xclkgen.sd xclkgen.p0sb xclkgen.p2done xclkgen.shb xclkgen.sh xclkgen.pulseha
+ xclkgen.pulsehb xclkgen.sdhb xclkgen.p0n xclkgen.p0nb xclkgen.p0pre xclkgen.p0bpre
+ xclkgen.q0b xclkgen.off0 xclkgen.gap0a xclkgen.off0d xclkgen.p0doneb xclkgen.en2b xclkgen.en2
+ xclkgen.late2a xclkgen.en2d xclkgen.lat2b xclkgen.lat2 xclkgen.e2b xclkgen.e2 xclkgen.p2pre
+ xclkgen.p2bpre xclkgen.p2epre xclkgen.p2ebpre xclkgen.q2b xclkgen.off2 xclkgen.gap2a xclkgen.off2d
+ xclkgen.p2doneb xclkgen.xen1.mid1 xclkgen.xen1.mid2 xclkgen.xlat1.mid xclkgen.xe1.mid
+ xclkgen.xoff1.mid xclkgen.xdone1.mid xclkgen.xs.mid xclkgen.xp0s.mid xclkgen.xsh.mid
+ xclkgen.xoff0.mid xclkgen.xdone0.mid xclkgen.xen2.mid1 xclkgen.xen2.mid2
+ xclkgen.xlat2.mid xclkgen.xe2.mid xclkgen.xoff2.mid xclkgen.xdone2.mid xclkgen.p2es xclkgen.xp2eba.mid )
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b i(Vsense) mid
save @n.xs4a.xmn.nsg13_lv_nmos[vth] @n.xs4a.xmp.nsg13_lv_pmos[vth]
save @n.xs8a.xmn.nsg13_lv_nmos[vth] @n.xs8a.xmp.nsg13_lv_pmos[vth]
foreach node $nodes
  save $node
end
tran 10p 325n 0 20p

let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let half = 0.5*vd

* the phase gaps and the turn-off order are measured on clkgen.dat by benches/measure.py

* delays from the clk pin at mid-rail to each phase at mid-rail
meas tran clk_rise when v(clk)=$&half rise=1 td=120n
meas tran clk_fall when v(clk)=$&half fall=1 td=170n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=120n
meas tran p1_fall when v(p1)=$&half fall=1 td=120n
meas tran p0_rise when v(p0)=$&half rise=1 td=120n
meas tran p0_fall when v(p0)=$&half fall=1 td=120n
meas tran p2_rise when v(p2)=$&half rise=1 td=120n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=120n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=170n
meas tran p2_fall when v(p2)=$&half fall=1 td=170n
meas tran p1_rise when v(p1)=$&half rise=1 td=170n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=170n
meas tran p2_rise_10_90 trig v(p2) val=$&lo rise=1 td=120n targ v(p2) val=$&hi rise=1 td=120n
meas tran p2b_fall_10_90 trig v(p2b) val=$&hi fall=1 td=120n targ v(p2b) val=$&lo fall=1 td=120n
meas tran p2_on trig v(p2) val=$&hi rise=1 td=120n targ v(p2) val=$&hi fall=1 td=120n
let delay_clk_p1e_fall_ns = (p1e_fall - clk_rise)*1e9
let delay_clk_p1_fall_ns = (p1_fall - clk_rise)*1e9
let delay_clk_p0_rise_ns = (p0_rise - clk_rise)*1e9
let p0_width_ns = (p0_fall - p0_rise)*1e9
let delay_clk_p2_rise_ns = (p2_rise - clk_rise)*1e9
let delay_clk_p2e_rise_ns = (p2e_rise - clk_rise)*1e9
let delay_clk_p2e_fall_ns = (p2e_fall - clk_fall)*1e9
let delay_clk_p2_fall_ns = (p2_fall - clk_fall)*1e9
let delay_clk_p1_rise_ns = (p1_rise - clk_fall)*1e9
let delay_clk_p1e_rise_ns = (p1e_rise - clk_fall)*1e9
let p2_rise_ns = p2_rise_10_90*1e9
let p2b_fall_ns = p2b_fall_10_90*1e9
let p2_on_ns = p2_on*1e9
echo "delay_clk_p1e_fall_ns = $&delay_clk_p1e_fall_ns"
echo "delay_clk_p1_fall_ns = $&delay_clk_p1_fall_ns"
echo "delay_clk_p0_rise_ns = $&delay_clk_p0_rise_ns"
echo "p0_width_ns = $&p0_width_ns"
echo "delay_clk_p2_rise_ns = $&delay_clk_p2_rise_ns"
echo "delay_clk_p2e_rise_ns = $&delay_clk_p2e_rise_ns"
echo "delay_clk_p2e_fall_ns = $&delay_clk_p2e_fall_ns"
echo "delay_clk_p2_fall_ns = $&delay_clk_p2_fall_ns"
echo "delay_clk_p1_rise_ns = $&delay_clk_p1_rise_ns"
echo "delay_clk_p1e_rise_ns = $&delay_clk_p1e_rise_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2b_fall_ns = $&p2b_fall_ns"
echo "p2_fully_on_ns = $&p2_on_ns"

* node range inside the generator, once the start-up levels are gone
let late = time gt 100n
let node_high = -1
let node_low = -1
foreach node $nodes
  let high = vecmax(v($node)*late) - vd
  let low = -vecmin(v($node)*late + vd*(1 - late))
  if high > node_high
    let node_high = high
    set high_node = $node
  end
  if low > node_low
    let node_low = low
    set low_node = $node
  end
end
let node_high_mv = 1e3*node_high
let node_low_mv = 1e3*node_low
let node_excursion_mv = max(node_high_mv, node_low_mv)
echo "node_high_mv = $&node_high_mv"
echo "node_low_mv = $&node_low_mv"
echo "node_excursion_mv = $&node_excursion_mv"
echo "highest node: $high_node, lowest node: $low_node"

* supply current over the second full period
meas tran idd_clk avg i(Vsense) from=125n to=225n
let idd_clk_ua = idd_clk*1e6
echo "idd_clk_ua = $&idd_clk_ua"

* turn-off levels of the p2e switches, the NMOS half under vcmi + Vtn and the PMOS half over vcmi - |Vtp|,
* from the S4 or S8 size, whichever turns off later for NMOS and earlier for PMOS
* The levels are taken once, at the quiet end of the record. At fast_cold the PMOS level sits only
* about 30 mV over ground, so the few millivolts that the edges kick into vcmi and vth would otherwise
* read as a crossing.
let last = length(time) - 1
let vtn_x = @n.xs4a.xmn.nsg13_lv_nmos[vth][last]
let vtn_ref = @n.xs8a.xmn.nsg13_lv_nmos[vth][last]
let vtp_x = abs(@n.xs4a.xmp.nsg13_lv_pmos[vth][last])
let vtp_ref = abs(@n.xs8a.xmp.nsg13_lv_pmos[vth][last])
let vcmi_v = v(mid)[last]
let nmos_level = vcmi_v + min(vtn_x, vtn_ref)
let pmos_level = vcmi_v - max(vtp_x, vtp_ref)
let nmos_off = 0*time + nmos_level
let pmos_off = 0*time + pmos_level
echo "vcmi_v = $&vcmi_v"
echo "nmos_off_v = $&nmos_level"
echo "pmos_off_v = $&pmos_level"

wrdata clkgen.dat p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b nmos_off pmos_off
.endc
.end
