lp_ota_open: ota_open in the low-power setting, lp_bias held high
Xtie lp_bias vdd 0 sg13g2_tiehi
.include ota_open_body.inc
