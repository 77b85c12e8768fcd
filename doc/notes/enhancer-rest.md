# Enhancer at rest on fast silicon

## What was seen

With the first-cut OTA at fast_hot (ff, 1.32 V, 125 C) the fold nodes rested
0.264 V under vdd, at the clamp diodes' threshold. Ma3 carried 30.8 uA and Ma9
36.4 uA at rest (`ota_open`, `aux_rest_ua` 36.4), Vgs - Vth of Ma1 was
-28 mV, the supply rose from 653 to 854 uA, and the enhancer alone added
0.99 mV sigma of OTA offset at fast_hot and 125 C.

## Cause

The clamp threshold moves far more over the corners than the fold drop
D = vdd - n1 that the wide-swing bias sets. For the 0.3 um clamp unit it is
0.45 V at slow_cold and 0.27 V at fast_hot, and D rises with temperature. A
plain wide-swing bias that leaves the fold sources their saturation voltage at
slow_hot therefore puts the clamps at threshold on fast silicon at 125 C. The
short-channel mirror outputs (Ma5 with 1.2 V of Vds) add drain-induced
lowering on top.

## Fix

- vbpc has a second path beside the wide-swing diode MPc: MPx, 32 units of the
  clamp diode, in series with MPxc, a replica of M5 at its density. Both paths
  share the 2.5 uA of MN2, so vdd - vbpc follows the smaller of the two. Where
  the clamp threshold is low the replica takes the current and holds D near
  its own Vsg at 31 nA/um, elsewhere MPc sets D. D is now 0.21, 0.20, 0.20,
  0.20 and 0.14 V at tt, slow_hot, slow_cold, fast_cold and fast_hot.
- The clamp family uses a 2.5 / 0.3 um unit. Of the lengths tried (0.13 to
  0.5 um), 0.3 um gives the best ratio of diode current at 0.75 V and
  slow_cold to mirror-output current at 0.15 V and fast_hot, about 280.
- `ota_open` prints `clamp_vov_mv`, the worse Vgs - Vth of Ma1 and Ma2, and
  the row `clamp_rest` in `signoff/alpfold.toml` holds it at -80 mV or lower
  at every corner.

## Results

`signoff sim signoff/alpfold.toml ota_open --corner C`, schematic.

| corner | clamp_vov_mv | aux_rest_ua | idd_ua |
|---|---|---|---|
| tt | -162.5 | 0.40 | 590 |
| slow_hot | -159.2 | 1.95 | 591 |
| slow_cold | -253.0 | 0.002 | 584 |
| fast_cold | -165.3 | 0.09 | 593 |
| fast_hot | -129.6 | 6.24 | 610 |

The enhancer's share of the OTA offset at fast_hot and 125 C is now
0.068 mV sigma (see the offset budget).

## Limit missed

The aim of 1 uA or less of rest current is missed at fast_hot (6.24 uA) and
slow_hot (1.95 uA). The largest rest current is in Ma9 and Ma10. At rest Ma7
is a diode at only 20 to 50 mV of Vgs on fast silicon, so its twin Ma9, at
0.3 V of Vds, carries 2 to 3 times the current of Ma5. All enhancer devices
are still 110 mV or more under threshold at rest. Attempts, all `ota_open` at
fast_hot on the sizes given, schematic:

| attempt | clamp unit, Ma1 units, m : n | D at fast_hot | aux_rest_ua | why it was left |
|---|---|---|---|---|
| 1 | 2.5 / 0.3 um, 4, 2 : 3, no replica path, Ic 50 uA | 0.181 V | 5.6 | D too close to the clamp threshold |
| 2 | same with the replica path, Ic 25 uA | 0.155 V | 4.0 | stage slew 123 V/us at tt, 97 V/us at slow_cold |
| 3 | 2.5 / 0.3 um, 6, 4 : 5, Ma7 2.5 / 0.5 um | 0.156 V | 6.1 | stage slew 142 V/us at slow_cold |
| now | 2.5 / 0.3 um, 6, 5 : 6, Ma7 5 / 0.5 um | 0.137 V | 6.24 | |

At D = 0.137 V M3 already works at the edge of saturation on fast silicon
at 125 C (the gain there is 64.4 dB against 71 dB at fast_cold), so D cannot
go much lower, and a smaller clamp unit leaves too little enhancer current at
slow_cold. The rest current is traded against the slew at
slow_cold, and the slew row was given priority.
