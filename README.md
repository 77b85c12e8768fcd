# alpfold

alpfold is the first stage of a MEMS capacitive readout on IHP SG13G2: a fully
differential switched-capacitor charge amplifier that transfers the charge
sampled on C1 into C2 at 10 MS/s, with a gain of C1/C2 = 1, and holds each result
on C3 for the rest of the clock period. It runs from 1.08 to 1.32 V over -40 to
125 C and is built from sg13_lv devices and the kit's MIM capacitors.

Its folded-cascode OTA has an NMOS input pair and carries the ten-device
slew-rate enhancer of "Slew rate enhancement method for folded-cascode
amplifiers" (Electronics Letters 44(21), 2008), turned over for an NMOS pair.
When a shock drives a large charge packet, the enhancer's clamp diodes turn on
and mirror up to five times the fold current into the outputs, so the large step
settles inside the same amplification phase as a small one. At rest the clamp
diodes sit in subthreshold and the enhancer draws about 0.2 uA.

## Block diagram

```
                  iref (20 uA)                 clk (10 MHz)
                      |                             |
               +------v------+              +-------v------+
               |  alp_bias   |              |  alp_clkgen  |
               +--+-------+--+              +-------+------+
       vbtail vbp |       | vcmi vcmo vbcm          | p1 p1e p2 p2e p0 and bars
       vbpc vbnc  |       |                         |
       vbn        |   +---v-------------------------v---+
                  |   |  alp_sc: S1 to S9, C1 C2 C3 CL  |
  vinp, vinn -------->|  (alp_tgate_*, cap_cmim)        |---+--> outp, outn
                  |   +--------+---------------^--------+   |
                  |         xp, xn             | outp, outn |
                  |   +--------v---------------+--------+   |
                  +-->|  alp_ota: pair, folded cascode, |   |
                      |  enhancer Ma1 to Ma10, M11-M14  |   |
                      +----------------^----------------+   |
                                       | vcmfb              |
                               +-------+-------+            |
                               |   alp_cmfb    |<-----------+
                               +---------------+
```

| cell | file | contents |
|---|---|---|
| alp_stage | `spice/alp_stage.spice` | the stage, ports `vdd vss iref clk vinp vinn outp outn` |
| alp_ota | `spice/alp_ota.spice` | NMOS pair, folded cascode, enhancer Ma1 to Ma10 with output cascodes M11 to M14 |
| alp_bias | `spice/alp_bias.spice` | wide-swing cascode bias, vcmi from a pair and tail replica, vcmo, vbcm from a half-OTA replica |
| alp_cmfb | `spice/alp_cmfb.spice` | switched-capacitor common-mode feedback |
| alp_sc | `spice/alp_sc.spice` | switches S1 to S9 and the capacitors C1, C2, C3, CL |
| alp_clkgen | `spice/alp_clkgen.spice` | non-overlapping p1, p1e, p2, p2e and two p0 pulses a period |
| alp_tgate_loop, _track, _ref | `spice/alp_tgate_*.spice` | the three transmission-gate sizes |

## Switch timing

The clock's high half is the amplification phase p2 and its low half is the
hold and sampling phase p1. p1e and p2e fall about half a nanosecond before p1
and p2. S3 opens first at the end of p1, and S4, S5 and S8, the switches at
vcmi potential, open first at the end of p2. A p0 pulse shorts xp to xn in
each gap, so x starts both phases with no differential charge.

| switch | between | closed in |
|---|---|---|
| S1 | vin and C1 bottom | p1 |
| S2 | C1p bottom and C1n bottom | p2 |
| S3 | C1 top and vcmi | p1e |
| S4 | C1 top and x | p2e |
| S5 | C2 left and x | p2e |
| S5o | C2 right and out | p2 |
| S6, S6o | C2 left and vcmi, C2 right and vcmo | p1 |
| S7 | C3 left and x | p1 |
| S8 | C3 left and vcmi | p2e |
| S9 | xp and xn | p0 |

## Results

Every figure below comes from the schematic netlists, with junction areas on
every device and estimated wire loads, at tt (1.2 V, 27 C), from
`signoff sim signoff/alpfold.toml BENCH --corner tt` on this version. No layout
is drawn yet, so no figure is extracted. The whole set of corners is run by
`signoff run`, and what it does not meet is listed in `signoff/pending`.

| row | limit | tt, schematic | bench |
|---|---|---|---|
| settling | 40 ns max | 9.59 ns | stage_step |
| slew_rate | 150 V/us min | 354 V/us | stage_step |
| function | 4 mV max | 2.98 mV | stage_step |
| function_typical | 4 mV max | 3.11 mV | stage_sequence |
| supply_current | 1.3 mA max | 0.712 mA | stage_step |
| dc_gain | 60 dB min | 63.45 dB | ota_open |
| phase_margin | 60 deg min | 77.4 deg at 48.9 MHz | stage_loop |
| hold_phase_margin | 60 deg min | 77.2 deg at 52.2 MHz | stage_loop |
| cmfb_phase_margin | 60 deg min | 112 deg at 6.4 MHz | stage_loop |
| startup | 3 us max | 0.50 us | stage_startup |
| clock_gap | 0.3 ns min | 0.51 ns | clkgen |
| offset, 30 samples | 1.5 mV sigma max | 3.08 mV (27 C), 3.43 mV (125 C), not met | stage_offset |
| noise (stretch) | 150 uV max | 129 uV, a .noise estimate of p2 alone | stage_noise |
| thd (stretch), model_settling | | not built, the model is pending | model |

The offset row takes the worse of two readings of a zero sample, both divided
by 1 + G: the output just before p2e falls (1.16 mV sigma at 27 C) and the held
output late in p1 (3.08 mV). Only the second misses the limit, for the reason
given in `doc/notes/held-offset.md`.

The whole `signoff run` of this version (`make test`, schematic) gives these
worst-case figures at the five corners. Rows outside their limits at a corner
other than tt stand in `signoff/pending`.

| row | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| settling (ns) | 9.59 | 32.2 | 18.3 | 17.2 | 9.51 |
| slew_rate (V/us) | 354 | 408 | 226 | 344 | 615 |
| function (mV) | 2.98 | 12.2 | 4.45 | 3.16 | 1.89 |
| dc_gain (dB) | 63.4 | 57.9 | 62.5 | 66.6 | 77.5 |
| phase_margin (deg) | 77.4 | 78.4 | 77.0 | 74.7 | 58.7 |
| hold_phase_margin (deg) | 77.2 | 79.3 | 74.8 | 75.7 | 59.4 |
| cmfb_phase_margin (deg) | 112 | 116 | 111 | 111 | 128 |
| startup (us) | 0.50 | 0.60 | 0.80 | 1.30 | 1.50 |
| clock_gap (ns) | 0.51 | 0.80 | 0.51 | 0.36 | 0.55 |

Other figures of the tt runs: the x common mode at the end of p2 is 0.564 V,
the clamp turns on 1.29 ns into a full-scale step, and the enhancer rests at
0.21 uA. In its own charge-amplifier bench (`ota_slew`), the OTA slews at
243 V/us and the enhancer's output cascode M13 peaks at 892 uA while M5 stays
at 219 uA.

One clock period of the whole stage takes about 6.2 s of CPU time in ngspice
(stage_step at tt, 4.45 periods in 27.7 s of one thread, the deck of the whole `signoff run` above).

## Commands

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off
command of this machine. Both commands below install the Python packages
themselves.

```
make stage    # stage_step at tt, prints its figures
make test     # measurement tests, signoff run on each configuration, the pending list
```

`make test` runs `signoff run` whole on every configuration in `signoff/` and
then prints `signoff/pending`. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. While rows and parts are pending it ends
in SIGNOFF OPEN.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | the hand-written subcircuits, one block a file |
| `benches/` | ngspice decks, and `measure.py`, which reads their wrdata files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of `measure.py`, with malformed inputs in `tests/cases/` |
| `doc/design_review.rst` | the review table of the plan |
| `doc/notes/` | design failures met on the way, with cause and fix |
