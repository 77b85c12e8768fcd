* alp_ota: NMOS-input folded cascode with slew-rate enhancer
.subckt alp_ota inp inn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss balb

* input pair and tail
XM0 tail vbtail vss vss sg13_lv_nmos w=90u l=1u ng=20 as=17.775p ad=17.775p ps=102.4u pd=102.4u $ 450 uA, unit 4.5/1; W/L of 90 keeps vbtail above the tail node, so the replica in alp_bias can follow it
XM1 n1 inp tail vss sg13_lv_nmos w=200u l=0.6u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ unit 10/0.6, 120 um2 for 0.5 mV of pair offset sigma, near weak inversion for gm
XM2 n2 inn tail vss sg13_lv_nmos w=200u l=0.6u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ as M1

* fold sources, It = 250 uA
XM3 n1 vbp vdd vdd sg13_lv_pmos w=500u l=0.7u ng=50 as=96.5p ad=96.5p ps=529.3u pd=529.3u $ unit 10/0.7, saturated at 0.17 V and 125 C; L 0.7 for the fold-node resistance and less dL offset
XM4 n2 vbp vdd vdd sg13_lv_pmos w=500u l=0.7u ng=50 as=96.5p ad=96.5p ps=529.3u pd=529.3u $ as M3

* cascodes, Ic = 25 uA
XM5 outn vbpc n1 vdd sg13_lv_pmos w=300u l=0.45u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ unit 10/0.45, weak inversion for 0.15 V of Vdsat at 125 C, L 0.45 for gain at 1.08 V
XM6 outp vbpc n2 vdd sg13_lv_pmos w=300u l=0.45u ng=30 as=58.5p ad=58.5p ps=321.7u pd=321.7u $ as M5
XM7 outn vbnc s1 vss sg13_lv_nmos w=80u l=2u ng=10 as=16.4p ad=16.4p ps=92.1u pd=92.1u $ unit 8/2, low Vdsat for the swing
XM8 outp vbnc s2 vss sg13_lv_nmos w=80u l=2u ng=10 as=16.4p ad=16.4p ps=92.1u pd=92.1u $ as M7

* sinks, a quarter under vbn and three quarters under vcmfb
XM9a s1 vbn vss vss sg13_lv_nmos w=20u l=4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ 6.25 uA, unit 4/4, long for output resistance
XM9b s1 vcmfb vss vss sg13_lv_nmos w=15u l=1u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u $ 18.75 uA, unit 3/1, three quarters of Ic for common-mode loop gain
XM10a s2 vbn vss vss sg13_lv_nmos w=20u l=4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ as M9a
XM10b s2 vcmfb vss vss sg13_lv_nmos w=15u l=1u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u $ as M9b

* enhancer output cascodes
* The mirror drains reach the outputs only through these, so their
* subthreshold rest current never loads the outputs directly, while the
* slewing current bypasses M5 to M8, whose gates are fixed.
XM11 outp vbpc j1 vdd sg13_lv_pmos w=160u l=0.13u ng=20 as=31.6p ad=31.6p ps=175.9u pd=175.9u $ unit 8/0.13, passes 350 uA
XM12 outn vbpc j2 vdd sg13_lv_pmos w=160u l=0.13u ng=20 as=31.6p ad=31.6p ps=175.9u pd=175.9u $ as M11
XM13 outn vbnc k1 vss sg13_lv_nmos w=200u l=0.3u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ unit 10/0.3, passes 500 uA
XM14 outp vbnc k2 vss sg13_lv_nmos w=200u l=0.3u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u $ as M13

* keep-alive currents through the enhancer cascodes
* j and k would otherwise float when the enhancer is off and drain back
* into the outputs through M11 to M14 with a 1/t tail, which stretched
* settling. 10 uA brings each node back to its rest level within a few ns.
* M15 pushes into outp what M18 pulls from it, and M16 and M17 do the
* same on outn, so the outputs see no net current.
XM15 j1 vbp vdd vdd sg13_lv_pmos w=20u l=0.7u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u $ two M3 fingers, 10 uA
XM16 j2 vbp vdd vdd sg13_lv_pmos w=20u l=0.7u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u $ as M15
XM17 k1 vbn vss vss sg13_lv_nmos w=32u l=4u ng=8 as=6.68p ad=6.68p ps=39.34u pd=39.34u $ eight M9a fingers, 10 uA, long for output resistance
XM18 k2 vbn vss vss sg13_lv_nmos w=32u l=4u ng=8 as=6.68p ad=6.68p ps=39.34u pd=39.34u $ as M17

* auxiliary enhancer, the circuit of "Slew rate enhancement method for
* folded-cascode amplifiers" (Electronics Letters 44(21), 2008) turned over
* for an NMOS pair, with m = 3 and n = 4. When n1 falls, Ma1 clamps it, Ma3
* sources 3 Ip into outp through M11, and Ma5, Ma7 and Ma9 sink 4 Ip from
* outn through M13. Ma2 to Ma10 do the same for n2.
* Ma1 to Ma6 share one PMOS unit of 2.5/0.2 and Ma7 to Ma10 one NMOS unit of
* 3/0.3. The short units keep the gate load on n1 and p1 small, which
* shortens the turn-on delay and the turn-off lag of the enhancer.
XMa1 n1 n1 vdd vdd sg13_lv_pmos w=15u l=0.2u ng=6 as=3.225p ad=3.225p ps=20.08u pd=20.08u $ 6 units
XMa2 n2 n2 vdd vdd sg13_lv_pmos w=15u l=0.2u ng=6 as=3.225p ad=3.225p ps=20.08u pd=20.08u $ as Ma1
XMa3 j1 n1 vdd vdd sg13_lv_pmos w=45u l=0.2u ng=18 as=8.925p ad=8.925p ps=54.64u pd=54.64u $ 6m units
XMa4 j2 n2 vdd vdd sg13_lv_pmos w=45u l=0.2u ng=18 as=8.925p ad=8.925p ps=54.64u pd=54.64u $ as Ma3
XMa5 p1 n1 vdd vdd sg13_lv_pmos w=60u l=0.2u ng=24 as=11.775p ad=11.775p ps=71.92u pd=71.92u $ 6n units
XMa6 p2 n2 vdd vdd sg13_lv_pmos w=60u l=0.2u ng=24 as=11.775p ad=11.775p ps=71.92u pd=71.92u $ as Ma5
XMa7 p1 p1 vss vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.29p ad=7.29p ps=43.86u pd=43.86u $ 12 units, 1:1 with Ma9
XMa8 p2 p2 vss vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.29p ad=7.29p ps=43.86u pd=43.86u $ as Ma7
XMa9 k1 p1 vss vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.29p ad=7.29p ps=43.86u pd=43.86u $ as Ma7
XMa10 k2 p2 vss vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.29p ad=7.29p ps=43.86u pd=43.86u $ as Ma7

* fold-node balance, S10 on p0b
* It closes with S9 and opens after it, so the fold nodes are level when x is
* released after a clipped hold. The drain is the middle strip of the two
* fingers and the source the two end strips, as drawn.
XM19 n1 balb n2 vdd sg13_lv_pmos w=14u l=0.2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ PMOS alone, the fold nodes sit 0.09 to 0.25 V under vdd; 14 um left 2.52 mV after the packet at fast_cold (7 um 3.27, 28 um 2.08 for twice the p0b load); L as the PMOS halves of the loop switches

.ends alp_ota
