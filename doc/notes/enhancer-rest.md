# Enhancer at rest

The clamp diodes Ma1 and Ma2 must rest in subthreshold, with the fold-node
drop D = vdd - n1 a margin below their threshold. The margin sets how late
the enhancer engages during a step and how much current the mirrors draw at
rest, which loads the outputs and adds offset.

## What was seen

With the first-cut OTA at fast_hot (ff, 1.32 V, 125 C) the fold nodes rested
0.264 V under vdd, at the clamp diodes' threshold. Ma3 carried 30.8 uA and Ma9
36.4 uA at rest, the supply rose from 653 to 854 uA, and the enhancer alone
added 0.99 mV sigma of OTA offset at fast_hot and 125 C. The first resize put
the clamps 130 to 250 mV under threshold, which fixed that but made the
enhancer engage 2.2 to 3.0 ns into a step.

## Cause

The clamp threshold moves far more over the corners than the drop D that the
wide-swing bias sets. For the clamp unit it is 0.48 V at slow_cold and 0.25 V
at fast_hot, while D must stay near 0.2 V at 1.08 V for the output swing and
above about 0.15 V at 125 C to keep M3 saturated.

## Fix

- vbpc has a second path beside the wide-swing diode MPc: MPx, 16 units of
  the clamp unit, in series with MPxc, a replica of M5. Both paths share the
  2.5 uA of MN2, so D follows the smaller of the two. Where the clamp threshold
  is low the replica takes the current and holds D near its own Vsg at
  60 nA/um, elsewhere MPc sets D.
- The clamp unit is now 2.5/0.2 um (was 2.5/0.3). Its threshold at 1 uA is
  within 13 mV of the longer unit at every corner, and it has two thirds of
  the gate area.
- `ota_open` prints `clamp_margin_mv`: the Vsg of a replica clamp unit in the
  bench at 1 uA (within 31 mV of the kit model's threshold at every corner)
  less the larger of the two fold-node drops. It reads node voltages only, so
  it runs on the extracted OTA. The row `clamp_rest` in `signoff/alpfold.toml`
  holds it at 80 mV or more, about two slopes n Ut at 125 C.

## Results

`signoff sim signoff/alpfold.toml ota_open --corner C`, schematic and
extracted give the same margin to 0.01 mV. The rest currents come from the
same deck with the device currents of Ma3, Ma4, Ma9 and Ma10 printed, run
with `--schematic` outside the repository, because an extracted netlist has no
such devices.

| corner | D | clamp_margin_mv | Vgs - Vth of Ma1 | largest mirror current at rest | OTA and bias supply |
|---|---|---|---|---|---|
| tt | 0.226 V | 161.4 | -168 mV | 0.40 uA | 667 uA |
| slow_hot | 0.222 V | 136.4 | -157 mV | 1.97 uA | 668 uA |
| slow_cold | 0.209 V | 273.1 | -267 mV | 0.001 uA | 660 uA |
| fast_cold | 0.206 V | 174.6 | -175 mV | 0.10 uA | 670 uA |
| fast_hot | 0.155 V | 93.3 | -125 mV | 7.0 uA | 692 uA |

The keep-alive devices M15 to M18 add 10 uA to each of M11 to M14 at every
corner. They are not part of the mirror currents above.

## Limit missed

A margin of about 100 mV at every corner, so that the enhancer engages as
early everywhere as it does at fast_hot, is met only at fast_hot. At 1.08 V
the swing caps D near 0.22 V, so the margin cannot fall below about 140 mV at
slow_hot and 260 mV at slow_cold with this clamp. At tt and fast_cold a
larger D would fit, but the bias has no term that grows with vdd. Attempts,
`ota_open` at the corner named, schematic:

| attempt | clamp unit and replica | margin tt / slow_hot / slow_cold / fast_hot | why it was left |
|---|---|---|---|
| 1 | 2.5/0.13 unit, replica 32 units | 214 / 218 / 330 / 190 mV (as Vgs - Vth) | D 0.107 V at fast_hot, M3 in triode, gain 58.3 dB |
| 2 | 2.5/0.13 unit, replica 8 units | 200 / 186 / 329 / 141 mV (as Vgs - Vth) | 12 uA of rest current at fast_hot, common-mode loop check fails at fast_hot |
| 3 | 2.5/0.2 unit, replica 16 units (now) | 161 / 136 / 273 / 93 mV | |

The first resize had 6.24 uA in Ma9 at fast_hot with D = 0.137 V. The design
now has 7.0 uA there with D = 0.155 V, which leaves M3 more Vds, and the
enhancer's share of the offset stays small (`offset-budget.md`).
