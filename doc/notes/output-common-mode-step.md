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

Ma7 to Ma10 now share one 5 / 0.5 um NMOS unit, 12 units each, a 1:1 mirror,
and n = m + 1 holds in the layout (m = 5, n = 6). `ota_slew` prints
`cm_excursion_mv`, the largest distance of the output common mode from its
level before the first step, over both steps.

## Results

`signoff sim signoff/alpfold.toml ota_slew --corner C`, schematic, ideal
CMFB fixture as in the bench.

| corner | cm_excursion_mv | first cut | M11 peak (inject) | M13 peak (pull) |
|---|---|---|---|---|
| tt | 62.8 | 57.8 | 398 uA | 462 uA |
| slow_hot | 32.2 | 124.8 | 282 uA | 447 uA |
| slow_cold | 94.7 | 66.1 | 338 uA | 347 uA |
| fast_cold | 75.9 | 17.4 | 440 uA | 461 uA |
| fast_hot | 105.1 | 236.3 | 295 uA | 564 uA |

## Limit missed

The excursion is not within about 50 mV at every corner. With n = m + 1 the
two outputs balance only when the clamp current Ip reaches Itail/2 - Ic
(175 uA). In practice Ip peaks at 108 to 134 uA (`clamp_peak_ua`), because M3's
current rises as n1 falls by 0.5 V (its gds is about 90 uS at rest) and the
clamp is sized by its rest current at fast_hot. So at the cold corners the injecting side wins and
the common mode rises. At fast_hot the clamp is strongest and Ma9 has the most
Vds, and the pulling side wins. Attempts, `ota_slew` on the sizes given,
schematic, excursion at tt / slow_hot / slow_cold / fast_cold / fast_hot:

| attempt | change | excursion (mV) |
|---|---|---|
| 1 | m = 4, n = 5, Ma7 to Ma10 2.5 / 0.5 um x 12, M13 200 um | 85 / 52 / 108 / 99 / 23 |
| 2 | as 1 with m = 5, n = 6 and M13 300 um | 84 / 45 / 116 / 98 / 52 |
| 3 | as 2 with the 5 / 0.5 um NMOS unit (the design now) | 63 / 32 / 95 / 76 / 105 |

A mirror ratio above one on the pulling side, or n = m + 2, would balance the
cold corners but break the specification's n = m + 1. Separate gate lines for
M11 to M14 (see the note on the enhancer cascodes) would let Ma3 and Ma9 reach
saturation at the peak and take the corner spread out of the mirror ratio.
