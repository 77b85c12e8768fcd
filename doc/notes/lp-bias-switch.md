# Setting switch in the bias

## Design

alp_bias halves its currents by turning off half of each mirror that it takes
from the master MN0. MN1 (the vbp branch, which every PMOS current source
copies) and MN2 (the vbpc branch) are each split into two equal halves, and
the gates of MN1b and MN2b are switched between x0 and vss. Only gates are
switched, so no switch sits in the path of a bias current. MP4b is turned off
in the same way for the common-mode loop (`lp-common-mode-loop.md`). The
halves are turned off in the low-power setting rather than turned on, so in
the full setting every device is on and the off-state leakage of a switched
unit at 125 C never reaches the full-setting currents.

## The vbpc branch

MN2 was a single 2 / 2 um finger at 2.5 uA, and it can't be halved without a
narrower or longer finger. We tried three ways, judged on the full setting
against the figures before the split.

| vbpc branch | clamp_rest at fast_hot | dc_gain at slow_hot | cmfb_phase_margin at tt | supply_current |
|---|---|---|---|---|
| before the split (2.5 uA, one 2 / 2 um finger) | 93 mV | 63.5 dB | 105.0 deg | 0.757 mA |
| two 1 / 2 um fingers, 2.5 uA | 93.5 mV | 63.4 dB | 104.9 deg | not run |
| two 2 / 4 um fingers, 2.5 uA | 86.2 mV | 63.8 dB | not run | not run |
| two 2 / 2 um fingers, 5 uA, MPc, MPx and MPxc doubled (built) | 93.3 mV | 63.5 dB | 104.55 deg | 0.760 mA |

The narrow fingers lower D by 5 to 13 mV through their width error, and the
long ones raise it, which costs 7 mV of clamp rest margin. The built version
keeps D, the gain and both differential margins exactly. It costs 3 uA of
supply current and 0.3 to 0.6 deg of common-mode margin at every corner,
because the vbpc node then has half the impedance, and settling in the full
setting is 0.02 to 0.05 ns longer (25.15 against 25.13 ns at tt, 29.37 against
29.34 at slow_hot). A larger vbpc decoupling capacitor recovers only part of
it (104.85 deg with about 5 pF). The margin is still 44 deg above its limit.

The first row is the README's table before the change. Figures from
`signoff sim signoff/alpfold.toml ota_open stage_loop --corner C` and
`stage_step --corner C`, extracted OTA.
