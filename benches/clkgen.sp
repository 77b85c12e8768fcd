clkgen: clock generator driving its real switch load, phase gaps and supply current
Vdd vdd 0 {vdd}
Vsense vdd vddclk 0

* bench clock, 10 MHz, 50 ohm source
Vclock clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
Rclock clksrc clk 50

Xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vddclk 0 alp_clkgen

* switch channels held at mid-rail
Vmid midsrc 0 {vdd/2}
Rmid midsrc mid 100
Cmid mid 0 10p

* p1: S1 x2, S6 x2, S6o x2, S7 x2, CMFB x4
XS1a mid mid p1 p1b vdd 0 alp_tgate_track
XS1b mid mid p1 p1b vdd 0 alp_tgate_track
XS6a mid mid p1 p1b vdd 0 alp_tgate_ref
XS6b mid mid p1 p1b vdd 0 alp_tgate_ref
XS6oa mid mid p1 p1b vdd 0 alp_tgate_ref
XS6ob mid mid p1 p1b vdd 0 alp_tgate_ref
XS7a mid mid p1 p1b vdd 0 alp_tgate_loop
XS7b mid mid p1 p1b vdd 0 alp_tgate_loop
XC1a mid mid p1 p1b vdd 0 alp_tgate_ref
XC1b mid mid p1 p1b vdd 0 alp_tgate_ref
XC1c mid mid p1 p1b vdd 0 alp_tgate_ref
XC1d mid mid p1 p1b vdd 0 alp_tgate_ref

* p1e: S3 x2
XS3a mid mid p1e p1eb vdd 0 alp_tgate_ref
XS3b mid mid p1e p1eb vdd 0 alp_tgate_ref

* p2: S2, S4 x2, S5 x2, S5o x2, CMFB x4
XS2 mid mid p2 p2b vdd 0 alp_tgate_loop
XS4a mid mid p2 p2b vdd 0 alp_tgate_loop
XS4b mid mid p2 p2b vdd 0 alp_tgate_loop
XS5a mid mid p2 p2b vdd 0 alp_tgate_loop
XS5b mid mid p2 p2b vdd 0 alp_tgate_loop
XS5oa mid mid p2 p2b vdd 0 alp_tgate_loop
XS5ob mid mid p2 p2b vdd 0 alp_tgate_loop
XC2a mid mid p2 p2b vdd 0 alp_tgate_ref
XC2b mid mid p2 p2b vdd 0 alp_tgate_ref
XC2c mid mid p2 p2b vdd 0 alp_tgate_ref
XC2d mid mid p2 p2b vdd 0 alp_tgate_ref

* p2e: S8 x2
XS8a mid mid p2e p2eb vdd 0 alp_tgate_ref
XS8b mid mid p2e p2eb vdd 0 alp_tgate_ref

* p0: S9, loop size
XS9 mid mid p0 p0b vdd 0 alp_tgate_loop

* phase wiring
XCw1 p1 0 cparasitic c=40f
XCw1b p1b 0 cparasitic c=40f
XCw2 p2 0 cparasitic c=40f
XCw2b p2b 0 cparasitic c=40f
XCw1e p1e 0 cparasitic c=20f
XCw1eb p1eb 0 cparasitic c=20f
XCw2e p2e 0 cparasitic c=20f
XCw2eb p2eb 0 cparasitic c=20f
XCw0 p0 0 cparasitic c=20f
XCw0b p0b 0 cparasitic c=20f

.option method=gear reltol=1e-4

* Start in p1 with clk low. Pinning the phases opens the feedback loops, without which the
* operating point fails at slow_cold.
.ic v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd}
+ v(p2e)=0 v(p2eb)={vdd} v(p0)=0 v(p0b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b i(Vsense)
tran 10p 325n 0 20p

let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let half = 0.5*vd

* clk rise at 125 ns: p1e and p1 end, p0 pulse, p2 starts
meas tran p1e_end_n when v(p1e)=$&lo fall=1 td=120n
meas tran p1e_end_p when v(p1eb)=$&hi rise=1 td=120n
meas tran p1_end_n when v(p1)=$&lo fall=1 td=120n
meas tran p1_end_p when v(p1b)=$&hi rise=1 td=120n
meas tran p1_leave_n when v(p1)=$&hi fall=1 td=120n
meas tran p1_leave_p when v(p1b)=$&lo rise=1 td=120n
meas tran p0_start_n when v(p0)=$&lo rise=1 td=120n
meas tran p0_start_p when v(p0b)=$&hi fall=1 td=120n
meas tran p0_end_n when v(p0)=$&lo fall=1 td=120n
meas tran p0_end_p when v(p0b)=$&hi rise=1 td=120n
meas tran p2_start_n when v(p2)=$&lo rise=1 td=120n
meas tran p2_start_p when v(p2b)=$&hi fall=1 td=120n

* clk fall at 175 ns: p2e and p2 end, p1 starts
meas tran p2e_end_n when v(p2e)=$&lo fall=1 td=170n
meas tran p2e_end_p when v(p2eb)=$&hi rise=1 td=170n
meas tran p2_end_n when v(p2)=$&lo fall=1 td=170n
meas tran p2_end_p when v(p2b)=$&hi rise=1 td=170n
meas tran p2_leave_n when v(p2)=$&hi fall=1 td=170n
meas tran p2_leave_p when v(p2b)=$&lo rise=1 td=170n
meas tran p1_start_n when v(p1)=$&lo rise=1 td=170n
meas tran p1_start_p when v(p1b)=$&hi fall=1 td=170n

* a phase conducts while either gate does, and is fully on only while both are
let p1e_end = (p1e_end_n gt p1e_end_p)*p1e_end_n + (p1e_end_n le p1e_end_p)*p1e_end_p
let p1_end = (p1_end_n gt p1_end_p)*p1_end_n + (p1_end_n le p1_end_p)*p1_end_p
let p1_leave = (p1_leave_n lt p1_leave_p)*p1_leave_n + (p1_leave_n ge p1_leave_p)*p1_leave_p
let p0_start = (p0_start_n lt p0_start_p)*p0_start_n + (p0_start_n ge p0_start_p)*p0_start_p
let p0_end = (p0_end_n gt p0_end_p)*p0_end_n + (p0_end_n le p0_end_p)*p0_end_p
let p2_start = (p2_start_n lt p2_start_p)*p2_start_n + (p2_start_n ge p2_start_p)*p2_start_p
let p2e_end = (p2e_end_n gt p2e_end_p)*p2e_end_n + (p2e_end_n le p2e_end_p)*p2e_end_p
let p2_end = (p2_end_n gt p2_end_p)*p2_end_n + (p2_end_n le p2_end_p)*p2_end_p
let p2_leave = (p2_leave_n lt p2_leave_p)*p2_leave_n + (p2_leave_n ge p2_leave_p)*p2_leave_p
let p1_start = (p1_start_n lt p1_start_p)*p1_start_n + (p1_start_n ge p1_start_p)*p1_start_p

let gap_p1_p0_ns = (p0_start - p1_end)*1e9
let gap_p0_p2_ns = (p2_start - p0_end)*1e9
let gap_p2_p1_ns = (p1_start - p2_end)*1e9
let gap_p1e_p1_ns = (p1_leave - p1e_end)*1e9
let gap_p2e_p2_ns = (p2_leave - p2e_end)*1e9
let gap_ns = gap_p1_p0_ns
let gap_ns = (gap_p0_p2_ns lt gap_ns)*gap_p0_p2_ns + (gap_p0_p2_ns ge gap_ns)*gap_ns
let gap_ns = (gap_p2_p1_ns lt gap_ns)*gap_p2_p1_ns + (gap_p2_p1_ns ge gap_ns)*gap_ns
let gap_ns = (gap_p1e_p1_ns lt gap_ns)*gap_p1e_p1_ns + (gap_p1e_p1_ns ge gap_ns)*gap_ns
let gap_ns = (gap_p2e_p2_ns lt gap_ns)*gap_p2e_p2_ns + (gap_p2e_p2_ns ge gap_ns)*gap_ns
echo "gap_ns = $&gap_ns"
echo "gap_p1_p0_ns = $&gap_p1_p0_ns"
echo "gap_p0_p2_ns = $&gap_p0_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p1e_p1_ns = $&gap_p1e_p1_ns"
echo "gap_p2e_p2_ns = $&gap_p2e_p2_ns"

* delays from the clk pin at mid-rail to each phase at mid-rail
meas tran clk_rise when v(clk)=$&half rise=1 td=120n
meas tran clk_fall when v(clk)=$&half fall=1 td=170n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=120n
meas tran p1_fall when v(p1)=$&half fall=1 td=120n
meas tran p0_rise when v(p0)=$&half rise=1 td=120n
meas tran p0_fall when v(p0)=$&half fall=1 td=120n
meas tran p2_rise when v(p2)=$&half rise=1 td=120n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=120n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=170n
meas tran p2_fall when v(p2)=$&half fall=1 td=170n
meas tran p1_rise when v(p1)=$&half rise=1 td=170n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=170n
meas tran p2_rise_10_90 trig v(p2) val=$&lo rise=1 td=120n targ v(p2) val=$&hi rise=1 td=120n
meas tran p2b_fall_10_90 trig v(p2b) val=$&hi fall=1 td=120n targ v(p2b) val=$&lo fall=1 td=120n
meas tran p2_on trig v(p2) val=$&hi rise=1 td=120n targ v(p2) val=$&hi fall=1 td=120n
let delay_clk_p1e_fall_ns = (p1e_fall - clk_rise)*1e9
let delay_clk_p1_fall_ns = (p1_fall - clk_rise)*1e9
let delay_clk_p0_rise_ns = (p0_rise - clk_rise)*1e9
let p0_width_ns = (p0_fall - p0_rise)*1e9
let delay_clk_p2_rise_ns = (p2_rise - clk_rise)*1e9
let delay_clk_p2e_rise_ns = (p2e_rise - clk_rise)*1e9
let delay_clk_p2e_fall_ns = (p2e_fall - clk_fall)*1e9
let delay_clk_p2_fall_ns = (p2_fall - clk_fall)*1e9
let delay_clk_p1_rise_ns = (p1_rise - clk_fall)*1e9
let delay_clk_p1e_rise_ns = (p1e_rise - clk_fall)*1e9
let p2_rise_ns = p2_rise_10_90*1e9
let p2b_fall_ns = p2b_fall_10_90*1e9
let p2_on_ns = p2_on*1e9
echo "delay_clk_p1e_fall_ns = $&delay_clk_p1e_fall_ns"
echo "delay_clk_p1_fall_ns = $&delay_clk_p1_fall_ns"
echo "delay_clk_p0_rise_ns = $&delay_clk_p0_rise_ns"
echo "p0_width_ns = $&p0_width_ns"
echo "delay_clk_p2_rise_ns = $&delay_clk_p2_rise_ns"
echo "delay_clk_p2e_rise_ns = $&delay_clk_p2e_rise_ns"
echo "delay_clk_p2e_fall_ns = $&delay_clk_p2e_fall_ns"
echo "delay_clk_p2_fall_ns = $&delay_clk_p2_fall_ns"
echo "delay_clk_p1_rise_ns = $&delay_clk_p1_rise_ns"
echo "delay_clk_p1e_rise_ns = $&delay_clk_p1e_rise_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2b_fall_ns = $&p2b_fall_ns"
echo "p2_fully_on_ns = $&p2_on_ns"

* supply current over the second full period
meas tran idd_clk avg i(Vsense) from=125n to=225n
let idd_clk_ua = idd_clk*1e6
echo "idd_clk_ua = $&idd_clk_ua"

wrdata clkgen.dat p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b
.endc
.end
