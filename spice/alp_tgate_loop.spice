* alp_tgate_loop: in-loop switch, 500 ohm at slow_cold over vcmo +-0.2 V
.subckt alp_tgate_loop a b on onb vdd vss
* L 0.4 um lowers the NMOS threshold enough to conduct at mid-rail at slow_cold
XMn a on b vss sg13_lv_nmos w=24u l=0.4u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
* PMOS gains little from length, so it stays short to save gate area
XMp a onb b vdd sg13_lv_pmos w=54u l=0.2u ng=6 as=11.61p ad=11.61p ps=65.58u pd=65.58u
.ends alp_tgate_loop
