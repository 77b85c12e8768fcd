# Own rule script and the kit's deck

`layout/check_rules.py` measures LU.b and the wide-metal spacing rules on a GDS
and prints the worst case of each with its place (`make rules`). It exits 1 on
a violation and 2 on a file it cannot judge (missing, garbled, no or several
top cells, no Activ, no metal of the rules).

## LU.b

The N+ area is Activ without pSD, outside NWell. A substrate tie is Activ with
pSD, outside NWell. The script grows the ties by a disc (a 1024-gon drawn
around the circle) and bisects on the radius to 1 nm until every part of the
N+ area is covered, so the figure is the Euclidean distance of the farthest N+
point. The kit's deck grows the ties in 0.5 um octagon steps and flags only an
N+ shape that the grown ties do not touch at all, so a long device with one
end near a tie passes there and not here.

## Wide-metal spacing

A line is wide where it survives shrinking and regrowing by half the width
limit. The script measures every space between the metal and a wide part over
a parallel run longer than the limit, out to three times the rule, and reports
the smallest.

## What was seen

While writing the tests we drew two 0.5 um wide Metal1 lines 0.20 um apart and
two 0.5 um wide Metal2 lines 0.22 um apart. The kit's deck, run as sign-off
runs it (`ihp-sg13g2.drc`, back end), reports M1.e and M2.e only for a wide
line beside a narrow one, and nothing for the two wide lines.

## Cause

The deck checks the metal against its own wide part with the default,
shielded separation. The edges that a wide line shares with the metal it was
cut from shield its neighbours, so two wide lines never see each other.

## Fix

Our script measures unshielded. The test
`test_metal1_violation_between_two_wide_lines` holds that case.
