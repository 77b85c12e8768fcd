# Clock-generator nodes past the rails

## What was seen

The delay stages of the first clock generator were inverters with 0.8 and
1 um channels. At fast_hot their outputs reached 1.664 V on a 1.32 V supply and
-0.433 V (pulsea and en1d, `clkgen` with every node of the generator saved,
schematic). That puts more than the supply across thin oxide twice a period and
forward-biases drain junctions at 125 C. Once the delay stages were replaced,
the inner nodes of the NAND and NOR stacks were the next worst, at up to 0.34 V
past a rail at slow_cold.

## Causes

- In a long channel the gate-to-channel capacitance is large. The input edge
  couples through it into the stage's output, which is light because the next
  stage is the only load, before the output device has turned over.
- A stack's inner node floats while both of its devices are off. A device that
  turns off with a fast gate edge leaves part of its channel charge on that node.
- A fast phase or clock edge into a small gate lifts that gate's output through
  the gate-drain overlap.

## Fix

- Every delay stage is `alp_clk_delay`, a 0.3 um inverter into its own MIM load
  (30 to 54 fF), so the delay comes from the load and the coupling only from the
  overlap.
- Each stack node carries an inverted MOS gate (1 um by 0.5 um) as its load.
- The off-detect NORs are small, the latch NORs have narrower PMOS stacks, the
  inverters that read p0b, p1b and p2b are stiffer, and the second clock buffer
  is minimum size.

`clkgen` now prints `node_excursion_mv`, the farthest that any of the 91 nets of
the generator (its outputs and stack nodes included) goes past a rail after the
first period, and the project's row `clock_nodes` holds it to 100 mV at every
corner. `tests/test_clkgen_nodes.py` checks that the bench's list has every net.

| corner | node_excursion_mv | net | gap_ns | p0 width (ns) |
|---|---|---|---|---|
| tt | 90.9 | xoff2.mid | 0.644 | 1.65 |
| slow_hot | 80.9 | xoff2.mid | 1.121 | 2.95 |
| slow_cold | 94.0 | p2done | 0.934 | 2.40 |
| fast_cold | 98.8 | xoff2.mid | 0.389 | 0.99 |
| fast_hot | 85.5 | xoff2.mid | 0.504 | 1.34 |

These come from `signoff sim signoff/alpfold.toml clkgen --corner CORNER`
(schematic). The margin is small at fast_cold. A larger load on the NOR stack
node brought fast_cold to 93.6 mV, but slow_cold rose to 100.2 mV and its
operating point needed more Newton iterations, so it was not kept.

The delays now track the process more than the long channels did. The p2
interval is fully on for 42.9 ns at slow_hot and 47.4 ns at fast_cold, and the
generator draws 42 to 61 uA.

A slower corner of the stage, slow_cold, still converges from the decks'
initial conditions with the new cells (`stage_step`).
