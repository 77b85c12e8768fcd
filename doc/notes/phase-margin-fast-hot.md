# Phase margin at fast_hot

## What was seen

With the first-cut OTA, `stage_loop` at fast_hot gave 58.7 degrees in
amplification and 59.4 degrees in hold, with crossovers near 95 MHz, against
75 to 79 degrees and 34 to 66 MHz at the other corners.

## Cause

At fast_hot the enhancer was not at rest (see the enhancer-rest note). Ma3 and
Ma9 carried 31 and 36 uA in moderate inversion, which added their
transconductance to the pair's through the fold nodes, and moved the crossover
up to where the fold-node poles take their phase.

## Fix

With the enhancer back in subthreshold the crossover at fast_hot fell to
34 MHz. The new fold node (M3 450 / 0.7 um, M5 300 / 0.35 um, pair 200 /
0.6 um) carries about the same capacitance as before, because M5 is short,
so the fold-node pole did not move down.

## Results

`signoff sim signoff/alpfold.toml stage_loop --corner C`, schematic.

| corner | pm_deg | pm_hold_deg | cmfb_pm_deg | crossover (p2) |
|---|---|---|---|---|
| tt | 73.4 | 78.7 | 106.9 | 46.6 MHz |
| slow_hot | 72.9 | 77.1 | 107.7 | 31.1 MHz |
| slow_cold | 71.3 | 76.6 | 106.2 | 58.5 MHz |
| fast_cold | 70.9 | 77.7 | 106.5 | 63.5 MHz |
| fast_hot | 69.7 | 74.6 | 109.9 | 34.0 MHz |

Every differential margin is 64 degrees or more, which keeps 4 degrees over
the 60-degree rows for the layout. At the
crossing of fast silicon, 125 C and 1.08 V (`--corner fast_hot --at vdd=1.08`)
the margins are 71.7 and 76.5 degrees.
