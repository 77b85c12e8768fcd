# Start-up transient in the stage benches

## What was seen

`stage_step`, `stage_sequence` and `stage_offset` started every corner from
levels typed in for tt and read the steps in periods 2 and 3. We ran the
stage_step stimulus for 20.45 periods, with the first version's
`stage_drive.inc` and `alp_bias.spice`, and read the figures of each group of
four periods (schematic, `signoff sim -j 1` with a copy of `stage_step.sp` that
also saved the references). The figures were still moving after 15 periods.

| corner | figure | periods 0 to 3 | periods 16 to 19 |
|---|---|---|---|
| slow_hot | final_error_mv | 12.36 | 8.54 |
| slow_hot | settle_ns | 30.18 | 19.40 |
| fast_hot | final_error_mv | 1.91 | 0.29 |
| tt | settle_ns | 9.60 | 10.04 |

At slow_hot the output common mode was still falling by about 1.5 mV a period
in period 20.

## Causes

- The `.ic` lines held C2's plates, C3's left plates and the tops of the CMFB's
  refresh capacitors at the tt levels of vcmi and vbcm. In p1 those plates are
  tied to vcmi and vbcm through closed switches, so the operating point pulled
  the references themselves to the tt levels. At slow_hot vcmi started at
  0.587 V against its own 0.640 V, and vbcm at 0.383 V against 0.402 V. Both
  then recovered through their 3 pF with the weak bias branches behind them.
- The outputs and vcmfb also started at tt levels. With Cs a quarter of Cc, the
  CMFB takes out only about 16 % of an error on Cc per period. A 20 mV error on
  vcmfb at tt decayed by a factor of 0.84 per period.
- vcmo came from a 60 kohm over 60 kohm divider. Every p1, C2 and Cs return the
  output common mode to vcmo, about 40 uS of switched load against its
  30 kohm, so vcmo followed the output common mode (27 mV under vdd/2 at
  fast_hot) and the two drifted together.

## Fix

- Only the nodes that float at DC in p1 get an `.ic`: x with C3's left plate,
  the outputs and vcmfb. The operating point sets the references and every
  plate that a closed switch ties to them.
- The starting levels come from a 20-period `stage_levels` run at each corner
  (`make levels`, which writes `benches/stage_levels.inc`). The decks pick
  them by supply and temperature, which they read after an `alterparam` and a
  `reset`, because `.param` cannot see the temperature.
- The references get a `.nodeset` from the same run. Without it, the operating
  point failed at slow_cold (gmin and source stepping, then the transient
  operating point) for 5 of 15 starting levels near the steady ones (outcm
  from 0.520 to 0.593 V), and with it for none of 12. The operating point itself does not move (vcmi
  agreed to 0.1 nV with and without a deliberately wrong guess).
- The vcmo divider is 20 kohm over 20 kohm, 30 uA at 1.2 V. At fast_hot vcmo
  now settles 10 mV under vdd/2 instead of 27 mV. The supply current at tt
  rises from 0.720 to 0.740 mA.

After the fix every compared figure of the 4.45-period bench agrees with
periods 16 to 19 of the long run within the aims in `doc/steady-state.md`.

## Tried and not kept

A larger refresh capacitor converges faster, but its load on the outputs in p2
costs more than the levels leave to gain. The runs used the 20-period copy of
`stage_step` (schematic, periods 16 to 19), with the 20 kohm divider at tt and
the 60 kohm one at slow_hot:

| Cs | tt settle_ns | tt slew_vus | slow_hot settle_ns | slow_hot final_error_mv |
|---|---|---|---|---|
| 75 fF (kept) | 10.09 | 347.9 | 19.56 | 8.17 |
| 150 fF | 10.82 | 338.9 | not run | not run |
| 300 fF | 12.77 | 320.1 | 21.42 | 8.90 |

A 10 pF XCcmo in place of 3 pF gave the same figures at fast_hot (final error
0.79 against 0.80 mV in periods 16 to 19), so the decoupling stays at 3 pF.
At fast_hot vcmi still moves by about 7 mV from its operating point, with a
time constant of about four periods, because its replica branch is weak against
the 8.5 pF that C1, C2 and C3 switch onto it. This is the likely source of the
0.10 mV left between the bench and the steady state there. A stiffer vcmi
needs a change in the bias generator.

## Side effects

`stage_startup` now settles at slow_cold in 1.50 us. The version before this
change did not settle there within the 3.5 us run ("output not settled" from
`measure.py`). Both were run as `signoff sim -j 3 signoff/alpfold.toml
stage_startup --corner tt,slow_hot,slow_cold,fast_cold,fast_hot` (schematic).

The held offset moved with the new start. `signoff sim -j 3
signoff/alpfold.toml stage_offset --corner tt --samples 30` gives 2.89 mV sigma
at 27 C and 3.23 mV at 125 C (schematic), and the reading before p2e falls
0.99 and 1.09 mV. Every one of the 60 runs found its operating point.
