# Enhancer headroom and the choice of m, n and currents

## The condition

In "Slew rate enhancement method for folded-cascode amplifiers" (Electronics
Letters 44(21), 2008) the enhancer keeps the tail saturated while
VDD > Vth,n + Veff,n + 2 Veff,p: the clamp diode's Vgs at the peak current
plus the overdrives of the pair and the tail. That design has a PMOS pair at
1.8 V. Turned over for our NMOS pair, the clamp Ma1 is a PMOS diode from vdd
to the fold node, and the condition reads

VDD > |Vth,p(Ma1)| + Veff,p(Ma1) + Veff,n(M1) + Veff,n(M0)

with the pair's gate at vcmi plus the step on x. `ota_slew` prints the four
terms at the moment the clamp current peaks on the rising step
(`clamp_vth_mv`, `clamp_vov_peak_mv`, `pair_vov_mv`, `tail_vov_mv`, all as
Vgs - Vth from the device), with `vcmi_mv` and `clamp_peak_ua`.

## Measured

`signoff sim signoff/alpfold.toml ota_slew --corner C`, schematic.

| corner | vdd | clamp Vth | clamp Veff | pair Veff | tail Veff | sum | margin | vcmi | clamp peak |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 377 mV | 245 mV | 69 mV | 176 mV | 867 mV | 333 mV | 575 mV | 124 uA |
| slow_hot | 1.08 V | 361 mV | 259 mV | 101 mV | 225 mV | 946 mV | 134 mV | 641 mV | 108 uA |
| slow_cold | 1.08 V | 454 mV | 223 mV | 75 mV | 154 mV | 906 mV | 174 mV | 646 mV | 124 uA |
| fast_cold | 1.32 V | 364 mV | 228 mV | 55 mV | 149 mV | 796 mV | 524 mV | 517 mV | 134 uA |
| fast_hot | 1.32 V | 268 mV | 270 mV | 75 mV | 220 mV | 833 mV | 487 mV | 510 mV | 127 uA |

At slow_cold the condition holds with 174 mV to spare (the first cut had
135 mV: Vth 514, Veff 209, pair 119, tail 103 mV, at 146 uA). The smallest
margin is now at slow_hot, where the tail runs at a larger overdrive.

The peak clamp current is not limited by the condition. It stops at 108 to
134 uA, under Itail/2 - Ic = 175 uA, because the fold source M3 carries more
as n1 falls and because the clamp unit is sized by its rest current on fast
silicon at 125 C (see the enhancer-rest note).

## Choice

| | publication | here | why |
|---|---|---|---|
| input pair | PMOS | NMOS | the plan's input pair, more gm per current at 1.08 V |
| clamp diodes | NMOS to ground | PMOS Ma1, Ma2 to vdd, 2.5 / 0.3 um unit, 6 units | best ratio of peak to rest current over the corners |
| m, n | 4, 5 | 5, 6 | the clamp peaks at 110 to 130 uA, so more gain is needed for 180 V/us at slow_cold |
| Itail, Ic | 300, 100 uA (Ic cut threefold) | 400, 25 uA (Ic cut twofold from the first cut) | gain at slow_hot and swing at 1.08 V |
| output cascodes | none, mirror outputs on the outputs | M11 to M14 | keep the mirrors' rest conductance off the outputs |
| supply | 1.8 V | 1.08 to 1.32 V | |

With the same clamp and m = 4, n = 5 the stage slewed at 157 V/us at
slow_cold (`stage_step`, schematic). m = 5, n = 6 gave 164 V/us, and with the
5 / 0.5 um pulling unit and M13 at 300 um it gives 183 V/us. The OTA with its
bias draws 590 uA at tt (`ota_open`, `idd_ua`), against 653 uA in the first
cut, and the stage 0.661 mA (`stage_step`, `idd_ma`).

Stage figures with this choice, `signoff sim signoff/alpfold.toml stage_step
--corner C`, schematic:

| corner | settle_ns | slew_vus | final_error_mv | clamp_on_ns |
|---|---|---|---|---|
| tt | 29.5 | 222 | 2.73 | 2.47 |
| slow_hot | 33.3 | 191 | 2.88 | 2.84 |
| slow_cold | 28.0 | 183 | 2.34 | 3.04 |
| fast_cold | 21.8 | 236 | 3.25 | 2.23 |
| fast_hot | 29.0 | 207 | 3.65 | 2.38 |

The enhancer turns on 2.2 to 3.0 ns into the step, against 0.9 to 1.7 ns in the
first cut, because the fold nodes now rest further from the clamp threshold.
That costs settling (9.6 ns at tt in the first cut), which stays under 34 ns at
every corner.
