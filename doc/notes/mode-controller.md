# Mode controller on transistors

`alp_ctrl` (`rtl/alp_ctrl.sv`) carries the `lp` pin into `lp_bias`, the bias
setting, and raises `valid` when the held output is a settled sample of the
present setting. Every register moves at the falling clock edge, where the hold
phase starts, so `lp_bias` never changes during an amplification and `valid` is
steady when the next stage samples late in p1. `lp` passes two flip-flops
before it is used. `rst_n` clears every register at once and is released
through two flip-flops of its own. After reset and after each change of
setting, `valid` stays low for `BLANK_PERIODS` clock periods (8).

The stage with its controller is `alp_stage` (`spice/alp_stage.spice`). It is
`alp_core` with the controller's gates, which `make logic` takes from the
routed netlist of the kit's stock OpenROAD flow and writes to
`build/logic/alp_ctrl.spice`. Benches in which neither `lp` nor `rst_n` moves
use `alp_core` and hold `lp_bias` with the kit's `sg13g2_tielo`.

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | bench reference current, 20 uA into the stage |
| clk | in | stage clock, 10 MHz in the full setting and 5 MHz in the low-power setting |
| rst_n | in | asynchronous reset, active low |
| lp | in | asynchronous, 1 selects the low-power setting |
| vinp, vinn | in | sensor inputs |
| outp, outn | out | held differential output |
| valid | out | high while the held output is a settled sample of the present setting |

Inside, `lp_bias` runs from the controller to `alp_bias` with an estimated
5 fF of wire, and `valid` carries 10 fF for its route to the next stage.

## Order of the pin and the clock

Entering the low-power setting, `lp` rises and the clock may slow at any time,
because the full bias settles a 5 MHz sample too. Leaving it, `lp` falls first
and the clock returns to 10 MHz only after `valid` has fallen. If both changed
together, the two or three samples before `lp_bias` moves would be amplified at
half current in a 10 MHz phase and still be flagged valid.

## Mode-change benches

`mode_enter` and `mode_leave` run the whole stage with the controller's gates
through one change each. Each starts settled in the setting it leaves, with the
analog nodes at that setting's stored levels and the controller's flip-flops
set by `.ic`, so no run spends time on start-up or on the blanking after reset.
The measurement reads `valid` and the held output where the next stage reads
them, and every sample flagged valid must be within 4 mV of C1/C2 times its
input. It also prints `samples_to_settle`, the number of samples after the
change up to the last one outside that band, flagged or not. The blanking count
must cover it with margin at the slowest corner.

| bench | start | stimulus | length |
|---|---|---|---|
| mode_enter | full setting, valid high | `lp` rises at 120 ns, the clock stays at 10 MHz through the blanking and runs at 5 MHz from 1100 ns | 1602 ns |
| mode_leave | low-power setting, valid high | `lp` falls at 170 ns at 5 MHz, the clock returns to 10 MHz at 800 ns, after `valid` falls at 750 ns | 1702 ns |

The starting levels are those of `stage_levels.inc` for mode_enter and of
`lp_stage_levels.inc` for mode_leave, each written by `make levels`.

Both keep the clock at 10 MHz through as much of the blanking as the order
allows, which is the shortest blanking in time and so the hardest case for the
bias and the common-mode loop.

### Setting the flip-flops by .ic

An `.ic` on a flip-flop's output does not set its state. The operating point
keeps whatever level each latch finds first. `logic/gates_to_spice.py`
therefore writes `build/logic/alp_ctrl_state.inc` with an `.ic` on both the
master and the slave latch of every flip-flop (nets `net4`, `net5`, `net6` and
`net2` of the kit's `sg13g2_dfrbpq_1`), taken from a `ctrl_<register>`
parameter of the deck. Every register of the controller resets to 0, so
each flip-flop holds its bit uninverted. The converter refuses a register that
resets to 1 and a flip-flop cell whose latch nets it does not know.

## Blanking count

The count was first set to a provisional 16 and the two benches were run at
slow_hot with the low-power bias, then with a count of 8 and the low-power
levels at every corner. The table gives the held error of the first samples
after the change at the slow corners with the count of 8. Each of those
samples is a full-scale step, and the steady error of a full-scale sample is
about 1.5 mV at slow_hot and 0.4 to 0.9 mV at slow_cold.

| sample after the change | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| mode_enter at slow_hot, error in mV | -3.12 | -2.16 | -0.65 | 1.17 | -0.72 |
| mode_leave at slow_hot, error in mV | -10.79 | 3.22 | -2.06 | 1.49 | -0.70 |
| mode_enter at slow_cold, error in mV | 0.96 | -4.13 | 1.66 | -1.30 | -0.34 |
| mode_leave at slow_cold, error in mV | -2.25 | 1.49 | -1.57 | 1.08 | 0.55 |

Leaving the low-power setting at slow_hot, the first sample is amplified at
10 MHz while the bias is still returning to its full currents, and it is
10.8 mV off. Entering it at slow_cold, the second sample is 4.13 mV off. The
held error is within 4 mV from the third sample on (`samples_to_settle` is 2
at most) and at its steady value from about the fourth. `BLANK_PERIODS` is 8,
which leaves four periods of margin over the slowest of these. The references
(vcmi moves by about 110 mV between the settings at slow_hot) and the
common-mode loop were not measured separately. They reach the held output,
which is where the table would show them.

## Results

`signoff sim signoff/alpfold.toml mode_enter --corner C` and the same for
`mode_leave` (OTA extracted, the other blocks and the controller's gates
schematic, `BLANK_PERIODS` = 8 unless stated):

| bench | corner | worst_error_mv | valid_before | valid_after | blanked_samples | samples_to_settle | CPU time |
|---|---|---|---|---|---|---|---|
| mode_enter | tt | 1.244 | 2 | 2 | 8 | 0 | 621 s |
| mode_leave | tt | 1.280 | 2 | 2 | 8 | 0 | 672 s |
| mode_enter | slow_hot | 1.392 | 2 | 2 | 8 | 0 | 744 s |
| mode_leave | slow_hot | 1.576 | 2 | 2 | 8 | 1 | 748 s |
| mode_enter | slow_cold | 0.706 | 2 | 2 | 8 | 2 | 890 s wall |
| mode_leave | slow_cold | 0.657 | 2 | 2 | 8 | 0 | 950 s wall |
| mode_enter | fast_cold | 1.640 | 2 | 2 | 8 | 0 | 832 s wall |
| mode_enter | fast_hot | 1.805 | 2 | 2 | 8 | 0 | 815 s wall |
| mode_leave | fast_cold | 1.629 | 2 | 2 | 8 | 0 | 765 s wall |
| mode_enter, count 16 | slow_hot | 1.523 | 2 | 2 | 16 | 0 | 888 s |
| mode_leave, count 16, full-setting levels | slow_hot | 1.331 | 2 | 2 | 16 | 1 | 937 s |

The worst blanked sample of mode_leave is the first one after the change,
3.43 mV off at tt and 10.79 mV at slow_hot.

`make logic` took 54 CPU-seconds (40 s user, 14 s system) and 47 s of wall
time on two cores. The routed controller has 38 cells and no route violation.

The table above was taken before the fold-node switch S10 was added to the
OTA and before the starting levels were made again. On the version with both,
`make mode-corners JOBS=4` (that is, `signoff sim -j 4 signoff/alpfold.toml
mode_enter mode_leave --corner slow_hot,slow_cold,fast_cold,fast_hot`, OTA
extracted) gave:

| corner | mode_enter worst_error_mv | samples_to_settle | mode_leave worst_error_mv | samples_to_settle |
|---|---|---|---|---|
| slow_hot | 1.313 | 0 | 1.483 | 1 |
| slow_cold | 0.691 | 0 | 0.588 | 0 |
| fast_cold | 1.578 | 0 | 1.561 | 0 |
| fast_hot | 1.748 | 0 | 1.813 | 1 |

Every sample flagged valid is within 4 mV at the four corners, with 2 valid
samples before and after each change and 8 blanked. The tt figures of this
version come from CI (the README). These runs stepped at most 0.1 ns, and
every held error in this note reads each sample's input at the p1e crossing,
in S3's turn-off kick (`measurement-windows.md`); CI now reads it 0.5 ns
earlier.
The benches now step at most 0.2 ns, which moved the tt figures by 3 uV
and 2 uV (`ci-time.md`); the four corners were not run again.

`make mode-corners` runs both benches at the four corners that CI leaves out.
The slow_cold, fast_cold and fast_hot rows above come from
`signoff sim -j 2 signoff/alpfold.toml mode_enter mode_leave --corner slow_cold,fast_cold,fast_hot`,
the same command with three of the corners, sharing the machine with other
runs, so their times are wall times. mode_leave at fast_hot was stopped before
it finished in that round and is in the table of the later version above.
