# Enhancer cascodes M11 to M14

M11 to M14 sit between the enhancer mirrors and the outputs. They keep the
mirrors' rest conductance off the outputs and let the slewing current bypass
M5 to M8, whose gates are fixed. The publication's enhancer has ten devices
and drives the outputs directly. Its gates share vbpc and vbnc with M5 to M8.

## Sizes

With m = 3 and n = 4 the peaks in `ota_slew` are 250 to 350 uA through M11
and 285 to 515 uA through M13 (device currents from a schematic run of the
deck with the currents saved). M11 and M12 are 160 / 0.13 um and M13 and M14
are 200 / 0.3 um, two thirds of the width they had for m = 5. The narrower
devices carry less capacitance on j and k, which the stage sees as overshoot
after a step (`extracted-settling.md`).

## Keep-alive currents

j and k float when the enhancer is off: Ma3 and Ma9 carry a fraction of a
microamp, and M11 and M13 are deep in subthreshold. After a step those nodes
return along a 1/t law, and their charge reaches the outputs. M15 and M16
(two M3 fingers each, gate vbp) now push 10 uA into j1 and j2, and M17 and
M18 (eight M9a fingers each, gate vbn) pull 10 uA out of k1 and k2. Each output
gets 10 uA from one of M11, M12 and loses 10 uA through one of M13, M14, so
the outputs see no net current, and the mismatch of the four devices is worth
well under 0.1 mV of input offset.

The cost is output resistance. M11 and M13 have a gm/gds of only about 20
and 13, so each 5 uA of keep-alive current takes about 1 dB of gain at
slow_hot (64.6 dB at 5 uA, 63.5 dB at 10 uA), and M5 at 0.45 um instead of
0.35 um gives about 1 dB back. At full-scale output M11 and M13 leave saturation at
slow_hot (Vds 0.12 and 0.10 V against Vdsat 0.15 and 0.14 V), which is part of
the loss of gain at +-0.4 V (`output-swing.md`).

## Bias lines during a step

`signoff sim signoff/alpfold.toml ota_slew --corner C`, extracted:

| corner | vbpc_dip_mv | vbnc_dip_mv |
|---|---|---|
| tt | 1.6 | 7.7 |
| slow_hot | 2.2 | 5.3 |
| slow_cold | 3.1 | 8.9 |
| fast_cold | 2.1 | 9.2 |
| fast_hot | 5.9 | 6.1 |

The 2 pF on vbpc and vbnc (XCbpc, XCbnc) hold the lines within 10 mV.

## A separate bias line

The first resize left Ma3 and Ma9 in triode at the clamp's peak (0.07 to
0.13 V of Vds), and a line about 0.2 V under vbpc for M11 and M12 and one
about 0.15 V over vbnc for M13 and M14 was proposed. We tried it on the
schematic with ideal level shifts from vbpc and vbnc inside the OTA:

| shift of the cascode gates | slew_vus tt / slow_hot | settle_ns tt / slow_hot | gain at +-0.4 V, slow_hot | final_error_mv, slow_hot |
|---|---|---|---|---|
| none | 205 / 178 | 18.1 / 23.2 | 56.6 dB | 2.89 |
| 0.10 V and 0.075 V | 227 / 200 | 17.5 / 21.6 | 54.5 dB | 3.40 |
| 0.20 V and 0.15 V | 237 / 212 | 17.4 / 20.8 | 53.0 dB | 4.19 |

(`stage_step` and `ota_swing` with `--schematic`, on the design of attempt 1
in `extracted-settling.md` before its bias replicas moved to 0.45 um.)

The lines do what was hoped at the peak, but at rest the same shift puts j
0.1 to 0.2 V lower, and with the output at +0.2 V M11 then has almost no Vds.
At 1.08 V the rest level of j has only about 0.1 V above the high output, and
the mirror output needs Vdsat at the peak, so one fixed gate cannot serve both
ends of a 1000:1 current range. The function row at slow_hot would fail with
the full shift, so the separate lines were not added and alp_ota keeps its
ports.
