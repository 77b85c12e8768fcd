# Common-mode loop check at fast_hot

## What was seen

Several OTA variants of the second round made `stage_loop` fail at fast_hot
with "phase of T is 13.2 deg at the lowest frequency, outside -170 to +10
deg, so the loop sign is wrong" (tail 480 uA) or the same at 18.7 deg (tail
450 uA). The differential loops were fine. At 100 kHz the common-mode loop
gain of the frozen stage was only 1.0 to 2.0, where the first resize had 2.0
at 8.4 deg.

| variant (schematic, fast_hot) | abs(T) at 100 kHz | phase at 100 kHz |
|---|---|---|
| first resize | 2.02 | 8.4 deg |
| tail 400 uA, keep-alive 5 uA, 16-unit replica | 1.72 | 9.8 deg |
| as above, 32-unit replica (D lower at fast_hot) | 2.42 | 7.1 deg |
| tail 450 uA | 1.02 | 18.7 deg |
| tail 450 uA, three quarters of Ic under vcmfb | 2.51 | 7.7 deg |
| the design now, extracted | 2.74 | 6.1 deg |

## Cause

The same deck at 27 C on fast silicon gives 0 deg at 100 kHz, so the lead
comes from leakage at 125 C on the floating nodes of the frozen stage, which
`stage_loop.sp` describes. The lead matters only because the common-mode loop
gain is small, and half of the sink current under vcmfb (12.5 uA) gave the
common-mode feedback little transconductance. A larger tail, or more
enhancer current at rest on fast silicon, lowered it further.

## Fix

M9b and M10b now carry three quarters of Ic (15 / 1 um, 18.75 uA) and M9a
and M10a one quarter (20 / 4 um), with the replicas MNra and MNrb in alp_bias
scaled to match. That raised the loop gain at 100 kHz two to two and a half
times and brought the phase back under 8 deg with the 450 uA tail.

## Results

`signoff sim signoff/alpfold.toml stage_loop --corner C`, extracted:
cmfb_pm_deg is 103.6 to 104.8 deg at every corner, with a common-mode
crossover of 5.0 to 9.8 MHz. The check's limit of +10 deg at 100 kHz leaves
about 4 deg at fast_hot, so a change that lowers the common-mode loop gain
there can fail `stage_loop` again.
