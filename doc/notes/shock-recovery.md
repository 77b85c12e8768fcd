# Sample after a rail-to-rail packet

## What was seen

The over-range packet of `stage_sequence` went from 1.5 FS to a packet that
takes each input to 40 mV from its rail (2.8 FS at 1.2 V). The -FS sample
after it is now held 7.12 mV off at tt against 4 mV, where the 1.5 FS packet
left every sample within 1.02 mV. `stage_shock` runs the same packet in four
samples and holds it as the `shock_function` row:

| corner | packet | sample after the packet | command |
|---|---|---|---|
| tt, 1.2 V | 2.8 FS | 7.12 mV | `signoff sim signoff/alpfold.toml stage_shock --corner tt` |
| slow_hot, 1.08 V | 2.5 FS | 5.49 mV | the same with `--corner slow_hot` |
| fast_cold, 1.32 V | 3.1 FS | 8.29 mV | the same with `--corner fast_cold` |

`stage_sequence` at tt gives the same 7.12 mV (`signoff sim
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

A switch between the fold nodes, closed in p0, balances them before x is
released. The fold nodes sit near vdd, so a PMOS alone on p0b does it. In a
scratch copy of the stage with a 14 / 0.2 um PMOS on the extracted OTA's fold
nodes, the sample after the packet came to 1.2 to 2.5 mV at tt, slow_hot and
fast_cold, each at 1.08 and 1.32 V, and `stage_sequence` at tt to 1.81 mV.
Settling, slew, the held error of the full-scale steps, supply current and
the phase margins at tt moved by at most 0.15 ns, 0.6 V/us, 0.07 mV,
0.3 uA and 0.13 deg.

The switch is a change to the drawn OTA and to the switch scheme, so it is
reviewed before it is built, and `function_typical` and `shock_function`
stand in `signoff/pending` until then.
