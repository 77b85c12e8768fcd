# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at three crossings of the
ranges that the five corners do not cover, and at slow_cold beside them:

- `slow_fast_passives`: ss transistors at 1.08 V and 125 C with the resistors,
  capacitors and bipolars at their best case (`bcs`);
- `fast_slow_passives`: ff transistors at 1.32 V and -40 C with the passives
  at their worst case (`wcs`);
- ff transistors at 1.08 V and 125 C (`fast_hot` with `--at vdd=1.08`).

The two passive crossings are corners of `crossings/alpfold_crossings.toml`,
which includes `signoff/alpfold.toml` and lives outside `signoff/`, so CI
does not run it. A crossing starts the transient benches from the levels of
the corner with the same supply and temperature (`benches/stage_levels.inc`).

## Commands

`make crossings` builds the layout and runs these two commands. This record
was made with the two commands alone, on three cores, on the design as
committed with these notes (the layout was already built by `make layout`):

```
signoff sim -j 3 crossings/alpfold_crossings.toml ota_open ota_swing clkgen tgate_ron stage_loop stage_step --corner slow_cold,slow_fast_passives,fast_slow_passives --out build/crossings/passives
signoff sim -j 3 signoff/alpfold.toml ota_open ota_swing clkgen tgate_ron stage_loop stage_step --corner fast_hot --at vdd=1.08 --out build/crossings/fast_low
```

The OTA is the extracted layout in every bench that uses it; the switches,
capacitors, bias, CMFB and clock generator are schematics.

## Results

Every row of `signoff/alpfold.toml` that these benches feed was met at every
crossing. Nothing failed, so no crossing was added to `signoff/pending`.

| figure | limit | slow_cold | ss, 1.08 V, 125 C, passives bcs | ff, 1.32 V, -40 C, passives wcs | ff, 1.08 V, 125 C |
|---|---|---|---|---|---|
| settling (ns) | 40 max | 25.97 | 29.45 | 22.91 | 23.48 |
| slew_rate (V/us) | 150 min | 182.3 | 193.6 | 212.2 | 190.2 |
| function (mV) | 4 max | 1.31 | 1.36 | 1.42 | 2.00 |
| supply_current (mA) | 1.3 max | 0.741 | 0.749 | 0.772 | 0.769 |
| cm_excursion (mV) | | 118.3 | 52.6 | 90.7 | 38.7 |
| dc_gain (dB) | 60 min | 67.71 | 63.49 | 71.36 | 62.31 |
| gain at +-0.4 V (dB) | | 64.77 | 55.08 | 70.38 | 58.20 |
| clamp_margin (mV), own row | 80 min | 273.1 | 136.4 | 174.6 | 98.7 |
| phase_margin (deg) | 60 min | 64.29 | 66.42 | 66.84 | 66.86 |
| hold_phase_margin (deg) | 60 min | 62.67 | 68.29 | 68.35 | 67.25 |
| cmfb_phase_margin (deg) | 60 min | 104.9 | 105.6 | 104.9 | 104.1 |
| clock_gap (ns) | 0.3 min | 0.928 | 0.947 | 0.431 | 0.647 |
| clock_nodes (mV), own row | 100 max | 89.9 | 81.1 | 94.5 | 70.4 |
| turn_off_order (ps), own row | 20 min | 248.9 | 247.5 | 71.6 | 135.4 |
| loop switch resistance (ohm) | | 463 | 272 | 80 | 152 |
| track switch resistance (ohm) | | 926 | 543 | 160 | 304 |
| reference switch resistance (ohm) | | 1810 | 1071 | 304 | 596 |

The tightest figures are those of slow_cold itself: the hold margin
(62.7 deg) and the output common mode's excursion during a step (118 mV, own
aim 60 mV, see `doc/notes/output-common-mode-step.md`). With the passives at
their best case at slow_hot's supply and temperature the gain at +-0.4 V is
55.1 dB, the same as at slow_hot, and the function error stays at 1.36 mV.
The function figures here read each sample's input at the p1e crossing,
where S3's turn-off kicks the pins; `benches/measure.py` now reads it 0.5 ns
earlier.

## Not run

The crossings were run once, on one seed-free nominal netlist each: no
mismatch, no start-up bench and no offset at the crossings. `stage_step` at a
crossing starts from the levels of another corner, so its first periods are
a short start-up transient (the 4.45-period reading was not compared with a
long run there).
