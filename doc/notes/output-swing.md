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

| device | first cut | now | Vds at slow_hot, zero output |
|---|---|---|---|
| M3, M4 fold source | 250 / 1 um, 250 uA | 450 / 0.7 um, 225 uA | 0.20 V |
| M5, M6 PMOS cascode | 100 / 0.7 um, 50 uA | 300 / 0.35 um, 25 uA | 0.34 V |
| M7, M8 NMOS cascode | 40 / 2 um, 50 uA | 80 / 2 um, 25 uA | 0.34 V |
| M9a, M10a sink on vbn | 20 / 4 um | 40 / 4 um, 12.5 uA | 0.20 V |
| M9b, M10b sink on vcmfb | 10 / 2 um | 10 / 1 um, 12.5 uA | 0.20 V |

The cascode current Ic = It - Itail/2 was cut from 50 to 25 uA. That doubles
the output resistance of the lower stack and was worth about 3.5 dB. The pair
became 200 / 0.6 um for offset, which also raised gm1 by 15 %. The fold drop
and the sink Vds are set by MPc and MNc in alp_bias (wide-swing diodes) and at
fast and hot by the clamp replica of the enhancer-rest note. The output common
mode stays at vdd/2, so nothing was asked of the vcmo divider.

## Results

`signoff sim signoff/alpfold.toml ota_swing --corner C`, schematic. The bench
shifts the DC feedback so that the differential output sits at the given value
and reads the open-loop gain there (both signs agree to 0.01 dB).

| corner | 0 V | +-0.2 V | +-0.4 V | first cut at 0 / +-0.4 V |
|---|---|---|---|---|
| tt | 68.5 dB | 68.2 dB | 66.7 dB | 63.5 / 59.5 dB |
| slow_hot | 64.4 dB | 63.6 dB | 57.4 dB | 57.9 / 38.6 dB |
| slow_cold | 67.5 dB | 67.0 dB | 64.9 dB | 62.5 / 58.6 dB |
| fast_cold | 71.4 dB | 71.2 dB | 70.5 dB | 66.6 / 64.9 dB |
| fast_hot | 64.4 dB | 64.2 dB | 63.5 dB | 77.5 / 75.0 dB |

`ota_open` gives the same zero-output figures (`gain_db`). The held error of
the full-scale steps (`stage_step`, `final_error_mv`) is now 2.88 mV at
slow_hot against 12.2 mV, and at most 3.65 mV at the other corners.

At the crossing of fast silicon, 125 C and 1.08 V
(`--corner fast_hot --at vdd=1.08`) the gain is 61.5 dB at zero and 55.2 dB
at +-0.4 V.

## Open point

The gain at +-0.4 V stays near 57 dB at slow_hot, 3 dB under the 60 dB that
would make the held error at full scale negligible. More would need a lower
cascode current or wider devices on the fold nodes, which cost slewing and
phase margin.
