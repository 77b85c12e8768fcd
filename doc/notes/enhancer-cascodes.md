# Enhancer cascodes on vbpc and vbnc

## What was seen

M11 to M14, the cascodes between the enhancer mirrors and the outputs, have
their gates on vbpc and vbnc, the lines of the main cascodes. In the first cut
(M11 320 / 0.13 um, M13 200 / 0.3 um, 1 pF on each line) a step pulled vbpc
down by 29 mV and vbnc by 51 mV at fast_hot in `ota_slew`, and the lines
recovered only near the end of p2.

## Cause

During a step the sources of the active cascodes (j1, k1) move by 0.3 to
0.5 V, and their gate-source capacitance kicks the bias lines, which are
driven only by 2.5 to 10 uA diodes.

## Fix

- 2 pF on vbpc and on vbnc in alp_bias (XCbpc, XCbnc, 37 x 37 um).
- M11 and M12 are 240 / 0.13 um (31 um2 of gate, was 42 um2).
- M13 and M14 grew to 300 / 0.3 um (90 um2, was 60 um2), because the pulling
  mirror needs the Vds that a wider cascode leaves it, see below.
- `ota_slew` prints `vbpc_dip_mv` and `vbnc_dip_mv`, the largest fall of each
  line under its level before the first step.

`signoff sim signoff/alpfold.toml ota_slew --corner C`, schematic:

| corner | vbpc_dip_mv | vbnc_dip_mv | first cut vbpc / vbnc |
|---|---|---|---|
| tt | 0.65 | 9.07 | 6.5 / 25.1 |
| slow_hot | 3.05 | 7.42 | 20.0 / 21.5 |
| slow_cold | 0.53 | 10.91 | 2.1 / 21.1 |
| fast_cold | 0.00 | 10.08 | 2.1 / 20.7 |
| fast_hot | 9.66 | 8.81 | 28.9 / 51.3 |

## A separate bias line

The shared lines also cost current at the peak. vbpc sits a fold drop plus
Vsg5 under vdd, so Ma3 keeps vdd - vbpc - Vsg11, and vbnc sits an M9 Vds plus
Vgs7 over ground, so Ma9 keeps vbnc - Vgs13. At the clamp's peak in
`ota_slew` (measured on the same decks with the device values saved), Ma3 has
0.07 to 0.11 V of Vds against a Vdsat of 0.20 to 0.27 V, and Ma9 0.05 to
0.13 V against 0.16 to 0.26 V, at every corner. Both mirror outputs are in
triode, which lowers m and n at the peak and makes the common-mode balance
depend on the corner.

A gate line for M11 and M12 about 0.2 V under vbpc, and one for M13 and M14
about 0.15 V over vbnc, would give both mirror outputs their saturation
voltage, and would let M11 to M14 be about half as wide. That needs two new
ports on alp_ota and alp_bias. They are not added here, and the decoupling
above stands in meanwhile.
