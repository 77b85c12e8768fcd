* alp_tgate_track: input tracking switch S1, 1 kohm at slow_cold, and S4 and S5 on x
.subckt alp_tgate_track a b on onb vdd vss
* half the loop size, long for the mid-rail threshold
XMn a on b vss sg13_lv_nmos w=12u l=0.4u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
* half the loop size
XMp a onb b vdd sg13_lv_pmos w=27u l=0.2u ng=3 as=6.48p ad=6.48p ps=37.44u pd=37.44u
.ends alp_tgate_track
