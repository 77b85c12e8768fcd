tgate_ron: on-resistance of the three switch sizes over the signal range
Vdd vdd 0 {vdd}

* 1 mV across each switch, common level swept
Vsweep a 0 0.6
Vloop bloop a 1m
Xloop a bloop vdd 0 vdd 0 alp_tgate_loop
Vtrack btrack a 1m
Xtrack a btrack vdd 0 vdd 0 alp_tgate_track
Vref bref a 1m
Xref a bref vdd 0 vdd 0 alp_tgate_ref

.dc Vsweep 0.2 {vdd-0.2} 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

let ron_loop = 1m/abs(i(Vloop))
let ron_track = 1m/abs(i(Vtrack))
let ron_ref = 1m/abs(i(Vref))
wrdata tgate_ron.dat ron_loop ron_track ron_ref

* node ranges: vcmo +-0.2 V for loop and track, vcmi 0.5-0.65 V and vcmo for ref
let mid = v(vdd)[0]/2
let wide = (v(a) ge mid-0.2-1u) * (v(a) le mid+0.2+1u)
let narrow_low = min(0.5, mid)
let narrow_high = max(0.65, mid)
let narrow = (v(a) ge narrow_low-1u) * (v(a) le narrow_high+1u)

let ron_loop_ohm = vecmax(ron_loop*wide)
let ron_track_ohm = vecmax(ron_track*wide)
let ron_ref_ohm = vecmax(ron_ref*narrow)
echo "ron_loop_ohm = $&ron_loop_ohm"
echo "ron_track_ohm = $&ron_track_ohm"
echo "ron_ref_ohm = $&ron_ref_ohm"
.endc
.end
