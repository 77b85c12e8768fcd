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

The block is 68.1 um wide and 143.1 um tall. The NMOS rows sit in the lower
half and the PMOS rows in one NWell above them, so that n1 and n2 only have to
cross from the pair into the well. From the bottom up:

| row | devices | pattern | dummies on |
|---|---|---|---|
| 1, 2 | M9a, M10a, M17, M18 | `.aBCCCCA.` over `.BDDDDAb.`, point symmetric | s1, vss and vss, s2 |
| 3 | M9b, M10b | interleaved fingers | s1, s2 |
| 4 | M7, M8 | one run each, mirrored | outn, outp |
| 5 | M13, M14 | one run each, mirrored | outn, outp |
| 6 | Ma7, Ma9, Ma8, Ma10 | `ACBDDBCA` three times in one run | vss |
| 7 | M0 | one run | vss |
| 8, 9 | M1, M2 | `ABBAABBAAB` over `BAABBAABBA` | tail |
| 10, 11 | M3, M4, M15, M16 | interleaved, M15 and M16 at opposite row ends | vdd |
| 10 | M19 (S10) | `A`, one run at the right end | none |
| 12 | Ma1, Ma3, Ma5 | 24 pairs in the ratio 1:3:4, centroids within a third of a pitch | vdd |
| 13 | Ma2, Ma4, Ma6 | row 12 mirrored | vdd |
| 14 | M11, M12 | one run each, mirrored | outp, outn |
| 15 | M5, M6 | one run each, mirrored | outn, outp |

In a pattern an upper-case letter is two fingers around a drain, a lower-case
letter one finger and a dot a dummy. Each run is one PCell with all its fingers
in a shared diffusion. The PCell leaves the gates apart, so the script joins
them with a poly bar and a Metal1 bus above the activ (first gate net of the
row) or below it (second gate net). A dummy finger has its gate tied to the
strip beside it, so its gate, drain and source are on one net and LVS drops it.

Devices that share a source and a finger size share a run. The keep-alive
sources M15 and M16 are fingers of the M3 unit, so they sit in the fold-source
rows, and the keep-alive sinks M17 and M18 are fingers of the M9a unit in the
sink rows. The 1:1 pulling mirrors Ma7:Ma9 and Ma8:Ma10 share one run on vss,
interdigitated so that each mirror's two devices have the same centroid. The
1:m:n mirror rows of Ma1, Ma3 and Ma5 cannot be exactly common-centroid with
three pairs of Ma1, so the pattern was chosen by search for the smallest
centroid error (Ma1 at 11.33, Ma3 at 11.56, Ma5 at 11.5 pair pitches, centre
11.5) with no three equal pairs in a row.

The cascode pairs (M5 and M6, M7 and M8, M11 and M12, M13 and M14) have
sources of their own and cannot share a diffusion, so each device is one run
and the two runs are mirrored about the centre line.

The fold-node switch M19 (S10) is two 7 / 0.2 um fingers around a drain on
n1, with n2 on both end strips, so its strips land on the n1 and n2 tracks
that row 10 already carries and the fold nodes get no wire of their own. It is
shorter than M3 and M4, so the row's tracks are laid out for the 10 um fingers
and the script checks that every run reaches the tracks of its own strips.
Its gate is the second gate net of row 10, below the activ, and its Metal2
gate line runs only from M19 to the balb trunk.

## Wiring

Every strip of a row drops a Via1 onto a horizontal Metal2 track of its net,
which runs the length of the row. Every net has one vertical Metal3 trunk, and
each track meets its trunk with a Via2 array. The trunks are ordered so that
each half-circuit net sits mirrored about tail (inp and inn, n1 and n2, outn
and outp, j1 and j2, k1 and k2, p1 and p2, s1 and s2), and tail is centred on
the block. The ports are labelled on Metal3 at the top edge (outp, outn, vbp,
vbpc, vdd, balb) or the bottom edge (the others).

balb carries p0b, whose edge must not reach xp and xn unequally. Its trunk
stands right of vdd and starts at row 10, so it comes in from the top and
never passes the input pair, whose gate lines and trunks end at row 9. In the
extracted netlist balb couples to neither inp nor inn (no capacitance is
listed, and the smallest one Magic lists in the block is 2 aF), and to n1 and
n2 by 0.63 and 0.70 fF, a difference of 0.07 fF. Its largest coupling is
1.72 fF to j1, whose lowest track runs 0.3 um above the gate line for 9 um.
j1 moves only while p0b switches, before p2, so that coupling does not reach
a held sample. balb carries 12.2 fF of wiring in all, 7.1 fF of it to vdd
(`signoff extract signoff/alpfold_ota.toml alp_ota`, build/extracted/alp_ota.spice).

| nets | trunk width | track width |
|---|---|---|
| vdd, vss | 3.0 um | 1.5 um |
| outp, outn | 2.0 um | 1.5 um |
| j1, j2, k1, k2, p1, p2 | 1.5 um | 1.2 um |
| n1, n2, tail | 1.0 um | 1.0 um |
| others | 0.6 um | 0.5 um |

Tracks are narrowed to fit a row, down to 0.3 um in the narrow rows. The
outputs and the enhancer nets carry up to about 0.55 mA during a step, so their
Metal3 trunks are kept at 1.5 to 2 um.

Substrate ties (ptap1) run across the block between the NMOS rows and NWell
ties (ntap1, 1 um tall for the nBuLay it draws) between the PMOS rows. Every
row touches a tie strip, and the farthest N+ point lies 9.35 um from a tie
(`make rules`).

## Results

From `signoff run signoff/alpfold_ota.toml` on this layout:

| figure | value |
|---|---|
| DRC | no error |
| LVS | match |
| area (alp_ota.area_um2) | 9739 um2 |
| wiring capacitance (alp_ota.wiring_fF) | 1327 fF |
| dc_gain, extracted | 63.49 dB at slow_hot, up to 71.36 dB at fast_cold |
| planted LVS fault (pair_drain) | caught |

The run ends in SIGNOFF PASS. M19 left the area and the gain unchanged and
added 14 fF of wiring, 12 fF of it on balb.

The largest wiring loads are on n1 and n2 (178 and 174 fF, a third of it to
vdd from the alternating strips of M3), the outputs (141 and 136 fF), s1 and
s2 (89 and 93 fF) and k1 and k2 (83 and 86 fF). The block grew from 8667 to
9739 um2 against the first layout, mostly because the sink rows now carry the
keep-alive sinks at L = 4 um and set the width.

Extracted against schematic, the small-signal capacitance at rest grows from
812 to 1070 fF on n1, 107 to 169 fF on p1, 175 to 301 fF on j1 and 218 to
376 fF on k1 (an ac current probe on each node in the ota_open deck at tt,
before the last resize of M11 to M14). The kit's model adds capacitance per
finger and the extraction lists every finger, which explains most of it. How
the stage settles with the drawn OTA is in `extracted-settling.md`.
