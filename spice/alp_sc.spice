* alp_sc: switched-capacitor network of the stage, both halves
.subckt alp_sc vinp vinn xp xn outp outn vcmi vcmo p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd vss

* input capacitors C1, 2 pF, top plate toward x
xc1p c1p_top c1p_bot cap_cmim w=36.5u l=36.5u
xc1n c1n_top c1n_bot cap_cmim w=36.5u l=36.5u

* feedback capacitors C2, 2 pF, matched to C1 for unity gain
xc2p c2p_left c2p_right cap_cmim w=36.5u l=36.5u
xc2n c2n_left c2n_right cap_cmim w=36.5u l=36.5u

* hold capacitors C3, 0.375 pF, right plate on the output
* The hold moves the output by Cx/C3 times what x carries when S7 closes, and x carries the step
* that S4 and S5 leave as they open. 0.375 pF keeps that under 3.3 mV at every corner, and the hold
* loop keeps 65 degrees at fast_hot (0.43 pF left 63, 0.5 pF 61).
xc3p c3p_left outp cap_cmim w=15.8u l=15.8u
xc3n c3n_left outn cap_cmim w=15.8u l=15.8u

* load capacitors CL, 1 pF
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

* S1 tracks the sensor, S2 shorts the bottom plates
xs1p vinp c1p_bot p1 p1b vdd vss alp_tgate_track
xs1n vinn c1n_bot p1 p1b vdd vss alp_tgate_track
xs2 c1p_bot c1n_bot p2 p2b vdd vss alp_tgate_loop

* S3 samples on the top plate, opens first
xs3p c1p_top vcmi p1e p1eb vdd vss alp_tgate_ref
xs3n c1n_top vcmi p1e p1eb vdd vss alp_tgate_ref

* S4 charge transfer, S5 feedback, both on x and opened first by p2e, NMOS half before PMOS half
* x sits at vcmi on both sides, so their charge does not depend on the signal. S5o and S2
* open later, onto C2 right and C1 bottom, which float until p1 resets them.
* Half the loop size: what they leave on x as they open reaches the held output times Cx/C3, and at
* the loop size it came to 4.2 mV at slow_cold. x does not swing, so their resistance costs only
* about one degree of phase margin.
xs4p c1p_top xp p2e p2eb vdd vss alp_tgate_track
xs4n c1n_top xn p2e p2eb vdd vss alp_tgate_track
xs5p c2p_left xp p2e p2eb vdd vss alp_tgate_track
xs5n c2n_left xn p2e p2eb vdd vss alp_tgate_track

* S5o feedback, output side
xs5op c2p_right outp p2 p2b vdd vss alp_tgate_loop
xs5on c2n_right outn p2 p2b vdd vss alp_tgate_loop

* S6, S6o reset C2 to vcmi - vcmo
xs6p c2p_left vcmi p1 p1b vdd vss alp_tgate_ref
xs6n c2n_left vcmi p1 p1b vdd vss alp_tgate_ref
xs6op c2p_right vcmo p1 p1b vdd vss alp_tgate_ref
xs6on c2n_right vcmo p1 p1b vdd vss alp_tgate_ref

* S7 holds through C3, S8 samples the output on C3
* S7 closes onto the floating node of x and C3's left plate, so the mismatch of its channel charge
* lands in the held sample. It is the reference size to keep that charge small.
xs7p c3p_left xp p1 p1b vdd vss alp_tgate_ref
xs7n c3n_left xn p1 p1b vdd vss alp_tgate_ref
xs8p c3p_left vcmi p2e p2eb vdd vss alp_tgate_ref
xs8n c3n_left vcmi p2e p2eb vdd vss alp_tgate_ref

* S9 clears x in p0, once a period before p2, so a clipped sample does not reach the next one
xs9 xp xn p0 p0b vdd vss alp_tgate_loop

* wiring
xwxp xp vss cparasitic c=40f
xwxn xn vss cparasitic c=40f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwbp c1p_bot vss cparasitic c=20f
xwbn c1n_bot vss cparasitic c=20f
xwtp c1p_top vss cparasitic c=15f
xwtn c1n_top vss cparasitic c=15f
xwlp c2p_left vss cparasitic c=15f
xwln c2n_left vss cparasitic c=15f
xwrp c2p_right vss cparasitic c=15f
xwrn c2n_right vss cparasitic c=15f
.ends alp_sc
