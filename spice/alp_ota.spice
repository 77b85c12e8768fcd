* alp_ota: NMOS-input folded cascode with slew-rate enhancer
.subckt alp_ota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss

* input pair and tail
XM0 tail vbtail vss vss sg13_lv_nmos w=80u l=1u ng=20 as=15.8p ad=15.8p ps=91.9u pd=91.9u $ 400 uA, unit 4/1; W/L of 80 keeps vbtail above the tail node, so the replica in alp_bias can follow it
XM1 n1 inp tail vss sg13_lv_nmos w=200u l=0.6u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ unit 10/0.6, 120 um2 for 0.5 mV of pair offset sigma, near weak inversion for gm
XM2 n2 inn tail vss sg13_lv_nmos w=200u l=0.6u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ as M1

* fold sources, It = 225 uA
XM3 n1 vbp vdd vdd sg13_lv_pmos w=450u l=0.7u ng=45 as=87p ad=87p ps=477.4u pd=477.4u $ unit 10/0.7, saturated at 0.17 V and 125 C; L 0.7 for the fold-node resistance and less dL offset
XM4 n2 vbp vdd vdd sg13_lv_pmos w=450u l=0.7u ng=45 as=87p ad=87p ps=477.4u pd=477.4u $ as M3

* cascodes, Ic = 25 uA
XM5 outn vbpc n1 vdd sg13_lv_pmos w=300u l=0.35u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ unit 10/0.35, weak inversion for 0.15 V of Vdsat at 125 C, short for a light fold node
XM6 outp vbpc n2 vdd sg13_lv_pmos w=300u l=0.35u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ as M5
XM7 outn vbnc s1 vss sg13_lv_nmos w=80u l=2u ng=10 as=16.4p ad=16.4p ps=92.1u pd=92.1u $ unit 8/2, low Vdsat for the swing
XM8 outp vbnc s2 vss sg13_lv_nmos w=80u l=2u ng=10 as=16.4p ad=16.4p ps=92.1u pd=92.1u $ as M7

* sinks, half under vbn and half under vcmfb
XM9a s1 vbn vss vss sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ 12.5 uA, unit 8/4, long for output resistance
XM9b s1 vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 12.5 uA, unit 2/1, 10 um2 of gate on the CMFB sense capacitors
XM10a s2 vbn vss vss sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ as M9a
XM10b s2 vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ as M9b

* enhancer output cascodes
* The mirror drains reach the outputs only through these, so their
* subthreshold rest current never loads the outputs directly, while the
* slewing current bypasses M5 to M8, whose gates are fixed. They share
* vbpc and vbnc with M5 to M8, which leaves Ma3 and Ma9 only about 0.1 V
* at the peak, hence the width.
XM11 outp vbpc j1 vdd sg13_lv_pmos w=240u l=0.13u ng=30 as=46.8p ad=46.8p ps=259.7u pd=259.7u $ unit 8/0.13, passes 450 uA
XM12 outn vbpc j2 vdd sg13_lv_pmos w=240u l=0.13u ng=30 as=46.8p ad=46.8p ps=259.7u pd=259.7u $ as M11
XM13 outn vbnc k1 vss sg13_lv_nmos w=300u l=0.3u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ unit 10/0.3, passes 560 uA
XM14 outp vbnc k2 vss sg13_lv_nmos w=300u l=0.3u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ as M13

* auxiliary enhancer, the circuit of "Slew rate enhancement method for
* folded-cascode amplifiers" (Electronics Letters 44(21), 2008) turned over
* for an NMOS pair, with m = 5 and n = 6. When n1 falls, Ma1 clamps it, Ma3
* sources 5 Ip into outp through M11, and Ma5, Ma7 and Ma9 sink 6 Ip from
* outn through M13. Ma2 to Ma10 do the same for n2.
* Ma1 to Ma6 share one PMOS unit of 2.5/0.3 and Ma7 to Ma10 one NMOS unit of
* 5/0.5. L 0.3 gives the clamp family the best ratio of peak current at
* slow_cold to rest current at fast_hot, where the rest current sets the
* size.
XMa1 n1 n1 vdd vdd sg13_lv_pmos w=15u l=0.3u ng=6 as=3.225p ad=3.225p ps=20.08u pd=20.08u $ 6 units
XMa2 n2 n2 vdd vdd sg13_lv_pmos w=15u l=0.3u ng=6 as=3.225p ad=3.225p ps=20.08u pd=20.08u $ as Ma1
XMa3 j1 n1 vdd vdd sg13_lv_pmos w=75u l=0.3u ng=30 as=14.62p ad=14.62p ps=89.2u pd=89.2u $ 6m units
XMa4 j2 n2 vdd vdd sg13_lv_pmos w=75u l=0.3u ng=30 as=14.62p ad=14.62p ps=89.2u pd=89.2u $ as Ma3
XMa5 p1 n1 vdd vdd sg13_lv_pmos w=90u l=0.3u ng=36 as=17.48p ad=17.48p ps=106.5u pd=106.5u $ 6n units
XMa6 p2 n2 vdd vdd sg13_lv_pmos w=90u l=0.3u ng=36 as=17.48p ad=17.48p ps=106.5u pd=106.5u $ as Ma5
XMa7 p1 p1 vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u $ 12 units, 1:1 with Ma9
XMa8 p2 p2 vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u $ as Ma7
XMa9 k1 p1 vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u $ as Ma7
XMa10 k2 p2 vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u $ as Ma7

.ends alp_ota
