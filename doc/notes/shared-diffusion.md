# Cascode pairs in one diffusion

## What was seen

The first row plan interleaved M7 with M8 (and M5 with M6, M11 with M12, M13
with M14) in units of two fingers. `layout/alp_ota.py` stopped with "fingers
... cannot share one diffusion".

## Cause

Two fingers side by side share a strip, so units of two devices can only
alternate when the devices share their source (as the pair, the fold sources,
the sinks and the mirrors do). The cascodes have sources of their own (n1 and
n2, s1 and s2, j1 and j2, k1 and k2), so an interleaved strip would have to be
both.

## Fix

Each cascode is one run of its own, with dummies, and the two runs of a pair
are mirrored about the centre line. The script derives the strip nets from
the device table and refuses a pattern whose strips disagree, so this slip
cannot reach the GDS.
