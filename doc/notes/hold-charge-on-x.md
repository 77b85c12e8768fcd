# Held output lost 9 % of the sample

## What was seen

The first whole-stage run of `stage_step` at tt settled to within 1 mV of the
ideal output by the end of p2, but the output in the following p1 came to
-0.362 V for a -0.400 V sample. Every full-scale sample lost about 37 mV in the
hold phase (`final_error_mv` 38.4).

## Cause

When p2 opened, S4, S5 and S5o switched at the same instant. S5o sits at the
output, where the two halves are 0.4 V apart, so its channel charge differs
between the halves. Part of it reached x through C2 while S5 was still
closing. x was left with -16 mV of differential voltage, and when S7 joined x
to C3 in p1, the hold loop pulled x back to zero through C3. That moves the
output by Cx / C3 times the error on x, about 2.4 times, because C3 is only
0.25 pF.

## Fix

Two changes, both in the switch timing.

1. S4 and S5, the switches on x, now open on p2e together with S8. Their
   terminals both sit at vcmi, so their charge does not depend on the signal.
   S5o and S2 open half a nanosecond later onto plates that float until p1
   resets them. The p2e drivers were resized for the new load (43 um2 of NMOS
   gate) and the p2 drivers keep theirs.
2. The clock generator makes a second p0 pulse, in the gap from p2 to p1, so
   S9 clears x before S7 closes. What S4 and S5 still leave on x, and the
   finite gain error of the end of p2, no longer reach the held output.

With both, the held output at tt is within 3.0 mV of the ideal value
(`stage_step`, schematic), of which about 1.1 mV comes from the end of p2 and
the rest from the hold loop's finite gain, (C3 + Cx) / (C3 A).

## Open point

The hold loop's gain error is the largest term left. It grows as the OTA gain
falls at the hot corners, so those runs decide whether the OTA needs more gain
or the x node less capacitance.

## Later change

The second p0 pulse was removed again once S4, S5 and S8 opened NMOS half
first, because clearing x before the hold multiplied the OTA offset in the
held output (see the notes on the held offset, the turn-off order and the
switch step on x).
