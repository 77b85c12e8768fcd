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
than 2 mV, run it again. One round takes about 6 minutes on three cores.

The levels must be made again after any change to a circuit the stage uses.
With stale levels the benches read a start-up transient again, which
`make steady` shows, and the operating point at slow_cold loses the guess that
lets it converge. A pair of supply and temperature
that is not in the file starts from the tt levels. A crossing, for example ff
at 1.08 V and 125 C, starts from the levels of the corner with the same pair
(slow_hot here), so its figures need a longer run.

These are the levels of this version (schematic).

| run | vdd (V) | temp (C) | outcm (V) | xcm (V) | vcmfb (V) | vcmi (V) | vcmo (V) | vbcm (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.5933 | 0.5498 | 0.4010 | 0.5749 | 0.5984 | 0.3913 |
| tt at 125 C | 1.2 | 125 | 0.6295 | 0.5676 | 0.3756 | 0.5756 | 0.6000 | 0.3458 |
| slow_hot | 1.08 | 125 | 0.5354 | 0.6253 | 0.4118 | 0.6390 | 0.5411 | 0.4015 |
| slow_cold | 1.08 | -40 | 0.5283 | 0.6285 | 0.4598 | 0.6403 | 0.5460 | 0.4552 |
| fast_cold | 1.32 | -40 | 0.6559 | 0.4895 | 0.3756 | 0.5194 | 0.6542 | 0.3661 |
| fast_hot | 1.32 | 125 | 0.6637 | 0.4956 | 0.2990 | 0.5183 | 0.6499 | 0.2897 |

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

`make steady` on this version, every corner, schematic. Every compared figure
is within its aim, so the CI bench needs no more periods.

| corner | figure | bench | steady | difference | aim met |
|---|---|---|---|---|---|
| tt | settle_ns | 10.06 | 10.08 | -0.02 | yes |
| tt | slew_vus | 348.4 | 348.2 | +0.2 | yes |
| tt | final_error_mv | 2.950 | 2.949 | +0.001 | yes |
| tt | idd_ma | 0.7395 | 0.7395 | 0.0000 | yes |
| tt | cm_excursion_mv | 34.1 | 34.0 | +0.1 | |
| tt | bias_dip_mv | 21.8 | 21.8 | 0.0 | |
| slow_hot | settle_ns | 19.74 | 19.72 | +0.02 | yes |
| slow_hot | slew_vus | 400.1 | 400.6 | -0.5 | yes |
| slow_hot | final_error_mv | 7.899 | 7.914 | -0.016 | yes |
| slow_hot | idd_ma | 0.7284 | 0.7283 | +0.0001 | yes |
| slow_hot | cm_excursion_mv | 96.5 | 96.6 | 0.0 | |
| slow_hot | bias_dip_mv | 25.0 | 25.0 | 0.0 | |
| slow_cold | settle_ns | 17.56 | 17.49 | +0.08 | yes |
| slow_cold | slew_vus | 215.7 | 217.5 | -1.9 | yes |
| slow_cold | final_error_mv | 2.916 | 2.972 | -0.057 | yes |
| slow_cold | idd_ma | 0.7276 | 0.7272 | +0.0003 | yes |
| slow_cold | cm_excursion_mv | 85.9 | 85.6 | +0.2 | |
| slow_cold | bias_dip_mv | 13.6 | 8.8 | +4.9 | |
| fast_cold | settle_ns | 17.22 | 17.22 | 0.00 | yes |
| fast_cold | slew_vus | 345.3 | 344.8 | +0.4 | yes |
| fast_cold | final_error_mv | 3.124 | 3.128 | -0.004 | yes |
| fast_cold | idd_ma | 0.7593 | 0.7593 | 0.0000 | yes |
| fast_cold | cm_excursion_mv | 24.2 | 24.3 | -0.1 | |
| fast_cold | bias_dip_mv | 18.7 | 18.6 | +0.1 | |
| fast_hot | settle_ns | 10.04 | 10.04 | 0.00 | yes |
| fast_hot | slew_vus | 624.8 | 624.4 | +0.4 | yes |
| fast_hot | final_error_mv | 0.913 | 0.812 | +0.101 | yes |
| fast_hot | idd_ma | 0.9400 | 0.9403 | -0.0003 | yes |
| fast_hot | cm_excursion_mv | 190.6 | 190.0 | +0.6 | |
| fast_hot | bias_dip_mv | 51.7 | 52.2 | -0.5 | |

The largest remaining differences are the final error at fast_hot, where vcmi
still moves from its operating point, and bias_dip_mv at slow_cold. The latter
is the depth of a dip about 3 ns wide on vbnc early in the rising step, 13.6 mV
in the bench and 8.8 mV in the long run, although vbpc and vbnc start that p2
within 0.2 mV of each other in the two runs. We have not found its cause.

CPU time of each run, as `benches/steady.py` took it from the operating system
(user and system time of `signoff sim` and the ngspice run under it):

| corner | stage_step, 4.45 periods (s) | 20.45 periods (s) |
|---|---|---|
| tt | 48.5 | 185.3 |
| slow_hot | 42.6 | 185.9 |
| slow_cold | 53.1 | 193.7 |
| fast_cold | 42.5 | 222.6 |
| fast_hot | 48.6 | 208.9 |

The whole `make steady` took 8 minutes 15 seconds on three cores.

## Not compared

`stage_sequence` and `stage_offset` share the starting levels but have no long
run of their own. The levels come from the stage_step samples, and at tt the
output common mode late in p1 is the same after a step and after a repeated
sample within 0.2 mV, so we expect those benches to start as close. The
crossings of the specification's ranges were not run.
