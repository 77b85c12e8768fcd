# Output swing at 1.08 V

## What was seen

With the first-cut OTA, the open-loop gain at slow_hot (ss, 1.08 V, 125 C)
fell from 57.9 dB at zero differential output to 38.6 dB at +-0.4 V. At
+0.4 V the outputs sit at 0.742 and 0.344 V, and the cascodes M6 and M7 were
left with 94 and 97 mV of Vds, while the fold source M4 and the sink M9 had
244 and 247 mV.

## Cause

Each output needs 0.2 V of swing either side of vcmo, so at 1.08 V the two
devices on the squeezed side of each stack share 0.34 V. The first cut gave
the fold sources and sinks about 0.25 V (strong inversion, Vdsat 0.21 to
0.25 V at 125 C) and left the cascodes too little. The NMOS devices of the kit
also have a low output resistance at small Vds (gm/gds of 20 to 30 at L = 2
um), so the lower stack cannot buy gain with length alone.

## Fix

Every device of the four-high stack now runs near weak inversion, so its
saturation voltage at 125 C is about 0.15 V, and the wide-swing bias places
each source about 0.17 to 0.2 V under the rail at slow_hot.

| device | first cut | first resize | now | Vds at slow_hot, zero output |
|---|---|---|---|---|
| M3, M4 fold source | 250 / 1 um, 250 uA | 450 / 0.7 um, 225 uA | 500 / 0.7 um, 250 uA | 0.22 V |
| M5, M6 PMOS cascode | 100 / 0.7 um, 50 uA | 300 / 0.35 um, 25 uA | 300 / 0.45 um, 25 uA | 0.32 V |
| M7, M8 NMOS cascode | 40 / 2 um, 50 uA | 80 / 2 um, 25 uA | 80 / 2 um, 25 uA | 0.34 V |
| M9a, M10a sink on vbn | 20 / 4 um | 40 / 4 um, 12.5 uA | 20 / 4 um, 6.25 uA | 0.21 V |
| M9b, M10b sink on vcmfb | 10 / 2 um | 10 / 1 um, 12.5 uA | 15 / 1 um, 18.75 uA | 0.21 V |

The cascode current Ic = It - Itail/2 was cut from 50 to 25 uA. That doubles
the output resistance of the lower stack and was worth about 3.5 dB. The pair
became 200 / 0.6 um for offset, which also raised gm1 by 15 %. The fold drop
and the sink Vds are set by MPc and MNc in alp_bias (wide-swing diodes) and at
fast and hot by the clamp replica of the enhancer-rest note. The output common
mode stays at vdd/2, so nothing was asked of the vcmo divider.

## Results

`signoff sim signoff/alpfold.toml ota_swing --corner C`. The bench shifts the
DC feedback so that the differential output sits at the given value and reads
the open-loop gain there (both signs agree to 0.01 dB). The first three
columns are the design now. Extracted and schematic agree within 0.01 dB.

| corner | 0 V | +-0.2 V | +-0.4 V | first resize, 0 / +-0.4 V | first cut, 0 / +-0.4 V |
|---|---|---|---|---|---|
| tt | 68.1 dB | 67.8 dB | 66.1 dB | 68.5 / 66.7 dB | 63.5 / 59.5 dB |
| slow_hot | 63.5 dB | 62.7 dB | 55.1 dB | 64.4 / 57.4 dB | 57.9 / 38.6 dB |
| slow_cold | 67.7 dB | 67.2 dB | 64.8 dB | 67.5 / 64.9 dB | 62.5 / 58.6 dB |
| fast_cold | 71.4 dB | 71.1 dB | 70.4 dB | 71.4 / 70.5 dB | 66.6 / 64.9 dB |
| fast_hot | 65.0 dB | 64.8 dB | 64.3 dB | 64.4 / 63.5 dB | 77.5 / 75.0 dB |

`ota_open` gives the same zero-output figures (`gain_db`), and
`signoff run signoff/alpfold_ota.toml` holds the extracted one at 60 dB or
more (63.49 dB at slow_hot). The held error of the full-scale steps
(`stage_step`, `final_error_mv`, extracted) is 3.52 mV at slow_hot and at most
3.77 mV at the other corners.

At the crossing of fast silicon, 125 C and 1.08 V
(`--corner fast_hot --at vdd=1.08`) the first resize gave 61.5 dB at zero and
55.2 dB at +-0.4 V. That crossing was not rerun this round.

## Limit missed

The gain at +-0.4 V is meant to stay at 56 dB or more, and it is 55.1 dB at
slow_hot. At +0.4 V the cascodes on the squeezed side (M6 at 0.118 V, M7 at
0.142 V) and the enhancer cascodes (M11 at 0.124 V, M13 at 0.097 V) are all
just under their Vdsat of 0.14 to 0.16 V (device values from a schematic run
of the ota_swing deck at that output). The second round costs 2.3 dB against
the first resize, mostly through the keep-alive branches and the larger tail.
Attempts, `ota_swing --corner slow_hot --schematic`, gain at +-0.4 V:

| attempt | change from the design now | gain at +-0.4 V |
|---|---|---|
| 1 | keep-alive 5 uA instead of 10 uA | 55.86 dB |
| 2 | MPc 0.55 um wide, D about 10 mV lower | 55.77 dB |
| 3 | M13 and M14 at 0.4 um, M11 and M12 at 0.18 um | 55.15 dB |
| 4 | M5 and M6 (and the bias replicas of M5) at 0.4 um | 54.92 dB |

Attempt 1 would cost 1.1 ns of settling at slow_hot (extracted 30.5 ns with
5 uA), so the design keeps 10 uA. The function row, which this gain serves,
holds at slow_hot with 3.52 mV against 4 mV.
