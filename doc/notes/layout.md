# Drawn OTA

`layout/alp_ota.py` draws `alp_ota` from the kit's PCells and writes
`build/gds/alp_ota.gds` (`make layout`). It places the devices in rows, ties
their gates and strips with straight wires of its own, and never routes. The
device sizes sit in the `DEVICES` table at the top of the script and the
placement in `ROWS` below it, so a new size set means editing those two
tables. The script stops with a message when a row pattern does not place
exactly the fingers of the table, or when the fingers of a run cannot share
their diffusion.

![alp_ota layout](../alp_ota_layout.png)

The picture is made by `make layout-png` (`layout/plot_layout.py`).

## Floorplan

The block is 60.8 um wide and 142.6 um tall. The NMOS rows sit in the lower
half and the PMOS rows in one NWell above them, so that n1 and n2 only have to
cross from the pair into the well. From the bottom up:

| row | devices | pattern | dummies on |
|---|---|---|---|
| 1, 2 | M9a, M10a | common-centroid units over two rows | vss |
| 3 | M9b, M10b | interleaved fingers | s1, s2 |
| 4 | M7, M8 | one run each, mirrored | outn, outp |
| 5 | M13, M14 | one run each, mirrored | outn, outp |
| 6 | Ma7 with Ma8, Ma9 with Ma10 | interleaved units, two runs | vss |
| 7 | M0 | one run | vss |
| 8, 9 | M1, M2 | ABBAA over BBAAB, point symmetric | tail |
| 10, 11 | M3, M4 | interleaved, one single finger at each row end | n1, vdd and vdd, n2 |
| 12 | Ma1, Ma3, Ma5 | CBCBACBCBC, Ma1 in the middle | vdd |
| 13 | Ma2, Ma4, Ma6 | as row 12 | vdd |
| 14 | M11, M12 | one run each, mirrored | outp, outn |
| 15 | M5, M6 | one run each, mirrored | outn, outp |

Each run is one PCell with all its fingers in a shared diffusion. The PCell
leaves the gates apart, so the script joins them with a poly bar and a Metal1
bus above the activ (first gate net of the row) or below it (second gate net).
A dummy finger has its gate tied to the strip beside it, so its gate, drain and
source are on one net and LVS drops it. Where the finger counts allow it, a row
ends on a rail or an output, so the dummies do not load the fold nodes or the
enhancer nodes. M3 and M4 have 25 fingers each, so each of their rows has one
single finger at an end, and n1 and n2 each carry one dummy.

The cascode pairs (M5 and M6, M7 and M8, M11 and M12, M13 and M14) have
sources of their own and cannot share a diffusion, so each device is one run
and the two runs are mirrored about the centre line.

## Wiring

Every strip of a row drops a Via1 onto a horizontal Metal2 track of its net,
which runs the length of the row. Every net has one vertical Metal3 trunk, and
each track meets its trunk with a Via2 array. The trunks are ordered so that
each half-circuit net sits mirrored about tail (inp and inn, n1 and n2, outn
and outp, j1 and j2, k1 and k2, p1 and p2, s1 and s2). The ports are labelled on
Metal3 at the top edge (outp, outn, vbp, vbpc, vdd) or the bottom edge (the
others).

| nets | trunk width | track width |
|---|---|---|
| vdd, vss | 3.0 um | 1.5 um |
| outp, outn | 2.0 um | 1.5 um |
| j1, j2, k1, k2, p1, p2 | 1.5 um | 1.2 um |
| n1, n2, tail | 1.0 um | 1.0 um |
| others | 0.6 um | 0.5 um |

Tracks are narrowed to fit a row, down to 0.3 um in the 2 um sink rows. The
outputs and the enhancer nets carry up to about 0.9 mA during a step, so their
Metal3 trunks are kept at 1.5 to 2 um.

Substrate ties (ptap1) run across the block between the NMOS rows and NWell
ties (ntap1, 1 um tall for the nBuLay it draws) between the PMOS rows. Every
row touches a tie strip, and the farthest N+ point lies 11.1 um from a tie
(`make rules`).

## Results

From `signoff run signoff/alpfold_ota.toml` on this layout:

| figure | value |
|---|---|
| DRC | no error |
| LVS | match |
| area (alp_ota.area_um2) | 8667 um2 |
| wiring capacitance (alp_ota.wiring_fF) | 977 fF |

The largest wiring loads are on the outputs (150 fF each), n1 and n2 (95 fF),
s1 and s2 (81 to 83 fF) and j1 and j2 (65 and 71 fF). The j and p nets of the
second half are a little heavier (71 against 65 fF, 52 against 44 fF) because
the Ma2 row sits above the Ma1 row.

The row of this configuration (dc_gain on ota_open) does not run on the drawn
OTA, see `ota-open-extracted.md`. How the stage settles with the drawn OTA is
in `extracted-settling.md`.
