# Stage settling with the drawn OTA

The specification's settling row is 40 ns at every corner on the extracted
OTA. We aim at 30 ns or less at every corner and 20 ns at tt, so that a
shock-driven packet settles as fast as a small one with room for the hold.

## How it got slow

The first cut settled in 9.6 ns at tt on the schematic and in 20.3 ns on the
drawn OTA. The first resize (swing at 1.08 V, enhancer at rest, offset)
brought the schematic to 29.3 ns. The error of that step at tt, read from the
stage_step deck with the inner nodes saved, shows what happens:

| time after p2 rises | 4 ns | 8 ns | 15 ns | 20 ns | 25 ns | 30 ns |
|---|---|---|---|---|---|---|
| error (mV) | -125 | +82 | +1.3 | -3.4 | -0.93 | -0.36 |

There are two separate faults.

- The enhancer stays on after the error has crossed zero. The fold node must
  rise back from the clamp level, and only Ic = 25 uA plus the reversed pair
  current lifts it, so the clamp current decays with a time constant of
  C(n1) n Ut / Ic, about 1.4 ns. Each mirror output delivers roughly
  m C(n1) n Ut of charge after the crossing. With m = 5 and about 1 pF on n1
  that was the 82 mV of overshoot.
- j, k and p float at subthreshold currents when the enhancer is off. After a
  step they relax along a 1/t law, and the charge reaches the outputs through
  M11 to M14. At 25 ns the two halves still differed by about 1 uA, which is
  the millivolt-level creep that decided the settling time.

On the drawn first cut the same creep came from j and k, which couple to the
outputs through the strips of M11 to M14, and the kit's model adds
capacitance per finger, which the extracted netlist lists one by one.

## What brought it back

| change | effect on the schematic at tt |
|---|---|
| keep-alive currents on j and k (M15 to M18) | the creep becomes an exponential of a few ns, 29.3 to 25.2 ns |
| m = 3, n = 4 instead of 5 and 6 | overshoot 82 to 38 mV, 20.3 ns |
| PMOS unit 2.5/0.2 and NMOS unit 3/0.3 instead of 2.5/0.3 and 5/0.5 | less gate charge on n1 and p1, clamp on about 0.3 ns earlier |
| tail 450 uA and fold sources 250 uA | 200 uA of clamp current at full overdrive, more pair gm, 16.1 ns |
| M5 and M6 at 0.45 um, three quarters of Ic under vcmfb | gain and common-mode loop gain lost to the other changes come back |

The keep-alive currents are balanced at each output (M15 pushes into outp what
M18 pulls from it), so they cost no offset but some output resistance, which
M5 at 0.45 um pays back. Putting the keep-alive current into p instead of k
gave 16.6 ns but cost 3 dB of gain at slow_hot and fast_hot, because Ma9 is
short. A sink on p (a dead zone for the pulling mirror) helped tt by 0.4 ns
and cost 2 to 6 ns at slow_hot and fast_hot, so it was left out.

## Results

`signoff sim -j 1 signoff/alpfold.toml stage_step --corner C` (extracted OTA,
every other block a schematic) and the same with `--schematic`:

| corner | settle_ns ext | settle_ns sch | slew_vus ext | slew_vus sch | final_error_mv ext | final_error_mv sch |
|---|---|---|---|---|---|---|
| tt | 24.69 | 15.70 | 205.1 | 224.5 | 3.36 | 2.80 |
| slow_hot | 29.38 | 20.30 | 174.6 | 192.3 | 3.52 | 3.03 |
| slow_cold | 24.54 | 22.30 | 177.5 | 201.2 | 2.92 | 2.55 |
| fast_cold | 20.91 | 16.95 | 222.2 | 242.1 | 3.77 | 3.34 |
| fast_hot | 25.29 | 19.85 | 193.7 | 211.6 | 3.45 | 3.38 |

The stage draws 0.735 mA at tt (idd_ma, extracted). The extracted steps
overshoot by 37 to 62 mV at 8 to 10 ns (slow_cold approaches from 18 mV
below instead), swing about 2 mV the other way at 20 ns and then settle. At
slow_hot the last 0.7 mV takes until 29 ns, which is the worst corner.

The held error (final_error_mv) is above 3 mV at four corners. It includes
what the hold phase adds, which is studied apart from the OTA.

## Limits missed

Settling of 20 ns at tt on the extracted OTA is missed, best 23.14 ns. The
extracted overshoot is about twice the schematic's, because n1 carries 1070 fF
at rest against 812 fF on the schematic (`layout.md`), and the overshoot grows
with that charge. Attempts, each a full `make layout`, DRC and LVS, then
stage_step extracted:

| attempt | design | tt | worst corner | worst slew |
|---|---|---|---|---|
| 1 | tail 400 uA, m = 3, keep-alive 5 uA, M11 240 um, M13 300 um | 23.14 ns | 27.84 ns fast_hot | 155.4 V/us slow_cold |
| 2 | tail 450 uA, three quarters of Ic under vcmfb | 25.95 ns | 31.62 ns slow_hot | 180.7 V/us slow_hot |
| 3 | as 2, M11 160 um, M13 200 um (tt, slow_hot, fast_hot run) | 25.14 ns | 30.47 ns slow_hot | 175.7 V/us slow_hot |
| 4 | as 3, keep-alive 10 uA (the design now) | 24.69 ns | 29.38 ns slow_hot | 174.6 V/us slow_hot |

Attempt 1 settles fastest but leaves the slew row 5 V/us from its 150 V/us,
so the design keeps attempt 4. The slew aim of 180 V/us is missed at slow_hot
(174.6) and slow_cold (177.5) for the same reason in reverse.

Two more schematic variants were not drawn. With m = 2 and n = 3 the stage
settles in 20.3 ns at tt and slews at 146 V/us at slow_hot. With m = 2 and a
7/0.2 PMOS in triode in series with each clamp diode (the mirror then
expands at high current) it settles in 16.1, 21.6, 21.8 and 17.3 ns at tt,
slow_hot, slow_cold and fast_hot, no better than the design now.
