# Via arrays and V2.b1

## What was seen

The first drawn OTA passed LVS but DRC reported 213 V2.b1 errors, at the Via2
arrays where the 1.5 um tracks meet the 2 to 3 um trunks.

## Cause

Via arrays of more than three rows and three columns need 0.29 um between cuts
in one direction (V1.b1, Vn.b1), not the 0.22 um of a plain pair of vias.

## Fix

`Drawing.cuts` in `layout/alp_ota.py` switches the row pitch to the wider space
once an array would be larger than three by three. DRC is clean since.
