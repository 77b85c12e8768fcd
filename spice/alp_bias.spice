* alp_bias: cascode bias, input and output common-mode references
.subckt alp_bias iref lp_bias vbtail vbp vbpc vbnc vbn vbcm vcmi vcmo vdd vss

* Every branch is fed forward from the current forced into iref, so no
* zero-current state exists and no start-up circuit is needed.

* reference, stacked diodes
XMN0 x0 x0 vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u $ 20 uA master
XMN0c iref iref x0 vss sg13_lv_nmos w=16u l=2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u $ sets the Vds of the mirrors

* setting select
* lp_bias high halves every current taken from x0 by turning off half of MN1
* and of MN2. Only gates are switched, so no switch carries a bias current. The
* units are turned off in the low-power setting rather than added, so that in
* the full setting every unit is on and no off-state leakage at 125 C reaches
* its currents.
XMIp full_bias lp_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, drives three switch gates
XMIn full_bias lp_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as MIp
XS1n x0 full_bias g1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries no DC, a few ns into the MN1b and MN2b gates
XS1p x0 lp_bias g1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XS1n, passes x0 at slow_cold
XS1o g1 lp_bias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so its leakage at 125 C takes nothing measurable from x0
xwg1 g1 vss cparasitic c=3f
xwfull full_bias vss cparasitic c=3f

* vbp, a fold-source replica at It/12.5
XMN1a y1n x0 vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u $ 10 uA, half of MN0
XMN1b y1n g1 vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u $ as MN1a, off in the low-power setting
XMN1c vbp iref y1n vss sg13_lv_nmos w=16u l=2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u $ as MN0c
XMP1 y1 vbp vdd vdd sg13_lv_pmos w=40u l=0.7u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u $ 4 units of M3, 20 uA against 250 uA
XMP1c vbp vbpc y1 vdd sg13_lv_pmos w=240u l=0.45u ng=24 as=47.1p ad=47.1p ps=259.4u pd=259.4u $ M5 density, holds y1 at the fold level

* vbpc sets the fold drop D = vdd - n1
* Two paths share the 5 uA of MN2a and MN2b. MPc alone would give D of about
* 0.2 V, rising with temperature. MPx is a replica of the clamp diodes Ma1 and
* Ma2, and MPxc of M5 at its density, so the MPx path takes the current over
* wherever the clamp threshold is low (fast and hot) and holds D there near
* the replica's Vsg at 60 nA/um. At fast_hot that is D = 0.155 V, which
* leaves M3 saturated and the clamps 90 mV under threshold at rest.
* The branch runs at twice the current it needs, so that MN2 can be split into
* two of the master's own 2 / 2 um fingers. Two narrower fingers move D by
* 5 mV against the single finger it replaces.
XMN2a vbpc x0 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, one MN0 finger
XMN2b vbpc g1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MN2a, off in the low-power setting
XMPc vbpc vbpc vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=2 as=0.2385p ad=0.2385p ps=2.41u pd=2.41u $ narrow fingers, Vsg of M5 plus 0.2 V at 125 C
XMPx yx yx vdd vdd sg13_lv_pmos w=80u l=0.2u ng=32 as=15.575p ad=15.575p ps=94.96u pd=94.96u $ 32 clamp units
XMPxc vbpc vbpc yx vdd sg13_lv_pmos w=60u l=0.45u ng=6 as=12.9p ad=12.9p ps=72.58u pd=72.58u $ M5 density at 5 uA

* vbnc
XMP3 y3 vbp vdd vdd sg13_lv_pmos w=20u l=0.7u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u $ 10 uA, M3 density
XMP3c vbnc vbpc y3 vdd sg13_lv_pmos w=120u l=0.45u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u $ M5 density
XMNc vbnc vbnc vss vss sg13_lv_nmos w=3.53u l=2u ng=1 as=1.2p ad=1.2p ps=7.74u pd=7.74u $ Vgs of M7 plus 0.2 V at 125 C

* vbn, a sink replica at 20 uA
* In the low-power setting MP4b is off as well, so vbn carries a quarter of the
* halved current and M9a and M10a an eighth of their full one. M9b and M10b
* then take nearly all of Ic, which keeps vcmfb high enough at fast_hot that
* the off NMOS of the CMFB's vbcm switches does not shunt it.
XMP4a y4 vbp vdd vdd sg13_lv_pmos w=10u l=0.7u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
XMP4b y4 g4 vdd vdd sg13_lv_pmos w=30u l=0.7u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 15 uA, off in the low-power setting
XS4n vbp full_bias g4 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XS1n
XS4p vbp lp_bias g4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XS1p
XS4o g4 full_bias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XS1o
xwg4 g4 vss cparasitic c=3f
XMP4c vbn vbpc y4 vdd sg13_lv_pmos w=240u l=0.45u ng=24 as=47.1p ad=47.1p ps=259.4u pd=259.4u $ M5 density
XMN4c vbn vbnc x4 vss sg13_lv_nmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u $ M7 density
XMN4 x4 vbn vss vss sg13_lv_nmos w=64u l=4u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u $ M9a density

* vbtail, a tail replica whose drain sits near the real tail level
XMP6 y6 vbp vdd vdd sg13_lv_pmos w=40u l=0.7u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u $ 20 uA
XMP6c vbtail vbpc y6 vdd sg13_lv_pmos w=240u l=0.45u ng=24 as=47.1p ad=47.1p ps=259.4u pd=259.4u $ M5 density
XMR6 vbtail vcmi t6 vss sg13_lv_nmos w=20u l=0.6u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u $ M1 density
XMN6 t6 vbtail vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ M0 / 22.5, 20 uA against 450 uA

* vcmi, pair Vgs plus tail Vdsat plus margin
XMP7 y7 vbp vdd vdd sg13_lv_pmos w=20u l=0.7u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u $ 10 uA
XMP7c vcmi vbpc y7 vdd sg13_lv_pmos w=120u l=0.45u ng=12 as=24.3p ad=24.3p ps=134.9u pd=134.9u $ M5 density
XMNv vcmi vcmi vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow diode

* vbcm, a half-OTA replica at 1/5 with the same finger widths
* The replica sink takes exactly It - Itail/2, so vbcm is the vcmfb level
* that balances the real OTA, mirror errors included.
XMPr nr vbp vdd vdd sg13_lv_pmos w=100u l=0.7u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u $ M3 / 5
XMPrc vbcm vbpc nr vdd sg13_lv_pmos w=60u l=0.45u ng=6 as=12.9p ad=12.9p ps=72.58u pd=72.58u $ M5 / 5
XMRp nr vcmi tr vss sg13_lv_nmos w=40u l=0.6u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u $ M1 / 5
XMRt tr vbtail vss vss sg13_lv_nmos w=9u l=1u ng=2 as=2.385p ad=2.385p ps=14.56u pd=14.56u $ M0 / 10, carries what MRp carries
XMNrc vbcm vbnc sr vss sg13_lv_nmos w=16u l=2u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u $ M7 / 5
XMNra sr vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ M9a / 5
XMNrb sr vbcm vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ M9b / 5

* vcmo at vdd/2
XR1 vdd vcmo vss rppd w=1u l=77u $ about 20 kohm, 30 uA at 1.2 V, 10 kohm against the 40 uS that C2 and Cs switch onto vcmo
XR2 vcmo vss vss rppd w=1u l=77u $ as XR1

* decoupling
* vcmi, vcmo and vbcm take switched-capacitor charge every clock, so they
* get the larger capacitors. vbpc and vbnc also carry the gates of M11 to
* M14, whose sources swing during a step, so they get 2 pF.
XCcmi vcmi vss cap_cmim w=45u l=45u $ 3 pF
XCcmo vcmo vss cap_cmim w=45u l=45u $ 3 pF
XCbcm vbcm vss cap_cmim w=45u l=45u $ 3 pF
XCbtail vbtail vss cap_cmim w=26u l=26u $ 1 pF
XCbn vbn vss cap_cmim w=26u l=26u $ 1 pF
XCbnc vbnc vss cap_cmim w=37u l=37u $ 2 pF
XCbp vbp vdd cap_cmim w=26u l=26u $ 1 pF
XCbpc vbpc vdd cap_cmim w=37u l=37u $ 2 pF
.ends alp_bias
