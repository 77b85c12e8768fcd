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

ota_open now reads the clamp margin from a replica clamp unit in the bench
and the fold-node voltages, which keep their names in the extracted netlist,
and prints no device value. ota_slew keeps its slews, settling times, common
mode and bias-line dips and the node-voltage headroom figures. The device
currents and thresholds that the notes quote come from the same decks with
those values saved, run with `--schematic` outside the repository.

`signoff run signoff/alpfold_ota.toml` now gives the dc_gain row on the drawn
OTA at every corner:

| corner | gain_db, extracted | gain_db, schematic |
|---|---|---|
| tt | 68.13 | 68.13 |
| slow_hot | 63.49 | 63.49 |
| slow_cold | 67.71 | 67.71 |
| fast_cold | 71.36 | 71.36 |
| fast_hot | 64.98 | 64.98 |

The schematic column is `signoff sim signoff/alpfold.toml ota_open --corner C
--schematic`. The run ends in FAIL only because the pending row
`alpfold_ota:spec:dc_gain` is still listed and nothing fails under it.
