# OTA offset budget

The OTA's input offset Vos is what `ota_open` prints as `vos_mv`: the
differential input that holds the outputs in the bench's unity DC loop, with
its sign. The stage multiplies it by 1.7 to 2.9 depending on the hold scheme,
so the OTA is budgeted at 0.65 mV sigma at tt, at 27 C and 125 C, with the
enhancer's rest currents included.

## How it was measured

These are studies outside the repository, not runs of `signoff`. The deck is
the `run.sp` that `signoff sim signoff/alpfold.toml ota_open --corner C` writes,
with `.lib cornerMOSlv.lib mos_tt` (or `mos_ff`) swapped for its `_mismatch`
section, looped over `.option seed=N` for N = 1 to 200 at `.temp 27` and
`.temp 125`. The kit draws, per device, a threshold shift of 3.9 mV (NMOS) or
2.2 mV (PMOS) over sqrt(W L / um2), a mobility factor, and 2 nm of dL and 4 nm
of dW. A group's share is the sigma with `mm_ok=0` on every other device. 200
seeds give each sigma to about 5 %, and the shares add in quadrature to the
total within that.

## Results

Schematic, sigma of `vos_mv` over 200 seeds.

| group | first cut, 27 C | first cut, 125 C | first resize, 27 C | first resize, 125 C | first resize, fast_hot |
|---|---|---|---|---|---|
| pair M1, M2 | 0.794 mV | 0.802 mV | 0.512 mV | 0.520 mV | 0.526 mV |
| tail M0 | 0 | 0 | 0 | 0 | |
| fold sources M3, M4 | 0.228 mV | 0.283 mV | 0.217 mV | 0.274 mV | 0.267 mV |
| PMOS cascodes M5, M6 | 0.021 mV | 0.003 mV | 0.012 mV | 0.014 mV | |
| NMOS cascodes M7, M8 | 0.005 mV | 0.003 mV | 0.002 mV | 0.002 mV | |
| sinks M9, M10 | 0.119 mV | 0.095 mV | 0.101 mV | 0.088 mV | |
| enhancer Ma1 to Ma10, M11 to M14 | 0.004 mV | 0.207 mV | 0.005 mV | 0.040 mV | 0.068 mV |
| bias | 0 | 0 | 0 | 0 | |
| all | 0.817 mV | 0.888 mV | 0.566 mV | 0.603 mV | 0.615 mV |

At fast_hot and 125 C the first cut had 1.40 mV in all, 0.99 mV of it from
the enhancer's rest currents. The first 30 seeds alone, the sample size of the
stage's offset row, give 0.515 mV (tt, 27 C), 0.561 mV (tt, 125 C) and
0.573 mV (fast_hot, 125 C) for the first resize.

The tail and the bias reach both halves alike, so they add no differential
offset.

## Second round

The second round changed the tail (450 uA), the fold sources (500 / 0.7 um),
M5 and M6 (0.45 um), the sink split, the enhancer units and m, and added the
keep-alive devices M15 to M18. The pair and the length of M3 stayed, so the
budget above still holds its shape. Only the totals were rerun, with the same
method on `signoff sim signoff/alpfold.toml ota_open --corner tt` and
`--corner fast_hot` with `--schematic`:

| case | sigma of vos_mv, 200 seeds | first 30 seeds | first resize |
|---|---|---|---|
| tt, 27 C | 0.563 mV | 0.525 mV | 0.566 mV |
| tt, 125 C | 0.596 mV | 0.573 mV | 0.603 mV |
| fast_hot, 125 C | 0.606 mV | 0.585 mV | 0.615 mV |

The OTA stays within its 0.65 mV budget at every case. The group shares of
the second round were not rerun.

## What was changed

- The pair was the largest term, almost entirely threshold mismatch
  (sqrt(2) x 3.9 mV over sqrt(50) = 0.78 mV for 100 / 0.5 um). It is now
  200 / 0.6 um, 120 um2 per device. Pairs of 100 um2 in other shapes (200 /
  0.5, 140 / 0.7, 100 / 1 um) all gave 0.56 to 0.57 mV, so dL does not
  matter here. With 100 um2 the total at 125 C would come to about 0.64 mV
  (the shares above added in quadrature), too close to 0.65 mV, and 120 um2
  leaves 7 % to spare.
- The fold sources moved from 1 um to 0.7 um with more width for the swing.
  At 0.5 um they gave 0.34 mV at 125 C. At 0.7 um the dL term falls back to
  0.27 mV.
- The enhancer's share at 125 C fell with its rest current.

## Gate capacitance of the pair

Each pair device has 120 um2 of gate (first cut 50 um2). At the tt operating
point its gate carries 387 fF of intrinsic capacitance (`cgg`, of which
292 fF to the source) and 86 + 78 fF of source and drain overlap, 551 fF in
all against 276 fF in the first cut. Of that about 0.3 pF more lands on x,
taking Cx from about 0.6 to about 0.9 pF, which the stage's held offset
multiplies through Cx/C3.
