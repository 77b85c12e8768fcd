# ota_open on the drawn OTA

## What was seen

`signoff run signoff/alpfold_ota.toml` passes DRC, LVS and extraction, but
every ota_open run on the extracted OTA ends in ngspice errors ("no such device
or model name n.xota.xma3.nsg13_lv_pmos" and three more), so dc_gain gets no
value at any corner.

## Cause

ota_open reads the enhancer rest current from the devices themselves
(`@n.xota.xma3.nsg13_lv_pmos[ids]` for Ma3, Ma4, Ma9 and Ma10). An extracted
netlist lists the devices finger by finger under new names, so those probes
exist only in the schematic. ota_slew probes M5 to M14 the same way. Once
alp_ota gets its layout key in `signoff/alpfold.toml`, both benches fail there
too.

## Fix

Not fixed here. The deck belongs to the OTA, and the rest current has to come
from a bench that keeps the OTA a schematic, or from a quantity that survives
extraction. Until then `alpfold_ota:spec:dc_gain` stands in `signoff/pending`.

To see that the drawn OTA itself is sound, we ran the same deck with the seven
rest-current lines taken out, from a copy outside the project, through a copy
of `signoff/alpfold_ota.toml` that points at it
(`signoff run CONFIG --only spec`, extracted, every corner):

| corner | gain_db, extracted | gain_db, schematic |
|---|---|---|
| tt | 63.45 | 63.45 |
| slow_hot | 57.86 | 57.9 |
| slow_cold | 62.47 | 62.5 |
| fast_cold | 66.64 | 66.6 |
| fast_hot | 77.46 | 77.5 |

The schematic column is the whole sign-off run of the first cut. Layout does
not move the DC gain, and slow_hot misses 60 dB by the same margin as the
schematic, which the OTA sizing has to recover.
