ota_open: OTA and bias open loop, outputs fed back to the inputs through 1e12 H inductors for DC, output common mode held by an ideal CMFB fixture
Xtie lp_bias vdd 0 sg13g2_tielo
.include ota_open_body.inc
