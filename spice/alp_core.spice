* alp_core: switched-capacitor charge amplifier, C1/C2 = 1, the setting on lp_bias
.subckt alp_core vdd vss iref clk lp_bias vinp vinn outp outn
xbias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd vss alp_bias
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd vss alp_clkgen
xsc vinp vinn xp xn outp outn vcmi vcmo p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd vss alp_sc

* xp carries the outp half, so it feeds the inverting input
xota xn xp outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss p0b alp_ota
xcmfb outp outn vcmo vbcm vcmfb p1 p1b p2 p2b vdd vss alp_cmfb
.ends alp_core
