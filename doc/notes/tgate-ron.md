# Transmission-gate sizes and on-resistance

The stage uses three transmission-gate sizes. Each is a plain CMOS pair with
the NMOS gate on `on`, the PMOS gate on `onb` and the bulks on the rails. The
NMOS is 0.4 um long and the PMOS 0.2 um. Widths were then set for the
slow_cold budget with about 8 % to spare, to keep the gate area small. This
matters most for the loop size, whose capacitance lands on the OTA input.

| cell | NMOS W / L / ng | PMOS W / L / ng | gate area | used for |
|---|---|---|---|---|
| alp_tgate_loop | 24 / 0.4 um / 4 | 54 / 0.2 um / 6 | 20.4 um2 | S2, S4, S5, S5o, S7, S9 |
| alp_tgate_track | 12 / 0.4 um / 2 | 27 / 0.2 um / 3 | 10.2 um2 | S1 |
| alp_tgate_ref | 6 / 0.4 um / 1 | 14 / 0.2 um / 2 | 5.2 um2 | S3, S6, S6o, S8, CMFB |

## On-resistance

`benches/tgate_ron.sp` puts 1 mV across each size and sweeps the common level
from 0.2 V to vdd - 0.2 V. It prints the worst value over the node's range and
writes the whole curve to `tgate_ron.dat`. The loop and track ranges are
vdd/2 +-0.2 V (0.34 to 0.74 V at 1.08 V, 0.4 to 0.8 V at 1.2 V). These ranges
cover vcmi, vcmo and the input common mode. The ref range is 0.5 to 0.65 V,
which holds vcmi and vcmo at both supplies.

| cell | budget at slow_cold | slow_cold (ss, 1.08 V, -40 C) | tt (1.2 V, 27 C) |
|---|---|---|---|
| loop (`ron_loop_ohm`) | 500 ohm | 463 ohm | 146 ohm |
| track (`ron_track_ohm`) | 1 kohm | 926 ohm | 293 ohm |
| ref (`ron_ref_ohm`) | 2 kohm | 1810 ohm | 574 ohm |

At slow_cold the worst point is at mid-rail (0.60 V), where the NMOS has
run out of overdrive and the PMOS is only starting to conduct. The curve falls
off quickly on both sides. For the loop size it reads 270 ohm at 0.5 V and
207 ohm at 0.74 V. At tt the curve is flat, between 88 and 146 ohm over the
whole range.

## Minimum length does not conduct at mid-rail

A first try at 0.13 um did not work. With 1 mV across it at 0.6 V and
slow_cold, a minimum-length NMOS conducts about 1 uS per um of width, so a
2 um / 4 um gate comes to about 16 kohm. The 2.3 kohm quoted for that gate
was taken with its far side loaded to ground through 1 kohm, so the channel
sat near 0.3 V, where the NMOS is well on. Both thresholds are near 0.6 V at
slow_cold, so at mid-rail neither device has overdrive to spare.

The fix is channel length, because longer channels have a lower threshold on
this kit. A scan at 0.6 V and slow_cold gave these conductances per um of
width:

| L | 0.13 um | 0.2 um | 0.3 um | 0.4 um | 0.5 um | 0.8 um |
|---|---|---|---|---|---|---|
| NMOS (uS/um) | 1 | 7 | 24 | 34 | 39 | 39 |
| PMOS (uS/um) | 15 | 22 | 21 | 19 | 17 | 12 |

The NMOS gains more than 30 times between 0.13 and 0.4 um, and past 0.4 um it mostly
adds gate area. The PMOS peaks at 0.2 um, so we kept it short. A search over
both lengths for the least gate area at the budget gave 0.4 um and 0.2 um for
all three sizes. The fingered devices came out about 8 % better than the
single-finger scan predicted, and the widths were trimmed by that amount.
