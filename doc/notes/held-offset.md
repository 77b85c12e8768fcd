# Offset of the held output

## What was seen

`stage_offset` at tt with 30 mismatch samples gave an offset sigma of 1.16 mV
for the reading just before p2e falls, but 3.08 mV for the held output late in
p1, both divided by 1 + G (schematic, first cut). At 125 C the two were 1.30
and 3.43 mV. The row takes the worse reading, so it missed its 1.5 mV limit.

## What each group contributes

In a study outside the repository, mismatch was switched off on every device
outside one group (the kit's `mm_ok=0` on each other instance, in a scratch
copy), and `stage_offset` ran with 12 samples at tt (schematic, first-resize
OTA, hold with the clear before p1):

| group | before p2e falls, 27 C | held, 27 C | before p2e falls, 125 C | held, 125 C |
|---|---|---|---|---|
| OTA with the enhancer | 1.20 mV | 3.21 mV | 1.21 mV | 3.22 mV |
| S4, S5, S7, S8, S9 | 0.13 mV | 0.56 mV | 0.17 mV | 0.77 mV |
| S1, S2, S3, S5o, S6, S6o | 0.02 mV | 0.02 mV | 0.02 mV | 0.02 mV |
| C1, C2, C3, CL | under 0.01 mV | 0.01 mV | under 0.01 mV | 0.01 mV |

The bias, the CMFB and the clock generator act on both halves alike and gave
less than 1 uV. Twelve samples leave about 20 % of spread on each figure. The
OTA's own terms are in `offset-budget.md`.

## Cause

The OTA offset Vos entered the held output twice. At the end of p2 the output
is G vin + (1 + G + Cx/C2) Vos. In the gap before p1, S9 cleared x to zero
differential, and when S7 closed, the hold loop moved x back to Vos. The
charge for that came out of C3, so the held output gained (1 + Cx/C3) Vos
more. That made the held reading 2.7 times the reading before p2e falls.
The switches on x came second, mostly S7, which closes onto the floating node
of x and C3's left plate, so the mismatch of its channel charge goes straight
into the held sample.

## Fix

The two largest terms were taken in turn.

1. The OTA: the input pair is 200 / 0.6 um and the fold sources 500 / 0.7 um
   (`offset-budget.md`), which brought the OTA to about 0.56 mV sigma at 27 C.
2. The hold: p0 now pulses once a period, in the gap before p2. x enters the
   hold at the main loop's offset and error, which is within 1/A of what the
   hold loop needs, so the hold loop takes almost no charge out of C3. This
   only works with S4, S5 and S8 opening NMOS half first
   (`turn-off-order.md`). S7 is the reference size. The change was reviewed
   before it was built (`doc/design_review.rst`, R1 to R4).

## Results

`signoff sim signoff/alpfold.toml stage_offset --corner C --samples 30
--at temp=T`, extracted OTA, fixed seeds. The row reads the worse of the two
readings; the fast_hot run at 125 C is outside CI.

| design | tt, 27 C | tt, 125 C | fast_hot, 125 C |
|---|---|---|---|
| first cut, schematic | 3.08 mV | 3.43 mV | |
| second OTA round, clear before the hold | 2.89 mV | 3.23 mV | |
| one p0 pulse, C3 0.25 pF, S4 and S5 loop size | 0.79 mV | 0.82 mV | 1.00 mV |
| as committed: C3 0.375 pF, S4 and S5 half the loop size | 0.90 mV | 0.94 mV | 1.04 mV |

In the committed design the held reading is still the larger of the two, but
only just: at tt it is 0.894 mV sigma at 27 C and 0.935 mV at 125 C, against
0.613 mV and 0.642 mV for the reading at the end of p2. At fast_hot and 125 C
the two are 1.03 mV and 0.673 mV. The larger C3 costs about 0.1 mV against the
intermediate design, the price of the smaller step on x.
