# Step on x when S4 and S5 open, without the clear before the hold

## What was seen

With the hold change built (one p0 pulse a period, S4, S5 and S8 opening NMOS
half first, S7 at the reference size), `stage_step` on the extracted OTA
missed the function row at two corners: 4.25 mV at fast_hot and 4.22 mV at
slow_cold against 4 mV. `stage_startup` found no settled output at slow_cold,
because the held output of its alternating +-0.2 V samples stayed 6.1 mV off,
and none at fast_cold, where the output common mode in p1 sat 20.7 mV over
vcmo after 3.5 us.

## Cause

A scratch copy of `stage_step` that also saved x's differential and common
mode showed it. When p2e falls, x's common mode jumps by +65 mV at slow_cold
(the PMOS halves' channel and overlap charge, released once the NMOS halves
are already off) and by -30 mV at fast_hot (the NMOS halves' charge). 1.5 to
2.7 % of that jump is left on x as a differential step with the sign of the
output: +0.95 mV for a -0.4 V sample at slow_cold, +1.65 mV for a -0.2 V one.
The hold then takes the step back out of C3, so the output moves by Cx / C3
times the step, about four times with C3 at 0.25 pF. The part of the error
that comes from the main loop's finite gain, read just before p2e falls, was
under 1.2 mV at both corners. The step is not proportional to the signal, so
the half-scale samples of `stage_startup` show it more than the full-scale
ones of `stage_step`.

## Attempts

Scratch copies of the repository, extracted OTA, `signoff sim
signoff/alpfold.toml BENCH --corner C`. "Alternating" is the held error of
alternating +-0.2 V samples at slow_cold, read from a `stage_step` copy with
the input of `stage_startup`, over 8 periods from the steady levels.

| design | function fast_hot | function slow_cold | alternating, slow_cold | pm_hold fast_hot | pm_hold slow_cold | pm fast_hot |
|---|---|---|---|---|---|---|
| as built: C3 0.25 pF, S4 and S5 loop size | 4.25 mV | 4.22 mV | 6.1 mV (startup bench) | 71.2 deg | 71.1 deg | 64.6 deg |
| C3 0.5 pF | 2.71 mV | 2.31 mV | | 60.6 deg | | 65.9 deg |
| C3 0.43 pF | 2.94 mV | 2.60 mV | | 62.9 deg | | 65.6 deg |
| C3 0.375 pF | 3.22 mV | 2.94 mV | 4.1 to 5.1 mV | 65.2 deg | | 65.2 deg |
| C3 0.375 pF, PMOS of S4 and S5 36 um | 3.01 mV | | 3.8 to 4.5 mV | 65.0 deg | 62.8 deg | 64.9 deg |
| C3 0.375 pF, S4 and S5 half the loop size | 1.85 mV | | 1.7 to 2.3 mV | 64.8 deg | 62.7 deg | 64.3 deg |

A larger C3 divides the step but loads the hold loop, whose margin at
fast_hot fell to 60.6 deg at 0.5 pF. Narrowing only the PMOS halves cut the
common-mode jump to 31 mV but left most of the differential step, so the NMOS
halves carry much of it even at slow_cold.

## Fix

C3 is 0.375 pF and S4 and S5 use the input switch's size (`alp_tgate_track`,
NMOS 12 / 0.4 um, PMOS 27 / 0.2 um). x does not swing, so their resistance
costs about one degree of phase margin. The output common mode in p1 at
fast_cold came back inside the startup row's window with C3 alone (1.20 us).

## Results

Design as committed, extracted OTA, the levels regenerated (`make levels`):
see the table in `held-offset.md` and the run list in the README.
