# Common-mode loop gain below one

## What was seen

`stage_loop` at tt found no crossover in the common-mode loop, because the
measured loop gain was 0.76 at 10 kHz and fell from there.

## Cause

Two things added up.

- The sink gates on vcmfb (M9b and M10b, 20 um by 4 um each) carried 1.1 pF,
  against 0.45 pF of sense and refresh capacitance from the outputs. The
  capacitive divider passed only 28 % of the output common mode.
- In p2, x floats for common mode and follows the output common mode through
  C2 with a ratio of about 0.67, because C1's bottom plates float too. A rise of
  x moves the tail node, and with M0 at L = 0.5 um and 0.25 V of Vds the tail
  current grows with it and pulls the output common mode back down. This inner
  loop cut the OTA's gain from vcmfb to the output common mode from about 90
  to 3.

The first version of the bench also used a single series voltage probe at
vcmfb, which is only valid when the node's load is much lighter than its
drive. Here it is the other way round, so that probe read a flat gain of 4.

## Fix

- M9b and M10b are 10 um by 2 um, with the same W/L at a quarter of the gate,
  and the replica sink in alp_bias follows.
- M0 is 160 um by 1 um with the same W/L, so the tail's output resistance is
  about twice as high. The replica tails in alp_bias follow.
- The sense capacitors Cc are 300 fF.
- `stage_loop` now measures every loop by Middlebrook's double injection, a
  voltage run and a current run at the same break, combined as
  T = (Tv Ti - 1) / (Tv + Ti + 2).

At tt the common-mode loop now has 2.2 of gain at low frequency, crosses over at
6.4 MHz and has 112 degrees of margin (`stage_loop`, schematic). The OTA's DC
gain fell from 63.7 to 63.45 dB.

## Open point

A low-frequency loop gain of 2.2 is small. The output common-mode level itself
is set by the charge that Cs refreshes on Cc every period and by the accuracy
of vbcm, so it does not need a high gain. The loop gain only sets how well the
common mode is held against fast disturbances within a phase. The inner loop
through x limits it, and raising it further needs a better tail current source.
