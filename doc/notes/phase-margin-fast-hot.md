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

`signoff sim signoff/alpfold.toml stage_loop --corner C`, extracted OTA and
schematic (`--schematic`), design of the second round.

| corner | pm_deg ext | pm_deg sch | pm_hold_deg ext | pm_hold_deg sch | cmfb_pm_deg ext | crossover in p2, ext |
|---|---|---|---|---|---|---|
| tt | 68.2 | 70.3 | 77.0 | 76.7 | 104.0 | 44.1 MHz |
| slow_hot | 67.9 | 70.1 | 75.5 | 75.8 | 104.8 | 31.9 MHz |
| slow_cold | 65.4 | 67.9 | 75.5 | 75.2 | 104.1 | 53.1 MHz |
| fast_cold | 65.5 | 67.4 | 76.5 | 76.0 | 103.6 | 59.0 MHz |
| fast_hot | 64.7 | 67.8 | 73.4 | 74.1 | 103.8 | 39.0 MHz |

Every differential margin on the extracted OTA is 64.7 degrees or more
against the 60-degree rows and the 62 degrees we keep for them. The drawn OTA
costs 2 to 3 degrees against its schematic. The larger tail of this round
(450 uA) raised the crossovers by a few percent and took about 3 degrees
from the first resize's schematic margins (69.7 to 73.4 degrees).

The enhancer at rest on fast silicon still adds transconductance through the
fold nodes. With the clamp unit at 0.13 um and its replica cut from 32 to
8 units, the rest current at fast_hot reached 12 uA and the OTA's unity-gain
frequency there (`ota_open`, `ugf_hz`, schematic) rose from 70 to 119 MHz,
which is why the replica holds D at 0.155 V and not higher.
