# Sample after a rail-to-rail packet

## What was seen

The over-range packet of `stage_sequence` went from 1.5 FS to a packet that
takes each input to 40 mV from its rail (2.8 FS at 1.2 V). The -FS sample
after it was then held 7.12 mV off at tt against 4 mV, where the 1.5 FS packet
had left every sample within 1.02 mV. `stage_shock` runs the same packet in
four samples and holds it as the `shock_function` row:

| corner | packet | sample after the packet | command |
|---|---|---|---|
| tt, 1.2 V | 2.8 FS | 7.12 mV | `signoff sim signoff/alpfold.toml stage_shock --corner tt` |
| slow_hot, 1.08 V | 2.5 FS | 5.49 mV | the same with `--corner slow_hot` |
| fast_cold, 1.32 V | 3.1 FS | 8.29 mV | the same with `--corner fast_cold` |

`stage_sequence` at tt gave the same 7.12 mV (`signoff sim
signoff/alpfold.toml stage_sequence --corner tt`). All are extracted OTA.

## Cause

In p2 of the packet the outputs clip at the rails (outp 1.10 V, outn 0.03 V at
tt), and C3 samples the clipped output. The hold loop then keeps the outputs
on the rails for all of p1, so the cascodes stay in triode and the fold nodes
stay 170 mV apart (n1 0.94 V, n2 1.11 V), with x at -14 mV. p0 clears x, but
the outputs are still on the rails when S9 opens, and the fold nodes are still
125 mV apart.

The charge that x keeps when S9 opens includes the pair's gate charge, and
through the gate-drain capacitance of M1 and M2 that charge depends on the
fold nodes. At the end of p2 the fold nodes are balanced again, so the
difference comes out as an error of the next sample. In scratch runs at tt the
error followed about 0.05 mV per mV of fold-node difference at the moment S9
opens, on top of the 0.9 mV of a normal sample:

| scratch run at tt (ideal elements) | fold nodes when S9 opens | held error |
|---|---|---|
| as built | -125 mV | 7.11 mV |
| x kept shorted until S4 and S5 close | -103 mV | 5.63 mV |
| outputs clamped to +-0.6 V differential | -260 mV | 14.14 mV |
| fold nodes shorted during p0 | -1.3 mV | 1.01 mV |
| x and fold nodes shorted until S4 and S5 close | 0 | 0.89 mV |

The x drift of about -2 mV in the gap before p2 is only the same charge seen
through the moving fold nodes. An output clamp makes it worse, since the OTA
then drives its full current into the clamp and the fold nodes move further
apart.

## Fix

S10 is a PMOS switch between the fold nodes, M19 in `alp_ota` (14 / 0.2 um,
two fingers), with its gate on the OTA's own pin balb, which `alp_core` ties
to p0b. The fold nodes sit 0.09 to 0.25 V under vdd, where an NMOS half with
its gate at vdd would stay off, so the switch is a PMOS alone. S9 is fully
open once p0b has risen to about 0.25 V, and S10 opens later in the same edge,
near the fold-node level less |Vtp|. The fold nodes are therefore still
shorted when x is released. Whatever reaches the fold nodes after that
instant (S10's own channel charge, the rest of the p0b edge) does not reach
the sample, because x keeps its charge and the fold nodes are level again at
the end of p2.

The switch does not settle the fold nodes so much as divide them. Its
on-resistance (about 310 ohm at tt) works against the fold nodes' own
differential resistance (about 2.6 kohm), and the time constant is near
0.15 ns against a p0 pulse of 1.00 ns at fast_cold. What is left of the
fold-node difference is set by that ratio and not by the pulse width. So
`stage_shock` must be rerun after a change to S10's size, to the fold or
cascode bias, or to the low-power bias, and after a clock generator change
that brings p0 under about 0.5 ns.

The width came from a scratch copy with the switch as a schematic device on
the extracted OTA, at fast_cold, the corner with the narrowest p0. Without it
the figure was 8.29 mV, with 7 um 3.27 mV, with 14 um 2.52 mV and with 28 um
2.08 mV. Doubling past 14 um would buy 0.44 mV for twice the load on p0b, and
fast_cold's clock_nodes figure has the least room of the clock rows.

The OTA layout places M19 at the end of the fold-source row and brings balb
in from the top, away from the input pair (`layout.md`).

## Results

The held errors in this note read each sample's input at the p1e crossing,
in S3's turn-off kick (`measurement-windows.md`). Read 0.5 ns earlier, the
CI run of 1826a2c gives shock_function 1.88 mV at slow_hot and 1.57 mV at
fast_cold, and function_typical 1.60 mV at tt.

Sample after the packet, drawn and extracted OTA with M19, from `signoff sim
signoff/alpfold.toml stage_shock --corner C [--at vdd=V]`:

| corner | supply | packet | before | with S10 |
|---|---|---|---|---|
| tt | 1.2 V | 2.8 FS | 7.12 mV | 1.85 mV |
| slow_hot | 1.08 V | 2.5 FS | 5.49 mV | 1.83 mV |
| fast_cold | 1.32 V | 3.1 FS | 8.29 mV | 2.56 mV |
| slow_cold | 1.08 V | 2.5 FS | not run | 1.79 mV |
| fast_hot | 1.32 V | 3.1 FS | not run | 2.32 mV |
| fast_hot | 1.08 V | 2.5 FS | not run | 2.31 mV |
| slow_cold | 1.32 V | 3.1 FS | not run | 1.68 mV |
| tt, packet of the other sign | 1.2 V | -2.8 FS | not run | 1.91 mV |
| fast_cold, packet of the other sign | 1.32 V | -3.1 FS | not run | 2.64 mV |

The levels in `stage_levels.inc` exist for the corners' own supplies, so the
`--at vdd` runs start from those of the corner with the same supply and
temperature. Their first sample is a warm-up and is not counted. The packets
of the other sign were run from a copy of the deck with sensor_p and
sensor_n exchanged, so that every sample changes sign. That copy is not kept.

`stage_sequence` at tt, twelve samples with the packet, went from 7.12 to
1.85 mV (`signoff sim signoff/alpfold.toml stage_sequence --corner tt`), so
`function_typical` and `shock_function` are met.

Normal figures at tt, and the clock rows at fast_cold, moved as below. The figures without S10 were run again
on the version just before it, so both columns come from the same kit and
bias. Both are extracted OTA except the clock generator, which is a
schematic with S10's gate and the balb route (12.2 fF) as loads on p0b.

| figure | limit | without S10 | with S10 | command |
|---|---|---|---|---|
| settling | 40 ns max | 25.15 ns | 25.36 ns | `signoff sim signoff/alpfold.toml stage_step --corner tt` |
| slew, worse edge | 150 V/us min | 214.7 V/us | 213.9 V/us | the same |
| function | 4 mV max | 0.86 mV | 0.79 mV | the same |
| supply current | 1.3 mA max | 0.7602 mA | 0.7606 mA | the same |
| phase margin, p2 | 60 deg min | 68.07 deg | 67.88 deg | `signoff sim signoff/alpfold.toml stage_loop --corner tt` |
| phase margin, hold | 60 deg min | 69.25 deg | 69.08 deg | the same |
| phase margin, common mode | 60 deg min | 104.55 deg | 104.55 deg | the same |
| clock gap, fast_cold | 0.3 ns min | 0.369 ns | 0.369 ns | `signoff sim signoff/alpfold.toml clkgen --corner fast_cold` |
| clock nodes, fast_cold | 100 mV max | 95.31 mV | 95.77 mV | the same |
| turn-off order, fast_cold | 20 ps min | 71.2 ps | 71.2 ps | the same |

The p0 pulse stays 1.00 ns wide at fast_cold.

Offset over the first three mismatch samples moved by less than 0.07 mV at
either temperature (`signoff sim -j 2 signoff/alpfold.toml stage_offset
--corner tt --samples 3`, which runs 27 and 125 C, extracted OTA). The column
without S10 comes from a copy in which `alp_core` holds balb at vdd, so S10
never closes but the drawn OTA is the same:

| sample | 27 C, S10 held off | 27 C, S10 on p0b | 125 C, S10 held off | 125 C, S10 on p0b |
|---|---|---|---|---|
| 1 | 1.472 mV | 1.404 mV | 1.504 mV | 1.447 mV |
| 2 | -0.224 mV | -0.232 mV | -0.289 mV | -0.300 mV |
| 3 | 1.260 mV | 1.228 mV | 1.380 mV | 1.352 mV |

Note that the samples cannot be compared with a run on the layout without
M19. Magic lists the extracted fingers in a new order whenever the drawing
changes, so a sample number no longer gives each finger the same draw. On
the layout just before M19 the same command gave -0.780, 1.240 and 0.706 mV
at 27 C. The 30-sample offset row, run again on this layout in CI (clean
clone of 7c5bf98), reads 1.06 mV sigma at 27 C and 1.09 mV at 125 C, against
0.90 and 0.94 mV on the layout before M19.
