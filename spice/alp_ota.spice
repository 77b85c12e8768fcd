* alp_ota: NMOS-input folded cascode with slew-rate enhancer
.subckt alp_ota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss

* input pair and tail
XM0 tail vbtail vss vss sg13_lv_nmos w=160u l=1u ng=20 as=31.6p ad=31.6p ps=175.9u pd=175.9u $ 400 uA, Vdsat near 0.15 V, L 1 um for the input common-mode rejection the CMFB loop needs
XM1 n1 inp tail vss sg13_lv_nmos w=100u l=0.5u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u $ 50 um2 for offset, gm near 3 mS
XM2 n2 inn tail vss sg13_lv_nmos w=100u l=0.5u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u $ as M1

* fold sources
XM3 n1 vbp vdd vdd sg13_lv_pmos w=250u l=1u ng=25 as=49p ad=49p ps=269.8u pd=269.8u $ 250 uA saturated in 0.25 V
XM4 n2 vbp vdd vdd sg13_lv_pmos w=250u l=1u ng=25 as=49p ad=49p ps=269.8u pd=269.8u $ as M3

* cascodes
XM5 outn vbpc n1 vdd sg13_lv_pmos w=100u l=0.7u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u $ gm against fold-node load
XM6 outp vbpc n2 vdd sg13_lv_pmos w=100u l=0.7u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u $ as M5
XM7 outn vbnc s1 vss sg13_lv_nmos w=40u l=2u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u $ low Vdsat for the swing
XM8 outp vbnc s2 vss sg13_lv_nmos w=40u l=2u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u $ as M7

* sinks, half under vbn and half under vcmfb
XM9a s1 vbn vss vss sg13_lv_nmos w=20u l=4u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u $ 25 uA, long for output resistance
XM9b s1 vcmfb vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 25 uA, W/L of M9a at a quarter of its gate, which loads the CMFB sense capacitors
XM10a s2 vbn vss vss sg13_lv_nmos w=20u l=4u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u $ as M9a
XM10b s2 vcmfb vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ as M9b

* enhancer output cascodes
* The mirror drains reach the outputs only through these, so their
* subthreshold rest current never loads the outputs directly, while the
* slewing current bypasses M5 to M8, whose gates are fixed.
XM11 outp vbpc j1 vdd sg13_lv_pmos w=320u l=0.13u ng=40 as=62p ad=62p ps=343.5u pd=343.5u $ passes 600 uA, keeps Ma3 saturated
XM12 outn vbpc j2 vdd sg13_lv_pmos w=320u l=0.13u ng=40 as=62p ad=62p ps=343.5u pd=343.5u $ as M11
XM13 outn vbnc k1 vss sg13_lv_nmos w=200u l=0.3u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ passes 750 uA, keeps Ma9 near saturation
XM14 outp vbnc k2 vss sg13_lv_nmos w=200u l=0.3u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ as M13

* auxiliary enhancer, the circuit of "Slew rate enhancement method for
* folded-cascode amplifiers" (Electronics Letters 44(21), 2008) turned over
* for an NMOS pair. When n1 falls, Ma1 clamps it, Ma3 sources 4 Ip into outp
* through M11, and Ma5, Ma7 and Ma9 sink 5 Ip from outn through M13. Ma2 to
* Ma10 do the same for n2.
XMa1 n1 n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u $ short for high Vth, off at rest
XMa2 n2 n2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u $ as Ma1
XMa3 j1 n1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.68p ad=6.68p ps=39.34u pd=39.34u $ four times Ma1, the injecting ratio
XMa4 j2 n2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.68p ad=6.68p ps=39.34u pd=39.34u $ four times Ma1, the injecting ratio
XMa5 p1 n1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u $ five times Ma1, the pulling ratio
XMa6 p2 n2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u $ five times Ma1, the pulling ratio
XMa7 p1 p1 vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u $ long, lower Vth than Ma9
XMa8 p2 p2 vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u $ as Ma7
XMa9 k1 p1 vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u $ near 1:1 with Ma7 at 750 uA
XMa10 k2 p2 vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u $ as Ma9

.ends alp_ota
