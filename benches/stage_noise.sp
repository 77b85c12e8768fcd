stage_noise: stage held in p2 by phase levels from DC sources at the rails, floating x fed back from its output and vcmfb by an ideal common-mode servo, both through 1e12 H inductors; .noise of the differential output, 10 kHz to 10 GHz
.include stage_frozen.inc
xtie lp_bias vdd 0 sg13g2_tielo
.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.param clock_level={vdd} probe_dm=0 probe_cm=0

.control
set num_threads=1
* the input source only names the input-referred figure, which is not used; it must carry an ac value
noise v(outp,outn) vprobep dec 20 10k 10g
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
