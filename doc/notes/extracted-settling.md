# Stage settling with the drawn OTA

## What was seen

With the layout key for alp_ota in `signoff/alpfold.toml`,
`signoff sim -j 1 signoff/alpfold.toml stage_step --corner tt` gives these
figures. The schematic column is the same command with `--schematic`, after
the estimated wire loads were taken out of `spice/alp_ota.spice`.

| figure | tt, extracted | tt, schematic |
|---|---|---|
| settle_ns | 20.27 | 10.43 |
| slew_vus | 328.2 | 360.0 |
| final_error_mv | 3.41 | 2.98 |
| idd_ma | 0.714 | 0.712 |
| clamp_on_ns | 1.57 | 1.26 |

The extracted step overshoots by about 12 mV at 8 ns and then creeps back with
a time constant of about 3.5 ns, where the schematic approaches from below and
is inside the 0.4 mV band at 10.4 ns. At slow_hot the extracted stage settles
in 31.8 ns with 364 V/us (schematic 32.2 ns and 408 V/us in the first whole
run), and the stage_loop margins at fast_hot fall to 53.9 and 56.6 deg
(schematic 58.7 and 59.4 deg). At tt they are 75.9 and 77.1 deg.

## Cause

We took the extracted netlist apart and reran stage_step at tt on each
variant (through a copy of the configuration that gives alp_ota a `netlist`):

| variant | settle_ns |
|---|---|
| extracted as is | 20.49 |
| no wiring capacitors | 16.0 |
| no wiring capacitors, no junction areas | 16.1 |
| without the j-to-output and k-to-output capacitors | 17.9 |
| without the capacitors on outp and outn | 17.6 |
| without the capacitors on n1 and n2 | 19.8 |
| dummies shrunk to 0.15 um | 19.9 |
| schematic, every device split into single fingers | 15.2 |

(This table was taken on the first placement, with dummies on the fold nodes;
the placement now committed gives 20.27 ns.)

About half of the change is the device model. The kit's MOS model adds
capacitance per finger, so the same schematic split into single fingers
settles in 15.2 ns instead of 10.4 ns, and the extracted netlist is always
finger by finger. The other half is the coupling of j1, j2, k1 and k2 to the
outputs (36 fF j1 to outp, 17 fF k1 to outn), which is mostly the side wall
between the alternating Metal1 source and drain strips of M11 to M14. When the
enhancer switches off, those nodes drift back slowly and pull the output with
them.

## Status

The settling row still holds with room at tt and slow_hot. The strip coupling
comes with fingered devices, so the remedy is in the circuit: a defined level
for j and k when the enhancer is off, or margin in the sizing for the finger
model. Phase margin at fast_hot was already short on the schematic and stays
in `signoff/pending`.
