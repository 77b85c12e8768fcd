* alp_cmfb: switched-capacitor common-mode feedback
.subckt alp_cmfb outp outn vcmo vbcm vcmfb p1 p1b p2 p2b vdd vss

* sense capacitors, output to vcmfb
* 300 fF each, so that with Cs they outweigh the 0.3 pF of sink gates on vcmfb (M9b, M10b)
xccp vcmfb outp cap_cmim w=14.14u l=14.14u
xccn vcmfb outn cap_cmim w=14.14u l=14.14u

* refresh capacitors, a quarter of Cc, so the level converges in about ten periods
xcsp csp_top csp_bot cap_cmim w=7.07u l=7.07u
xcsn csn_top csn_bot cap_cmim w=7.07u l=7.07u

* p1: Cs charged to vcmo - vbcm
xs1p csp_bot vcmo p1 p1b vdd vss alp_tgate_ref
xs2p csp_top vbcm p1 p1b vdd vss alp_tgate_ref
xs1n csn_bot vcmo p1 p1b vdd vss alp_tgate_ref
xs2n csn_top vbcm p1 p1b vdd vss alp_tgate_ref

* p2: Cs across Cc
xs3p csp_bot outp p2 p2b vdd vss alp_tgate_ref
xs4p csp_top vcmfb p2 p2b vdd vss alp_tgate_ref
xs3n csn_bot outn p2 p2b vdd vss alp_tgate_ref
xs4n csn_top vcmfb p2 p2b vdd vss alp_tgate_ref

* wiring
xwfb vcmfb vss cparasitic c=5f
xwsp csp_top vss cparasitic c=2f
xwsn csn_top vss cparasitic c=2f
.ends alp_cmfb
