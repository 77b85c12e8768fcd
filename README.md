# alpfold

alpfold is the first stage of a MEMS capacitive readout on IHP SG13G2: a fully
differential switched-capacitor charge amplifier that transfers the charge
sampled on C1 into C2 at 10 MS/s, with a gain of C1/C2 = 1, and holds each result
on C3 for the rest of the clock period. It runs from 1.08 to 1.32 V over -40 to
125 C and is built from sg13_lv devices and the kit's MIM capacitors.

Its folded-cascode OTA has an NMOS input pair and carries the ten-device
slew-rate enhancer of "Slew rate enhancement method for folded-cascode
amplifiers" (Electronics Letters 44(21), 2008), turned over for an NMOS pair,
with m = 3 and n = 4. When a shock drives a large charge packet, a fold node
falls onto its clamp diode, and the enhancer mirrors the clamp current three
times into one output and four times out of the other, so the large step
settles inside the same amplification phase as a small one. The mirror drains
reach the outputs through their own cascodes M11 to M14, which the publication
does not have (`doc/notes/enhancer-cascodes.md`). At rest the clamp diodes sit
in subthreshold, held there by a replica of the clamp in the bias
(`doc/notes/enhancer-rest.md`).

A real-number SystemVerilog model of the stage (`model/alp_stage.sv`) runs in
Icarus Verilog and Verilator. Its bench takes the parameters from block runs
with the drawn OTA at the same corner, compares its settling with the
transistors, and carries the long THD record.

## Block diagram

```
   rst_n, lp      iref (20 uA)                 clk (10 or 5 MHz)
       |              |                             |
 +-----v----+ lp_bias +------v------+              +-------v------+
 | alp_ctrl |-------->|  alp_bias   |              |  alp_clkgen  |
 +-----+----+         +--+-------+--+              +-------+------+
       v valid
       vbtail vbp |       | vcmi vcmo vbcm          | p1 p1e p2 p2e p0 and bars
       vbpc vbnc  |       |                         |
       vbn        |   +---v-------------------------v---+
                  |   |  alp_sc: S1 to S9, C1 C2 C3 CL  |
  vinp, vinn -------->|  (alp_tgate_*, cap_cmim)        |---+--> outp, outn
                  |   +--------+---------------^--------+   |
                  |         xp, xn             | outp, outn |
                  |   +--------v---------------+--------+   |
                  +-->|  alp_ota: pair, folded cascode, |   |
                      |  enhancer Ma1 to Ma10, M11-M14  |   |
                      +----------------^----------------+   |
                                       | vcmfb              |
                               +-------+-------+            |
                               |   alp_cmfb    |<-----------+
                               +---------------+
```

| cell | file | contents |
|---|---|---|
| alp_stage | `spice/alp_stage.spice` | the stage: alp_core with alp_ctrl |
| alp_core | `spice/alp_core.spice` | the analog blocks, with `lp_bias` as a port |
| alp_ctrl | `rtl/alp_ctrl.sv` | mode controller, taken by `make logic` through the kit's OpenROAD flow to `build/logic/alp_ctrl.spice`, a subcircuit of the kit's sg13g2 cells |
| alp_ota | `spice/alp_ota.spice` | NMOS pair, folded cascode, enhancer Ma1 to Ma10 with output cascodes M11 to M14, fold-node switch M19 (S10) on its own pin balb |
| alp_bias | `spice/alp_bias.spice` | wide-swing cascode bias, vcmi from a pair and tail replica, vcmo, vbcm from a half-OTA replica, half currents while lp_bias is high |
| alp_cmfb | `spice/alp_cmfb.spice` | switched-capacitor common-mode feedback |
| alp_sc | `spice/alp_sc.spice` | switches S1 to S9 and the capacitors C1, C2, C3, CL |
| alp_clkgen | `spice/alp_clkgen.spice` | non-overlapping p1, p1e, p2, p2e and one p0 pulse a period |
| alp_tgate_loop, _track, _ref | `spice/alp_tgate_*.spice` | the three transmission-gate sizes |

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | reference current, 20 uA into the stage |
| clk | in | stage clock, 10 MHz in the full setting, 5 MHz in the low-power setting |
| rst_n | in | asynchronous reset, active low, released through a synchronizer |
| lp | in | asynchronous, 1 selects the low-power setting |
| vinp, vinn | in | sensor inputs |
| outp, outn | out | held differential output |
| valid | out | high while the held output is a settled sample of the present setting |

The port order of alp_stage is `vdd vss iref clk rst_n lp vinp vinn outp outn
valid`. alp_ctrl passes `lp` through two flip-flops and changes the setting
only at the clock's falling edge, where the hold starts. After reset and after
each change, `valid` stays low for 8 clock periods, and it moves only at the
falling edge except that `rst_n` clears it at once, so the next stage
qualifies `valid` with `rst_n`. Reset selects the full setting, so the
start-up row is that of the full setting. To leave the low-power setting,
`lp` must fall first and the clock may return to 10 MHz only after `valid`
has fallen; entering it, the clock may slow at any time
(`doc/notes/mode-controller.md`). A bench in which neither `lp` nor `rst_n`
moves uses alp_core and holds `lp_bias` with the kit's tie cell.

## Switch timing

The clock's high half is the amplification phase p2 and its low half is the
hold and sampling phase p1. p1e and p2e fall about half a nanosecond before p1
and p2. S3 opens first at the end of p1, and S4, S5 and S8, the switches at
vcmi potential, open first at the end of p2, each NMOS half before its PMOS
half (`doc/notes/turn-off-order.md`). One p0 pulse a period, in the gap from
p1 to p2, shorts xp to xn and, through S10 inside the OTA, n1 to n2, so a
clipped sample does not reach the next one (`doc/notes/shock-recovery.md`). x
is not cleared before the hold: it enters p1 at the main loop's offset and
error, so the hold takes almost no charge out of C3 (`doc/notes/held-offset.md`).

| switch | between | closed in | size |
|---|---|---|---|
| S1 | vin and C1 bottom | p1 | track |
| S2 | C1p bottom and C1n bottom | p2 | loop |
| S3 | C1 top and vcmi | p1e | ref |
| S4 | C1 top and x | p2e | track |
| S5 | C2 left and x | p2e | track |
| S5o | C2 right and out | p2 | loop |
| S6, S6o | C2 left and vcmi, C2 right and vcmo | p1 | ref |
| S7 | C3 left and x | p1 | ref |
| S8 | C3 left and vcmi | p2e | ref |
| S9 | xp and xn | p0 | loop |
| S10 | n1 and n2, the OTA's fold nodes (M19 in alp_ota) | p0 | PMOS 14 / 0.2 um on p0b |

The switch sizes are `alp_tgate_loop` (NMOS 24 / 0.4 um, PMOS 54 / 0.2 um),
`alp_tgate_track` (half of that) and `alp_tgate_ref` (NMOS 6 / 0.4 um, PMOS
14 / 0.2 um). C1 and C2 are 2 pF, C3 0.375 pF and CL 1 pF, all `cap_cmim`.

## Results

The datasheet, `doc/datasheet.md`, describes the stage in its full setting for
a designer who integrates it, with its plots, the headroom of the enhancer, the
area and the model. The tables here are the short form.

The OTA is drawn (`layout/alp_ota.py`, 9739 um2) and every stage figure below
comes from the extracted OTA inside the stage; the switches, capacitors, bias,
CMFB, clock generator and the controller's gates are schematics with junction
areas on every device and estimated wire loads. Every figure below is from the
`signoff run signoff/alpfold.toml` of CI (`.ci/run` on a clean clone of
commit 1826a2c), and each can be made again with
`signoff sim signoff/alpfold.toml BENCH --corner C` (the offset with
`--samples 30 --at temp=T`). The clock generator's figures are from its
schematic.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| settling (ns) | 40 max | 25.36 | 29.72 | 26.05 | 22.03 | 24.06 | stage_step |
| slew_rate (V/us) | 150 min | 213.9 | 178.4 | 181.5 | 231.7 | 200.5 | stage_step |
| function (mV) | 4 max | 0.55 | 1.25 | 0.93 | 0.43 | 2.05 | stage_step |
| supply_current (mA) | 1.3 max, tt only | 0.761 | 0.753 | 0.744 | 0.774 | 0.798 | stage_step |
| dc_gain (dB) | 60 min | 68.1 | 63.5 | 67.7 | 71.4 | 65.0 | ota_open |
| phase_margin (deg) | 60 min | 67.9 | 67.9 | 64.1 | 65.0 | 64.1 | stage_loop |
| hold_phase_margin (deg) | 60 min | 69.1 | 67.2 | 62.5 | 69.0 | 64.6 | stage_loop |
| cmfb_phase_margin (deg) | 60 min | 104.5 | 105.3 | 104.6 | 104.3 | 104.9 | stage_loop |
| startup (us) | 3 max | 1.00 | 1.20 | 1.50 | 1.20 | 2.00 | stage_startup |
| clock_gap (ns) | 0.3 min | 0.636 | 1.105 | 0.928 | 0.369 | 0.484 | clkgen |
| clamp_rest (mV), own row | 80 min | 161 | 136 | 273 | 175 | 93 | ota_open |
| clock_nodes (mV), own row | 100 max | 90.7 | 80.7 | 90.3 | 95.8 | 81.7 | clkgen |
| turn_off_order (ps), own row | 20 min | 127.6 | 249.8 | 248.9 | 71.2 | 84.2 | clkgen |
| shock_function (mV), own row | 4 max | | 1.88 | | 1.57 | | stage_shock |

| row | limit | figure | bench |
|---|---|---|---|
| function_typical | 4 mV max | 1.60 mV at tt, twelve samples with a rail-to-rail packet (`doc/notes/shock-recovery.md`) | stage_sequence |
| offset, 30 samples | 1.5 mV sigma max | 1.06 mV at tt, 27 C; 1.09 mV at tt, 125 C | stage_offset |
| noise (stretch) | 150 uV max | 123.6 uV at tt, a .noise estimate of p2 alone | stage_noise |
| model_settling | 10 % max | 6.68 % at tt, model against the transistors of the same run | model |
| thd (stretch) | -60 dBc max | -60.46 dBc at tt, model | model |

The held-error rows (function, shock_function, function_typical, and
lp_function and the mode rows below) compare the output held late in p1 with
C1/C2 times the sample's input, read 0.5 ns before p1e falls, before S3's
turn-off kicks the pins (`doc/notes/measurement-windows.md`).

The offset row takes the worse of two readings of a zero sample, both divided
by 1 + G: the output just before p2e falls and the held output late in p1
(`doc/notes/held-offset.md`). Its sigma rose from 0.90 and 0.94 mV with the
layout change of S10, because Magic lists the extracted fingers in a new order
whenever the drawing changes, so each sample draws its mismatch differently
(`doc/notes/shock-recovery.md`). The drawn OTA alone is signed off by
`signoff run signoff/alpfold_ota.toml`: zero DRC errors, an LVS match and its
gain row at every corner, SIGNOFF PASS.

The shock rows hold the sample after a packet that takes each input to 40 mV
from its rail (2.5 FS at 1.08 V, 3.1 FS at 1.32 V), followed by -FS. Without
S10 that sample was 7.12 mV off at tt and 8.29 mV at fast_cold, read with
the input at the p1e crossing.

Outside CI: the crossings of the ranges are in `doc/crossings.md`, the
steady-state check of the transient benches in `doc/steady-state.md`, the
1.5 FS over-range sequence at slow_hot and fast_cold in
`doc/design_review.rst` (R1), the rail-to-rail packet at the other supplies
and with the other sign in `doc/notes/shock-recovery.md`, and the model's
harmonics against a short tone on the transistors in `doc/model-harmonics.md`.
The crossings, the steady-state check and the tone were run on earlier
versions and have not been run again with the low-power bias and S10. The
held errors of these records read each sample's input at the p1e crossing.

## Low-power setting

With `lp_bias` high, alp_bias turns off half of each mirror that it takes from
its master, so every current of the OTA and the bias halves, and the stage is
run from a 5 MHz clock. In this setting alp_bias also turns off three quarters
of the vbn branch, which puts nearly all of the sink current under vcmfb and
keeps the common-mode loop at fast_hot (`doc/notes/lp-common-mode-loop.md`).
The switches, capacitors, CMFB and clock generator are the same in both
settings, and reset selects the full setting. The benches hold `lp_bias` high
with the kit's `sg13g2_tiehi` cell and start from the setting's own levels,
`benches/lp_stage_levels.inc`. Figures from the same CI run as above.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| lp_settling (ns) | 80 max | 50.33 | 57.88 | 56.36 | 43.09 | 50.02 | lp_stage_step |
| lp_slew_rate (V/us) | 75 min | 115.1 | 97.4 | 91.5 | 124.5 | 111.0 | lp_stage_step |
| lp_function (mV) | 4 max | 0.67 | 1.40 | 0.48 | 0.29 | 2.11 | lp_stage_step |
| lp_supply_current (mA) | 0.42 max, tt only | 0.396 | | | | | lp_stage_step |
| lp_dc_gain (dB) | 60 min | 70.2 | 64.9 | 70.5 | 73.7 | 65.4 | lp_ota_open |
| lp_clamp_rest (mV) | 80 min | 192 | 161 | 308 | 210 | 117 | lp_ota_open |
| lp_phase_margin (deg) | 60 min | 67.3 | 66.9 | 65.7 | 64.4 | 62.6 | lp_stage_loop |
| lp_hold_phase_margin (deg) | 60 min | 71.4 | 68.2 | 66.3 | 71.1 | 64.0 | lp_stage_loop |
| lp_cmfb_phase_margin (deg) | 60 min | 102.9 | 103.9 | 102.5 | 102.5 | 101.7 | lp_stage_loop |
| mode_enter (mV), tt in CI | 4 max | 0.63 | 1.31 | 0.69 | 1.58 | 1.75 | mode_enter |
| mode_leave (mV), tt in CI | 4 max | 0.65 | 1.48 | 0.59 | 1.56 | 1.81 | mode_leave |

The mode rows hold every sample flagged valid within 4 mV of C1/C2 times its
input, through one change with the controller's gates, each run starting from
the stored levels of the setting it leaves. CI runs them at tt; the other four
corners are from `make mode-corners` (`doc/notes/mode-controller.md`), whose
runs read each sample's input at the p1e crossing (read so, the tt runs gave
1.18 and 1.21 mV). The
offset of the low-power setting over 30 samples is 1.05 mV sigma at 27 C and
1.06 mV at 125 C (`make lp-offset`, `doc/notes/lp-offset.md`).

`lp_stage_step` reads one rising and one falling full-scale step in 3.45
periods of 5 MHz, a period less than `stage_step`, and steps at most 0.2 ns.
The split of MN1 and MN2 moved the full setting's figures slightly
(`doc/notes/lp-bias-switch.md`): against the version before it, the supply
current is 3 uA higher, settling 0.02 to 0.05 ns longer and the common-mode
margin 0.3 to 0.6 deg lower at every corner.

## CI time

One clean-clone `.ci/run` of commit 7c5bf98 on this 8-core machine, with
nothing else running, printed `make test: 1607.743 s wall, 9798.762 s user
and 48.635 s system CPU`: 26.8 minutes, and 164 CPU-minutes summed over
every process. Of these, `signoff run signoff/alpfold.toml` took 1493 s wall
and 9679 s CPU, `signoff run signoff/alpfold_ota.toml` 18 s and 44 s; the
Makefile prints both lines. Two runs just before it, of b87781a and
9bba0b2 (the same benches with the mode changes at a 0.1 ns step ceiling),
took 1638 s and 1728 s wall and 162 and 166 CPU-minutes, so the wall time of
one run moves by a few percent on this machine. The clean-clone run of the
version before the low-power setting took 30.6 minutes. The clean-clone run
of 1826a2c, whose figures the tables above give, ran the same simulations
(every figure that does not compare with a sample's input came out the same
to the digits of the tables)
on a later day, with nothing else running in the machine, and printed
`make test: 2043.702 s wall, 12733.951 s user and 68.568 s system CPU`:
34.1 minutes and 213 CPU-minutes, 30 % more CPU for the same work, so the
speed of the machine on the day moves these sums as well.

The stage's simulations before the model and the faults came to 142
CPU-minutes in the run of 7c5bf98, against 170 for the version before. These
figures are the CPU time of each ngspice run, read from `/proc/PID/stat`
every 2 s during that CI run by a poller outside the project, so each run's
figure may be up to 2 s short:

| bench | runs | CPU-minutes | before |
|---|---|---|---|
| stage_startup | 5 | 49.6 | 52 |
| stage_offset | 60 | 44.3 | 99 |
| mode_enter, mode_leave | 2 | 16.7 | new |
| stage_step | 5 | 9.0 | 9 |
| lp_stage_step | 5 | 7.2 | new |
| stage_sequence | 1 | 5.0 | 5 |
| clkgen | 5 | 4.1 | 4 |
| stage_shock | 2 | 3.5 | new |
| stage_loop, lp_stage_loop, ota_open, lp_ota_open, stage_noise | 21 | 2.8 | |
| all | 106 | 142.2 | 170 |

The model bench took 3.0 CPU-minutes, the three faults 11.2 and the OTA's
configuration 0.3. The offset runs are two periods from stored levels at a
0.2 ns step ceiling, the start-up run steps at most 0.4 ns and the mode
changes 0.2 ns (`doc/notes/ci-time.md`). The longest runs set the wall time.
Counted from the start of the CI run, the stage's runs start at 1.7
minutes; the five start-up runs (about 10 minutes each) start at 8.7, since
signoff starts runs in the order of the locked rows; the two mode changes
(about 8.4 minutes each on the loaded machine) start when workers free at
13.2 and end at 22.0; the faults run from 22.0 to 26.5. On a machine with
fewer cores the 164 CPU-minutes set the time: about 82 minutes on two.

## Commands

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in
`$PDK_ROOT` with its KLayout PCells (`$PYTHON_EXE` names the Python that
imports them), Icarus Verilog and Verilator (with g++) for the stage model,
Python 3 with NumPy, pytest and the `klayout` package, the OpenROAD flow
scripts in `$FLOW_HOME` with `openroad`, `yosys` and `klayout` on the PATH for
`make logic`, and `signoff`, the sign-off command of this machine. `.ci/run` installs Icarus Verilog, Verilator
and g++ from Debian's packages where they are missing. Both commands below
install the Python packages themselves and build the layout.

```
make stage    # draws the OTA, runs stage_step at tt and prints its figures
make test     # measurement and rule-script tests, the layout and its own rule check,
              # the controller's gates (make logic), signoff run on each configuration
              # in signoff/, the pending list
```

`make test` runs `signoff run` whole on `signoff/alpfold.toml` (the stage)
and `signoff/alpfold_ota.toml` (the drawn OTA), then prints `signoff/pending`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. `signoff run signoff/alpfold.toml` ends in SIGNOFF OPEN, because
`signoff/pending` still lists the controller's own checks (its logic bench,
reset test, flow bench, slacks and planted fault) and the model's parameter
set for the low-power setting, which are later work, besides two rows where the
kit's DRC deck misses part of a rule, for which `layout/check_rules.py` stands
in.

The layout has targets of its own, which `make test` calls as well:

```
make layout       # build/gds/alp_ota.gds from the kit's PCells
make rules        # layout/check_rules.py on it: LU.b and the wide-metal spacing
make layout-png   # doc/alp_ota_layout.png
```

Runs too long for CI are make targets, each recorded in `doc/` with the
command that made it:

```
make levels       # starting levels of the transient benches, benches/stage_levels.inc and lp_stage_levels.inc
make steady       # stage_step for 20 periods at every corner against the bench (doc/steady-state.md)
make crossings    # block benches at the crossings of the ranges (doc/crossings.md)
make tone-check   # a short coherent tone on the transistors against the model (doc/model-harmonics.md)
make mode-corners # mode_enter and mode_leave at the four corners that CI leaves out (doc/notes/mode-controller.md)
make lp-offset    # offset of the low-power setting, 30 samples at tt, 27 and 125 C (doc/notes/lp-offset.md)
```

The model bench alone, and the datasheet's plots from its run and from the
last `make test`, which need matplotlib (the target installs it):

```
make model        # block runs, model parameters, Icarus and Verilator, at tt
make plots        # doc/step_response.png, loop_gain.png, offset_spread.png, model_thd.png
```

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | the hand-written subcircuits, one block a file |
| `benches/` | ngspice decks, and `measure.py`, which reads their wrdata files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the OTA's layout script, the own rule check and the layout plot |
| `model/` | the real-number stage model and its testbench, the driver for both simulators, the model bench and the tone check |
| `crossings/` | the configuration of the crossings, outside CI |
| `tests/` | tests of `measure.py`, the model bench, the model in both simulators, the levels and rule scripts and the clock bench's net list; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the review tables of the plan, of the first cut and of the hold change |
| `doc/datasheet.md` | the datasheet, with its plots and `doc/plots.py`, which makes them |
| `doc/crossings.md`, `doc/steady-state.md`, `doc/model-harmonics.md` | records of the runs outside CI |
| `doc/notes/` | design failures met on the way, with cause and fix |
