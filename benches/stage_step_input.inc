* sensor samples -FS, -FS, +FS, -FS, repeated every 400 ns and changed in the middle of p2
.param vcm={vdd/2}
Vsp sensor_p 0 pwl(0 {vcm-0.2} 175n {vcm-0.2} 176n {vcm+0.2} 275n {vcm+0.2} 276n {vcm-0.2} 400n {vcm-0.2}) r=0
Vsn sensor_n 0 pwl(0 {vcm+0.2} 175n {vcm+0.2} 176n {vcm-0.2} 275n {vcm-0.2} 276n {vcm+0.2} 400n {vcm+0.2}) r=0
Rsp sensor_p vinp 200
Rsn sensor_n vinn 200
