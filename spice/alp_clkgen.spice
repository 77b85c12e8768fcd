* alp_clkgen: non-overlapping phases p1, p1e, p2, p2e and the p0 pulse from one clock
* The operating point fails at slow_cold from a cold start, so decks give the phase nets an .ic
* (p1 on, everything else off, clk low), which opens the feedback loops for the solver.

* gates, PMOS twice NMOS for balanced edges, junction areas from the kit formula
.subckt alp_clk_inv in out vdd vss wn=0.5u wp=1u l=0.13u ng=1
XMn out in vss vss sg13_lv_nmos w={wn} l={l} ng={ng}
+ as={wn/ng*(0.34u+(ng-1)*0.19u)} ad={wn/ng*(0.34u+(ng-1)*0.19u)}
+ ps={2*(wn/ng*((ng-1)/2+1)+0.34u+(ng-1)*0.19u)} pd={2*(wn/ng*((ng-1)/2+1)+0.34u+(ng-1)*0.19u)}
XMp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng}
+ as={wp/ng*(0.34u+(ng-1)*0.19u)} ad={wp/ng*(0.34u+(ng-1)*0.19u)}
+ ps={2*(wp/ng*((ng-1)/2+1)+0.34u+(ng-1)*0.19u)} pd={2*(wp/ng*((ng-1)/2+1)+0.34u+(ng-1)*0.19u)}
.ends alp_clk_inv

.subckt alp_clk_nand2 in1 in2 out vdd vss wn=1u wp=1u
XMn1 out in1 mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn2 mid in2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp1 out in1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp2 out in2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* The stack node floats while both devices are off, and the channel charge of a device that turns off
* then pushed it up to 0.3 V under ground, so an inverted PMOS gate loads it.
XMc vdd mid vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends alp_clk_nand2

.subckt alp_clk_nand3 in1 in2 in3 out vdd vss wn=1.5u wp=1u
XMn1 out in1 mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn2 mid1 in2 mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn3 mid2 in3 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp1 out in1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp2 out in2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp3 out in3 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* stack node loads, as in alp_clk_nand2
XMc1 vdd mid1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2 vdd mid2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends alp_clk_nand3

.subckt alp_clk_nor2 in1 in2 out vdd vss wn=0.5u wp=2u
XMn1 out in1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMn2 out in2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp1 mid in1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMp2 out in2 mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* stack node load, an inverted NMOS gate, as in alp_clk_nand2
XMc vss mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends alp_clk_nor2

* delay stage, a short-channel inverter into its own MIM load
* A long channel coupled each input edge into the light output and overshot the rails by up to 0.4 V,
* so the delay now comes from the load and the coupling from the overlap alone.
.subckt alp_clk_delay in out vdd vss cw=4.5u
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCload out vss cap_cmim w={cw} l={cw}
.ends alp_clk_delay

.subckt alp_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb p0 p0b vdd vss

* input buffer, 2x minimum for the 0.5 ns bench edge, then minimum so that ck's fast edge does not
* couple past the rails in the gates it drives
Xin1 clk ckn vdd vss alp_clk_inv wn=1u wp=2u
Xin2 ckn ck vdd vss alp_clk_inv wn=0.5u wp=1u

* p1 enable, waits for the hold delay after p2 is off, and for p0 to be off
Xen1 ckn sdh p0done en1b vdd vss alp_clk_nand3
Xen1i en1b en1 vdd vss alp_clk_inv wn=0.7u wp=1.4u

* p1 falls about 0.5 ns after p1e at fast corners, set by two delay stages
Xlate1a en1 late1a vdd vss alp_clk_delay
Xlate1b late1a en1d vdd vss alp_clk_delay
Xlat1 en1 en1d lat1b vdd vss alp_clk_nor2 wn=1u wp=2u $ narrow PMOS stack, whose channel charge kicks en1d
Xlat1i lat1b lat1 vdd vss alp_clk_inv wn=1u wp=2u
Xe1 en1 lat1 e1b vdd vss alp_clk_nand2
Xe1i e1b e1 vdd vss alp_clk_inv

* p1 drivers, into 34 um2 of NMOS and 39 um2 of PMOS switch gate
Xp1a lat1 p1pre vdd vss alp_clk_inv wn=1.5u wp=3u
Xp1 p1pre p1 vdd vss alp_clk_inv wn=6u wp=12u ng=3
Xp1ba lat1b p1bpre vdd vss alp_clk_inv wn=1.5u wp=3u
Xp1b p1bpre p1b vdd vss alp_clk_inv wn=6u wp=12u ng=3

* p1e drivers, two reference switches
Xp1ea e1 p1epre vdd vss alp_clk_inv
Xp1e p1epre p1e vdd vss alp_clk_inv wn=1.5u wp=3u
Xp1eba e1b p1ebpre vdd vss alp_clk_inv
Xp1eb p1ebpre p1eb vdd vss alp_clk_inv wn=1.5u wp=3u

* p1 off detect, minimum gates
* The done signal rises one gap delay after both p1 gates are off and falls at once, so the next
* phase waits for a full gap but a late phase never sees a stale done.
Xq1b p1b q1b vdd vss alp_clk_inv wn=2u wp=4u $ stiff, so the phase driver's edge does not lift it past the rails
Xoff1 p1 q1b off1 vdd vss alp_clk_nor2 wn=0.5u wp=0.5u $ small stack charge on its inner node
Xgap1a off1 gap1a vdd vss alp_clk_delay
Xgap1b gap1a off1d vdd vss alp_clk_delay
Xdone1 off1 off1d p1doneb vdd vss alp_clk_nand2
Xdone1i p1doneb p1done vdd vss alp_clk_inv
* the inputs' rise coupled p1doneb under ground at slow_cold, so it carries a PMOS gate load, as p2doneb
XMdone1bc vdd p1doneb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p0 pulse once a period, once p1 is off, three delay stages set its width
* x is not cleared before the hold, because the hold loop would then take the offset and the
* finite-gain error on x back out of C3.
Xs ck p1done sb vdd vss alp_clk_nand2
Xsi sb s vdd vss alp_clk_inv
Xpulsea s pulsea vdd vss alp_clk_delay cw=6u
Xpulseb pulsea pulseb vdd vss alp_clk_delay cw=6u
Xpulsec pulseb sdb vdd vss alp_clk_delay cw=6u
Xsdi sdb sd vdd vss alp_clk_inv
Xp0s s sdb p0sb vdd vss alp_clk_nand2
Xp0n p0sb p0n vdd vss alp_clk_inv
Xp0ni p0n p0nb vdd vss alp_clk_inv

* hold delay, three delay stages from p2 off to the p1 enable
Xsh ckn p2done shb vdd vss alp_clk_nand2
Xshi shb sh vdd vss alp_clk_inv
Xpulseha sh pulseha vdd vss alp_clk_delay cw=6u
Xpulsehb pulseha pulsehb vdd vss alp_clk_delay cw=6u
Xpulsehc pulsehb sdhb vdd vss alp_clk_delay cw=6u
Xsdhi sdhb sdh vdd vss alp_clk_inv

* p0 drivers, one loop switch
Xp0a p0n p0pre vdd vss alp_clk_inv wn=0.7u wp=1.4u
Xp0 p0pre p0 vdd vss alp_clk_inv wn=3u wp=6u ng=2
Xp0ba p0nb p0bpre vdd vss alp_clk_inv wn=0.7u wp=1.4u
Xp0b p0bpre p0b vdd vss alp_clk_inv wn=3u wp=6u ng=2

* p0 off detect, as for p1
Xq0b p0b q0b vdd vss alp_clk_inv wn=2u wp=4u $ stiff, so the phase driver's edge does not lift it past the rails
Xoff0 p0 q0b off0 vdd vss alp_clk_nor2 wn=0.5u wp=0.5u $ small stack charge on its inner node
Xgap0a off0 gap0a vdd vss alp_clk_delay
Xgap0b gap0a off0d vdd vss alp_clk_delay
Xdone0 off0 off0d p0doneb vdd vss alp_clk_nand2
Xdone0i p0doneb p0done vdd vss alp_clk_inv

* p2 enable, waits for the pulse delay and for p0 to be off
Xen2 ck sd p0done en2b vdd vss alp_clk_nand3
Xen2i en2b en2 vdd vss alp_clk_inv wn=0.7u wp=1.4u

* p2 falls about 0.7 ns after p2e at fast corners, larger loads than for p1 because p2e drives as much
* gate as p2 and p2eb rises late
Xlate2a en2 late2a vdd vss alp_clk_delay cw=6.5u
Xlate2b late2a en2d vdd vss alp_clk_delay cw=6.5u
Xlat2 en2 en2d lat2b vdd vss alp_clk_nor2 wn=1u wp=2u $ as Xlat1
Xlat2i lat2b lat2 vdd vss alp_clk_inv wn=1u wp=2u
Xe2 en2 lat2 e2b vdd vss alp_clk_nand2
Xe2i e2b e2 vdd vss alp_clk_inv

* p2 drivers, S2, S5o and the CMFB switches, 38 um2 of NMOS and 44 um2 of PMOS switch gate
Xp2a lat2 p2pre vdd vss alp_clk_inv wn=2u wp=4u
Xp2 p2pre p2 vdd vss alp_clk_inv wn=8u wp=16u ng=4
Xp2ba lat2b p2bpre vdd vss alp_clk_inv wn=2u wp=4u
Xp2b p2bpre p2b vdd vss alp_clk_inv wn=8u wp=16u ng=4

* p2e drivers, S4, S5 and S8, 24 um2 of NMOS and 27 um2 of PMOS switch gate, sized as p2 for fast edges
Xp2ea e2 p2epre vdd vss alp_clk_inv wn=2u wp=4u
Xp2e p2epre p2e vdd vss alp_clk_inv wn=8u wp=16u ng=4
* p2eb falls with e2b but rises only once p2e itself has fallen, so the NMOS halves of S4, S5 and S8
* are off before their PMOS halves start to open. Opened the other way round, the PMOS charge left
* a signal-dependent step on x. Xp2es must sense p2e at the far end of its route.
Xp2es p2e p2es vdd vss alp_clk_inv wn=2u wp=4u $ stiff, as Xq2b
Xp2eba p2es e2b p2ebpre vdd vss alp_clk_nand2 wn=4u wp=4u
Xp2eb p2ebpre p2eb vdd vss alp_clk_inv wn=8u wp=16u ng=4

* p2 off detect, as for p1
Xq2b p2b q2b vdd vss alp_clk_inv wn=2u wp=4u $ stiff, so the phase driver's edge does not lift it past the rails
Xoff2 p2 q2b off2 vdd vss alp_clk_nor2 wn=0.5u wp=0.5u $ small stack charge on its inner node
Xgap2a off2 gap2a vdd vss alp_clk_delay
Xgap2b gap2a off2d vdd vss alp_clk_delay
Xdone2 off2 off2d p2doneb vdd vss alp_clk_nand2
Xdone2i p2doneb p2done vdd vss alp_clk_inv
* p2doneb's fast rise coupled p2done 100 mV over vdd at slow_cold, so p2done carries an NMOS gate load.
* With the lighter p2e load the inputs' rise coupled p2doneb 100 mV under ground there, so it carries
* a PMOS gate load.
XMdone2c vss p2done vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdone2bc vdd p2doneb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends alp_clkgen
