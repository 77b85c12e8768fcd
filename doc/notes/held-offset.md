# Offset of the held output

## What was seen

`stage_offset` at tt with 30 mismatch samples gave an offset sigma of 1.16 mV
for the reading just before p2e falls, but 3.08 mV for the held output late in
p1, both divided by 1 + G (schematic). At 125 C the two were 1.30 and 3.43 mV.
The row takes the worse reading, so it misses its 1.5 mV limit.

## Cause

The OTA offset Vos enters the held output twice. At the end of p2 the output is
G vin + (1 + G + Cx / C2) Vos. In the gap before p1, S9 clears x to zero
differential, and when S7 closes, the hold loop moves x back to Vos. The charge
Cx Vos for that comes out of C3, so the held output gains (1 + Cx / C3) Vos
more. With Cx near 0.6 pF and C3 at 0.25 pF, the held output carries about 5.6
Vos, or 2.8 Vos after dividing by 1 + G. The runs put Vos itself near 1.05 mV
sigma, against the plan's 0.92 mV for every source together.

Without the second p0 pulse, x would keep Vos through the gap and the held
output would carry (2 + G + Cx / C2) Vos, 1.6 Vos after the division. But the
charge that S4 and S5 leave on x would then land on the held output, which cost
about 8 mV at full scale (see the note on the held output).

## Status

Not fixed yet. The row stays pending. The ways forward are a larger input pair
(the held reading needs Vos near 0.5 mV sigma), a larger C3, which slows the
hold loop and the slew, or a hold scheme that does not clear x. Each moves
other rows, so it is taken up with the corners.
