# Common-mode loop at fast_hot in the low-power setting

## What was seen

With every bias current halved and nothing else changed, `lp_stage_loop`
failed at fast_hot with "loop_cm.dat: phase of T is 20.1 deg at the lowest
frequency, outside -170 to +10 deg, so the loop sign is wrong". The
common-mode loop gain at 100 kHz was 1.96 there, against 2.48 in the full
setting.

## Cause

It is the weakness described in `common-mode-loop-fast-hot.md`, made worse.
Halving Ic halves the transconductance of M9b and M10b under vcmfb, while
the junction leakage on the floating nodes of the frozen stage at 125 C stays
the same, so the leakage lead at the bottom of the band grows past the check's
+10 deg.

## Fix

In the low-power setting alp_bias also turns off MP4b, three quarters of the
vbn branch, so vbn carries a quarter of the halved current. M9a and M10a then
run at an eighth of their full current and M9b and M10b take nearly all of Ic,
which more than restores the transconductance under vcmfb. The full setting
is unchanged by this, because MP4a and MP4b together are the former MP4.

| setting (extracted OTA, fast_hot) | abs(T) at 100 kHz | phase at 100 kHz | cmfb_pm_deg |
|---|---|---|---|
| full | 2.48 | 7.2 deg | 104.9 |
| low power, currents halved only | 1.96 | 20.1 deg | no value |
| low power, MP4b off as well | 3.43 | 7.7 deg | 101.7 |

At the other four corners the low-power loop gain at 100 kHz is 3.46 to 3.95
with a phase of -3.4 to -1.3 deg. Figures from
`signoff sim signoff/alpfold.toml lp_stage_loop --corner C` and the same with
`stage_loop`, the loop gain read from `loop_cm.dat` of each run.
