# Order in which the halves of S4, S5 and S8 open

## What was seen

In a study of the hold outside the repository, with the second p0 pulse
removed, `stage_step` at tt gave a held error of 3.99 mV against 2.98 mV with
it (schematic, first-resize OTA). Within the 0.25 ns of the p2e edge, x took
a differential step of -0.85 mV for a -0.4 V output and +0.77 mV for +0.4 V.
Without the clear before the hold, the hold moves the output by Cx / C3 times
such a step.

## Cause

p2eb was two gates from e2b and p2e three, so p2eb rose 75 ps before p2e fell
at tt (50 to 120 ps over the corners). The PMOS halves opened first, and the
charge they released lifted x's common mode while the NMOS halves still
conducted. That current went on into C2 and the outputs, whose junction
capacitance is not the same on the two halves at full scale, and the
differential part stayed on x when the NMOS halves opened.

## Fix

p2eb now rises only once p2e has fallen: `Xp2es` senses p2e and gates the
p2eb pre-driver (`Xp2eba`, a NAND with e2b), so the NMOS halves are off before
the PMOS halves start to open. p2eb still falls with e2b, so the switches
close as before at the start of p2. A skew of a few tens of picoseconds is not
enough by itself: the NMOS half is off once p2e falls under vcmi + Vtn and the
PMOS half once p2eb rises over vcmi - |Vtp|, and those levels sit at
different points of the two ramps at each corner.

The clkgen bench therefore reads the order from the instants at which each
gate crosses its own turn-off level, with the levels taken from the device
thresholds of S4 and S8 in the bench (the size that turns off later for NMOS
and earlier for PMOS). `benches/measure.py` prints `turn_off_order_ps`, the
time from the NMOS half's last turn-off to the PMOS half's first, worst p2e
fall of the record, and the own row `turn_off_order` holds it at 20 ps or more.

`signoff sim signoff/alpfold.toml clkgen --corner C` (schematic; the crossing
with `--corner fast_hot --at vdd=1.08`), design as committed:

| corner | turn_off_order_ps | gap_ns | node_excursion_mv | p0 width |
|---|---|---|---|---|
| tt | 127.6 | 0.636 | 90.7 | 1.66 ns |
| slow_hot | 249.8 | 1.105 | 80.6 | 2.96 ns |
| slow_cold | 248.9 | 0.928 | 89.9 | 2.41 ns |
| fast_cold | 71.2 | 0.369 | 95.8 | 1.00 ns |
| fast_hot | 84.2 | 0.484 | 81.7 | 1.35 ns |
| ff, 1.08 V, 125 C | 135.4 | 0.647 | 70.4 | 1.75 ns |

## What it cost

With the PMOS half opening alone, its channel and overlap charge lands on x
with nothing of the NMOS half's to balance it. x's common mode jumps by 65 mV
at slow_cold and by -30 mV at fast_hot, and part of that becomes a
differential step (see `switch-step-on-x.md`).

Lighter p2e and p2eb loads (S4 and S5 at half the loop size) made those edges
faster, and the inputs of the off-detect NANDs then pulled p2doneb 100.4 mV
under ground at slow_cold, over the 100 mV of the clock_nodes row. p1doneb and
p2doneb now carry a PMOS gate load, as the NAND stack nodes do, which brought
the worst net at slow_cold to 89.9 mV.

## Open point

The order is a timing balance between two wires. It must be checked again on
an extracted clock generator, where p2e and p2eb must be routed alike; the
row's 20 ps is the room left for that.
