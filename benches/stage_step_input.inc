* sensor samples, a four-period pattern with +FS in period step_period and -FS in the other three, changed in the middle of p2
.param vcm={vdd/2}
.param step_up={(step_period-0.25)*clock_period} step_down={(step_period+0.75)*clock_period}
Vsp sensor_p 0 pwl(0 {vcm-0.2} {step_up} {vcm-0.2} {step_up+1n} {vcm+0.2} {step_down} {vcm+0.2} {step_down+1n} {vcm-0.2} {4*clock_period} {vcm-0.2}) r=0
Vsn sensor_n 0 pwl(0 {vcm+0.2} {step_up} {vcm+0.2} {step_up+1n} {vcm-0.2} {step_down} {vcm-0.2} {step_down+1n} {vcm+0.2} {4*clock_period} {vcm+0.2}) r=0
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200
