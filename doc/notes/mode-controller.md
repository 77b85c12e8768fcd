# Mode controller on transistors

`alp_ctrl` (`rtl/alp_ctrl.sv`) carries the `lp` pin into `lp_bias`, the bias
setting, and raises `valid` when the held output is a settled sample of the
present setting. Every register moves at the falling clock edge, where the hold
phase starts, so `lp_bias` never changes during an amplification and `valid` is
steady when the next stage samples late in p1. `lp` passes two flip-flops
before it is used. `rst_n` clears every register at once and is released
through two flip-flops of its own. After reset and after each change of
setting, `valid` stays low for `BLANK_PERIODS` clock periods (16).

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
| mode_enter | full setting, valid high | `lp` rises at 120 ns, the clock stays at 10 MHz through the blanking and runs at 5 MHz from 1900 ns | 2402 ns |
| mode_leave | low-power setting, valid high | `lp` falls at 170 ns at 5 MHz, the clock returns to 10 MHz at 800 ns, after `valid` falls at 750 ns | 2502 ns |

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

## Results

The low-power bias is not part of this version: `lp_bias` reaches `alp_bias`
but does not change it yet, and `mode_leave` starts from the full setting's
levels in `stage_levels.inc`. These runs therefore show the mechanics (the
synchronizer, the blanking, the order of the pin and the clock, the flip-flops
set by `.ic`) but not the settling of the halved bias, and `BLANK_PERIODS` is
still the provisional 16.

`signoff sim signoff/alpfold.toml mode_enter --corner tt` and the same for
`mode_leave` (OTA extracted, the other blocks and the controller's gates
schematic):

| bench | corner | worst_error_mv | valid_before | valid_after | blanked_samples | samples_to_settle | CPU time |
|---|---|---|---|---|---|---|---|
| mode_enter | tt | 0.891 | 2 | 2 | 16 | 0 | 1022 s |
| mode_leave | tt | 0.871 | 2 | 2 | 16 | 0 | 1038 s |

`make logic` took 68 CPU-seconds (50 s user, 18 s system) and 60 s of wall
time on two cores. The routed controller has 43 cells and no route violation.

The four other corners are run by `make mode-corners`. They have not been run
on this version.
