.include ../spice/alp_cmfb.spice
.include ../spice/alp_sc.spice
.include ../spice/alp_core.spice
.include stage_step_input.inc

* The run ends 0.45 periods into period 20, late in p1 like the start of the transient benches,
* and starts from the present levels, so a stale file is corrected rather than copied.
.param periods=20.45
.tran {time_step} {periods*clock_period}

.control
set num_threads=1
alterparam corner_temp = $temp
reset

save v(outp) v(outn) v(xstage.xp) v(xstage.xn) v(xstage.vcmfb) v(xstage.vcmi) v(xstage.vcmo) v(xstage.vbcm)
run

let last = length(time) - 1
let level_outcm = (v(outp)[last] + v(outn)[last])/2
let level_xcm = (v(xstage.xp)[last] + v(xstage.xn)[last])/2
let level_vcmfb = v(xstage.vcmfb)[last]
let level_vcmi = v(xstage.vcmi)[last]
let level_vcmo = v(xstage.vcmo)[last]
let level_vbcm = v(xstage.vbcm)[last]
let level_time_ns = time[last]*1e9
echo "level_outcm = $&level_outcm"
echo "level_xcm = $&level_xcm"
echo "level_vcmfb = $&level_vcmfb"
echo "level_vcmi = $&level_vcmi"
echo "level_vcmo = $&level_vcmo"
echo "level_vbcm = $&level_vbcm"
echo "level_time_ns = $&level_time_ns"
.endc
.end
