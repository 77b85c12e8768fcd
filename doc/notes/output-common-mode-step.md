# Output common mode during a full-scale step

## What was seen

In the first cut the pulling mirror carried about twice what the injecting one
did at the peak (892 against 417 uA in `ota_slew` at tt), and the output common
mode fell by up to 236 mV at fast_hot during the steps of `ota_slew`, so the
falling output reached M7 and M9's triode region.

## Cause

Ma9 was 0.13 um long against 1 um for its diode Ma7. The short device has the
higher threshold, which keeps it off at rest, but at the peak it carries 1.7
times its diode's current, so n = 5 became about 8.5.

## Fix

Ma7 to Ma10 share one NMOS unit in a 1:1 mirror, and n = m + 1 holds in the
layout. The unit was 5 / 0.5 um in the first resize and is 3 / 0.3 um now,
12 units each, with m = 3 and n = 4. `ota_slew` prints `cm_excursion_mv`, the
largest distance of the output common mode from its level before the first
step, over both steps.

## Results

`signoff sim signoff/alpfold.toml ota_slew --corner C`, ideal CMFB fixture as
in the bench. The peak currents come from a schematic run of the same deck
with the device currents saved.

| corner | cm_excursion_mv ext | cm_excursion_mv sch | first resize | M11 peak (inject) | M13 peak (pull) |
|---|---|---|---|---|---|
| tt | 67.1 | 63.2 | 62.8 | 330 uA | 397 uA |
| slow_hot | 34.8 | 28.5 | 32.2 | 252 uA | 392 uA |
| slow_cold | 99.1 | 95.6 | 94.7 | 269 uA | 286 uA |
| fast_cold | 77.8 | 75.9 | 75.9 | 351 uA | 387 uA |
| fast_hot | 58.7 | 59.1 | 105.1 | 264 uA | 513 uA |

## Limit missed

The excursion is not within about 60 mV at tt and the cold corners. With
n = m + 1 the two outputs balance only when the clamp current Ip reaches
Itail/2 - Ic, and in practice Ip peaks at 155 to 183 uA, because M3's current
rises as n1 falls. The folded branch itself pushes It - Ic into the rising
output and only Ic out of the falling one, so the injecting side wins unless
the pulling mirror makes up for it. At the cold corners the NMOS mirror is
weakest and the common mode rises. At fast_hot the pulling side is strongest.
Attempts, `ota_slew` on the sizes given, schematic, excursion at tt /
slow_hot / slow_cold / fast_cold / fast_hot:

| attempt | change | excursion (mV) |
|---|---|---|
| 1 | m = 4, n = 5, Ma7 to Ma10 2.5 / 0.5 um x 12, M13 200 um | 85 / 52 / 108 / 99 / 23 |
| 2 | as 1 with m = 5, n = 6 and M13 300 um | 84 / 45 / 116 / 98 / 52 |
| 3 | as 2 with the 5 / 0.5 um NMOS unit (first resize) | 63 / 32 / 95 / 76 / 105 |
| 4 | m = 3, n = 4, 3 / 0.3 um unit, tail 450 uA, keep-alive 5 uA, M13 300 um | 57 / 28 / 88 / 66 / 59 |
| 5 | as 4 with keep-alive 10 uA and M13 200 um (the design now) | 63 / 28 / 96 / 76 / 59 |

A mirror ratio above one on the pulling side, or n = m + 2, would balance the
cold corners but break the specification's n = m + 1. Separate gate lines for
M11 to M14 do not help at rest (see the note on the enhancer cascodes).
