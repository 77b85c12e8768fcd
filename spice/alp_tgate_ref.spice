* alp_tgate_ref: reference and CMFB switch, 2 kohm at slow_cold near vcmi and vcmo
.subckt alp_tgate_ref a b on onb vdd vss
* long for the mid-rail threshold
XMn a on b vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* carries the upper end of the vcmi range
XMp a onb b vdd sg13_lv_pmos w=14u l=0.2u ng=2 as=3.71p ad=3.71p ps=22.06u pd=22.06u
.ends alp_tgate_ref
