# Steady state of the stage benches

The transient benches (`stage_step`, `stage_sequence` and `stage_offset`) start
the stage in p1 at t = 0. There, closed switches tie every capacitor plate to a
reference, to x or to an output, so the operating point sets the references and
the plates. Only x with C3's left plate, the outputs and vcmfb float at DC.
They start at the levels that a 20-period run reached at the same corner, and
the references take the same run's levels as a `.nodeset`. The stage then
starts in its steady state, and the 4.45 periods of `stage_step` read the
circuit and not a start-up transient. The note
`doc/notes/start-up-transient.md` tells how the benches read a transient before.

## Starting levels

The levels are kept in `benches/stage_levels.inc`, which is generated.

```
make levels            # JOBS=3 by default, one core for each simulation
```

This runs `stage_levels` (the stage_step samples for 20.45 periods, through
`benches/long.toml`) at the five corners and at tt at 125 C, where the offset
row runs too. It reads x, the outputs, vcmfb and the references 45 ns into
the last period and writes the file. A deck picks its row by supply and
temperature. Every run starts from the levels already in the file, and the
script prints how far each level moved. When a starting level moves by more
than 2 mV, run it again. A round runs six 20-period simulations of about
9 CPU minutes each with the extracted OTA.

The levels must be made again after any change to a circuit the stage uses.
With stale levels the benches read a start-up transient again, which
`make steady` shows, and the operating point at slow_cold loses the guess that
lets it converge. A pair of supply and temperature
that is not in the file starts from the tt levels. A crossing, for example ff
at 1.08 V and 125 C, starts from the levels of the corner with the same pair
(slow_hot here), so its figures need a longer run.

These are the levels of this version (extracted OTA, the rest schematic).

| run | vdd (V) | temp (C) | outcm (V) | xcm (V) | vcmfb (V) | vcmi (V) | vcmo (V) | vbcm (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.6022 | 0.5779 | 0.3067 | 0.5727 | 0.6001 | 0.3016 |
| tt at 125 C | 1.2 | 125 | 0.5882 | 0.5761 | 0.2324 | 0.5743 | 0.5967 | 0.2396 |
| slow_hot | 1.08 | 125 | 0.5300 | 0.6470 | 0.2884 | 0.6384 | 0.5401 | 0.2878 |
| slow_cold | 1.08 | -40 | 0.5365 | 0.6490 | 0.3906 | 0.6409 | 0.5431 | 0.3826 |
| fast_cold | 1.32 | -40 | 0.6703 | 0.5157 | 0.3000 | 0.5159 | 0.6582 | 0.2941 |
| fast_hot | 1.32 | 125 | 0.6411 | 0.5042 | 0.1769 | 0.5144 | 0.6525 | 0.1974 |

## Bench against the steady state

```
make steady            # JOBS=3 by default
```

This runs `stage_step` from `signoff/alpfold.toml` at every corner twice: as
CI runs it, for 4.45 periods, and with `--at periods=20.45`. The sample
pattern repeats every four periods, so periods 16 to 20.45 of the long run
see the same samples as the bench. `benches/steady.py` measures both records
with the functions of `benches/measure.py` and holds the bench to these aims:

| figure | aim |
|---|---|
| settle_ns | within 5 % of the steady figure |
| slew_vus | within 5 % of the steady figure |
| final_error_mv | within 0.3 mV of the steady figure |
| idd_ma | within 1 % of the steady figure |

It prints cm_excursion_mv and bias_dip_mv as well, without an aim. The
script exits with an error when a figure misses its aim, and writes its table
to `build/steady/steady.md`.

## Result

`make steady JOBS=2` on this version, every corner, extracted OTA. Every
compared figure is within its aim, so the CI bench needs no more periods.

| corner | figure | bench | steady | difference | aim | met |
|---|---|---|---|---|---|---|
| tt | settle_ns | 25.13 | 25.12 | +0.00707 | 5 % | yes |
| tt | slew_vus | 214.7 | 214.8 | -0.0195 | 5 % | yes |
| tt | final_error_mv | 0.8604 | 0.8627 | -0.00238 | 0.3 | yes |
| tt | idd_ma | 0.7574 | 0.7574 | +1.04e-05 | 1 % | yes |
| tt | cm_excursion_mv | 82.67 | 82.68 | -0.00722 |  |  |
| tt | bias_dip_mv | 3.368 | 3.364 | +0.00311 |  |  |
| slow_hot | settle_ns | 29.34 | 29.33 | +0.0151 | 5 % | yes |
| slow_hot | slew_vus | 179.1 | 179.2 | -0.0906 | 5 % | yes |
| slow_hot | final_error_mv | 1.279 | 1.284 | -0.00513 | 0.3 | yes |
| slow_hot | idd_ma | 0.7499 | 0.7499 | +1.25e-05 | 1 % | yes |
| slow_hot | cm_excursion_mv | 47.94 | 47.96 | -0.0255 |  |  |
| slow_hot | bias_dip_mv | 3.143 | 3.147 | -0.0044 |  |  |
| slow_cold | settle_ns | 25.97 | 25.93 | +0.0314 | 5 % | yes |
| slow_cold | slew_vus | 182.3 | 182.9 | -0.575 | 5 % | yes |
| slow_cold | final_error_mv | 1.314 | 1.32 | -0.00609 | 0.3 | yes |
| slow_cold | idd_ma | 0.7412 | 0.7411 | +8.23e-05 | 1 % | yes |
| slow_cold | cm_excursion_mv | 118.3 | 117.6 | +0.698 |  |  |
| slow_cold | bias_dip_mv | 2.858 | 2.82 | +0.0386 |  |  |
| fast_cold | settle_ns | 21.88 | 21.87 | +0.0107 | 5 % | yes |
| fast_cold | slew_vus | 232.6 | 232.5 | +0.0702 | 5 % | yes |
| fast_cold | final_error_mv | 1.493 | 1.496 | -0.00294 | 0.3 | yes |
| fast_cold | idd_ma | 0.7709 | 0.7709 | -3.49e-06 | 1 % | yes |
| fast_cold | cm_excursion_mv | 92.07 | 92.16 | -0.0912 |  |  |
| fast_cold | bias_dip_mv | 4.49 | 4.487 | +0.00287 |  |  |
| fast_hot | settle_ns | 23.99 | 24.03 | -0.0378 | 5 % | yes |
| fast_hot | slew_vus | 201.2 | 201.2 | +0.0609 | 5 % | yes |
| fast_hot | final_error_mv | 1.853 | 1.85 | +0.00339 | 0.3 | yes |
| fast_hot | idd_ma | 0.7944 | 0.7945 | -4.61e-05 | 1 % | yes |
| fast_hot | cm_excursion_mv | 38.67 | 38.41 | +0.263 |  |  |
| fast_hot | bias_dip_mv | 7.338 | 7.334 | +0.00399 |  |  |

The largest difference is in cm_excursion_mv at slow_cold, 0.7 mV of 118 mV,
and every final error agrees within 6 uV. The final errors here read each
sample's input at the p1e crossing, where S3's turn-off kicks the pins;
`benches/measure.py` now reads it 0.5 ns earlier.

CPU time of each run, as `benches/steady.py` took it from the operating system
(user and system time of `signoff sim` and the ngspice run under it, extraction
of the OTA included):

| corner | stage_step, 4.45 periods (s) | 20.45 periods (s) |
|---|---|---|
| tt | 130.5 | 534.6 |
| slow_hot | 111.8 | 476.5 |
| slow_cold | 130.8 | 512.5 |
| fast_cold | 126.4 | 502.5 |
| fast_hot | 134.2 | 542.3 |

The whole `make steady JOBS=2` took 37 minutes on two cores, with six other
simulations on the machine.

## Not compared

`stage_sequence` and `stage_offset` share the starting levels but have no long
run of their own. The levels come from the stage_step samples, and at tt the
output common mode late in p1 is the same after a step and after a repeated
sample within 0.2 mV, so we expect those benches to start as close. The
crossings start from the levels of a corner (see above), and
`doc/crossings.md` gives their figures.
