stage_loop: stage held in p2 and in p1 by phase levels from DC sources at the rails, loops broken at the OTA inputs and vcmfb pin by voltage and current injection, floating x fed back from its output and vcmfb by an ideal common-mode servo, both through 1e12 H inductors
xtie lp_bias vdd 0 sg13g2_tielo
.include stage_loop_body.inc
