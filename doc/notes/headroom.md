# Enhancer headroom and the choice of m, n and currents

## The condition

In "Slew rate enhancement method for folded-cascode amplifiers" (Electronics
Letters 44(21), 2008) the enhancer keeps the tail saturated while
VDD > Vth,n + Veff,n + 2 Veff,p: the clamp diode's Vgs at the peak current
plus the overdrives of the pair and the tail. That design has a PMOS pair at
1.8 V. Turned over for our NMOS pair, the clamp Ma1 is a PMOS diode from vdd
to the fold node, and the condition reads

VDD > |Vth,p(Ma1)| + Veff,p(Ma1) + Veff,n(M1) + Veff,n(M0)

with the pair's gate at vcmi plus the step on x. The four terms need the
devices' own Vth, which an extracted netlist does not name, so they come from
the ota_slew deck with the device values of Ma1, M1 and M0 saved at the moment
the clamp current peaks on the rising step, run with `--schematic` outside the
repository. `ota_slew` itself prints what survives extraction: the clamp's
Vsg at the fold node's lowest point (`clamp_vsg_peak_mv`) and the tail node at
that moment (`tail_at_peak_mv`).

## Measured

Device terms from the schematic run described above, the last two columns
from `signoff sim signoff/alpfold.toml ota_slew --corner C` on the extracted
OTA.

| corner | vdd | clamp Vth | clamp Veff | pair Veff | tail Veff | sum | margin | clamp peak | clamp Vsg, ext | tail node, ext |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 392 mV | 239 mV | 80 mV | 178 mV | 889 mV | 311 mV | 174 uA | 627 mV | 321 mV |
| slow_hot | 1.08 V | 378 mV | 253 mV | 122 mV | 228 mV | 981 mV | 99 mV | 155 uA | 623 mV | 363 mV |
| slow_cold | 1.08 V | 474 mV | 218 mV | 87 mV | 156 mV | 935 mV | 145 mV | 171 uA | 689 mV | 307 mV |
| fast_cold | 1.32 V | 379 mV | 220 mV | 65 mV | 151 mV | 815 mV | 505 mV | 182 uA | 596 mV | 291 mV |
| fast_hot | 1.32 V | 278 mV | 264 mV | 90 mV | 222 mV | 854 mV | 466 mV | 183 uA | 533 mV | 388 mV |

At slow_cold the condition holds with 145 mV to spare (174 mV in the first
resize, 135 mV in the first cut). The smallest margin is at slow_hot, 99 mV,
where the larger tail of this round runs at 228 mV of overdrive. The tail
node stays 130 mV or more above the tail's overdrive at every corner.

The peak clamp current is not limited by the condition. It stops at 155 to
183 uA, under Itail/2 - Ic = 200 uA, because the fold source M3 carries more
as n1 falls.

## Choice

| | publication | here | why |
|---|---|---|---|
| input pair | PMOS | NMOS | the plan's input pair, more gm per current at 1.08 V |
| clamp diodes | NMOS to ground | PMOS Ma1, Ma2 to vdd, 2.5 / 0.2 um unit, 6 units | little gate charge on the fold node, threshold within 13 mV of the 0.3 um unit |
| m, n | 4, 5 | 3, 4 | the overshoot after a step grows with m, and 3 keeps 175 V/us or more at every corner extracted |
| Itail, Ic | 300, 100 uA (Ic cut threefold) | 450, 25 uA (Ic cut twofold from the first cut) | gain at slow_hot and swing at 1.08 V with Ic, slew and bandwidth with Itail |
| output cascodes | none, mirror outputs on the outputs | M11 to M14, with 10 uA keep-alive currents M15 to M18 | keep the mirrors' rest conductance off the outputs, and j and k at a defined level |
| supply | 1.8 V | 1.08 to 1.32 V | |

The OTA with its bias draws 667 uA at tt (`ota_open`, `idd_ua`), against
590 uA in the first resize and 653 uA in the first cut, and the stage
0.735 mA (`stage_step`, `idd_ma`, extracted).

The stage figures for this choice, extracted and schematic, are in
`extracted-settling.md`. The enhancer turns on 1.6 to 2.2 ns into the step on
the schematic (`clamp_on_ns`) and 1.9 to 2.7 ns on the extracted OTA, against
2.2 to 3.0 ns in the first resize and 0.9 to 1.7 ns in the first cut.
