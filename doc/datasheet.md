# alpfold datasheet

alpfold is a fully differential switched-capacitor charge amplifier for the
first stage of a MEMS capacitive readout, on IHP SG13G2 with sg13_lv devices
and the kit's MIM capacitors. In each 100 ns clock period it samples the
sensor's differential voltage on C1, moves that charge into C2 with a gain of
C1/C2 = 1 in the amplification phase, and holds the result on C3 for the next
stage for the rest of the period. A full-scale step of 0.8 V differential
settles to 0.1 % in 25 ns at typical conditions.

The OTA is a folded cascode with an NMOS input pair and a ten-device slew-rate
enhancer. When a shock drives a large charge packet, a fold node falls onto
its clamp diode, and the enhancer mirrors the clamp current three times into
one output and four times out of the other. The OTA's differential output
current reaches about 1 mA at 0.4 V of differential input (ota_iv at tt), so
the large step settles inside the same amplification phase as a small one. At
rest the enhancer's devices sit in subthreshold and carry no signal current.

Every figure below is tagged with where it comes from: **extracted** (the
drawn OTA extracted with Magic, inside the stage whose other blocks are
schematics with junction areas and estimated wire loads), **schematic** or
**model** (the real-number model of `model/alp_stage.sv`). Each names the
command of its run, on this version unless a run is named otherwise.

## Block diagram

```
                  iref (20 uA)                 clk (10 MHz)
                      |                             |
               +------v------+              +-------v------+
               |  alp_bias   |              |  alp_clkgen  |
               +--+-------+--+              +-------+------+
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

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| iref | input | bias current, 20 uA into the pin |
| clk | input | 10 MHz clock; the high half is the amplification phase p2, the low half the hold and sampling phase p1 |
| vinp, vinn | input | sensor, sampled on C1 through S1 at the end of p1e; common mode vdd/2 |
| outp, outn | output | held result, valid late in p1; the next stage samples it just before p1e falls |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 10 MHz, 50 % duty |
| bias current | 20 uA |
| input range | +-0.4 V differential (0.8 V full scale), common mode vdd/2 |
| source resistance used in the benches | 200 ohm a side, 1 ns edges |
| gain | C1/C2 = 1 (C1 = C2 = 2 pF, C3 = 0.375 pF, CL = 1 pF) |
| process corners run | tt; ss at 1.08 V, 125 and -40 C; ff at 1.32 V, -40 and 125 C |

A sample that goes past full scale is clipped, and the next sample is correct
even after a packet that drives the inputs to 40 mV from the rails. Once a
period before p2, p0 clears x and shorts the OTA's fold nodes through S10, so
the clipped hold leaves no charge behind (see below and
`notes/shock-recovery.md`).

## Operation

The phases come from the clock generator on chip. p1e and p2e fall about half a
nanosecond before p1 and p2, so the switches at vcmi potential open first.

| phase | switches closed | what happens |
|---|---|---|
| p1 | S1, S6, S6o, S7 | the sensor charges C1's bottom plates, C2 is reset, and the OTA holds the output through C3 |
| p1e | S3 | C1's top plates at vcmi; S3 opening at the end of p1e takes the sample |
| p0 | S9, S10 | one pulse in the gap from p1 to p2 clears x differentially and levels the OTA's fold nodes |
| p2 | S2, S5o | C1's bottom plates are shorted, and the charge moves into C2 |
| p2e | S4, S5, S8 | x joins C1's top and C2's left plates, and C3's left plate samples vcmi |

The switch table with sizes is in the README.

## Results over corners

Binding rows of the specification. Every stage figure is **extracted**; dc_gain
and the OTA's own figures come from the OTA bench with the extracted OTA as
well. All are from the `signoff run signoff/alpfold.toml` of CI on a clean
clone of commit 1826a2c, and each can be made again with
`signoff sim signoff/alpfold.toml BENCH --corner C`.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| settling (ns) | 40 max | 25.36 | 29.72 | 26.05 | 22.03 | 24.06 | stage_step |
| slew rate, worse edge (V/us) | 150 min | 213.9 | 178.4 | 181.5 | 231.7 | 200.5 | stage_step |
| held error of a full-scale step (mV) | 4 max | 0.55 | 1.25 | 0.93 | 0.43 | 2.05 | stage_step |
| supply current (mA) | 1.3 max at tt | 0.761 | 0.753 | 0.744 | 0.774 | 0.798 | stage_step |
| open-loop DC gain (dB) | 60 min | 68.1 | 63.5 | 67.7 | 71.4 | 65.0 | ota_open |
| phase margin, amplification (deg) | 60 min | 67.9 | 67.9 | 64.1 | 65.0 | 64.1 | stage_loop |
| phase margin, hold (deg) | 60 min | 69.1 | 67.2 | 62.5 | 69.0 | 64.6 | stage_loop |
| phase margin, common mode (deg) | 60 min | 104.5 | 105.3 | 104.6 | 104.3 | 104.9 | stage_loop |
| start-up (us) | 3 max | 1.00 | 1.20 | 1.50 | 1.20 | 2.00 | stage_startup |
| clock gap (ns), schematic | 0.3 min | 0.636 | 1.105 | 0.928 | 0.369 | 0.484 | clkgen |

The held error compares the output held late in p1 with C1/C2 times the
sample's input, read 0.5 ns before p1e falls, before S3's turn-off kicks the
pins.

Over mismatch, 30 fixed-seed samples, the offset referred to the OTA input is
the worse of two readings of a zero sample (the output just before p2e falls,
and the held output late in p1), each divided by 1 + G:

| run | sigma | limit | command |
|---|---|---|---|
| tt, 27 C | 1.06 mV | 1.5 mV | `signoff sim signoff/alpfold.toml stage_offset --corner tt --samples 30`, and CI |
| tt, 125 C | 1.09 mV | 1.5 mV | the same with `--at temp=125`, and CI |
| fast_hot, 125 C (outside CI, the version before S10) | 1.04 mV | none | `--corner fast_hot --samples 30 --at temp=125` |

The tt sigmas were 0.90 and 0.94 mV before S10 was drawn: Magic lists the
extracted fingers in a new order whenever the drawing changes, so each sample
draws its mismatch differently (`notes/shock-recovery.md`). The fast_hot run
has not been made again.

With a 1.5 FS packet, the 12-sample pattern of stage_sequence held every
counted sample within 1.02 mV at tt, 1.74 mV at slow_hot and 1.59 mV at
fast_cold against 4 mV (extracted, on an earlier version, with each sample's
input read at the p1e crossing). Its packet now drives each input to 40 mV from its
rail. Without S10 that left the next sample 7.12 mV off at tt (read the same
way), and with it (extracted):

| bench | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| stage_sequence, worst counted sample | 1.60 mV | | | 4 mV |
| stage_shock, worse of the two samples after the packet | | 1.88 mV | 1.57 mV | 4 mV |

Both come from the same CI run, and from `signoff sim signoff/alpfold.toml BENCH --corner C`.
stage_shock at tt, outside CI with the input read at the p1e crossing, gave
1.85 mV (`notes/shock-recovery.md`).

![offset spread](offset_spread.png)

The crossings of the ranges (slow and cold, ff at 1.08 V and 125 C, and the
passives against the transistors) are in `crossings.md`, where every row is met.

## Noise

The output noise of the amplification phase is 123.6 uV rms differential
at tt, from 10 kHz to 10 GHz (`stage_noise`, extracted). This is a `.noise`
estimate of the stage frozen in p2, with the phase levels held by DC sources:
ngspice has no periodic noise analysis, so the sampled noise of p1 and the
folding of wideband noise by the sampling are not in it. The stretch limit is
150 uV rms.

## Step response and loop gain

![step response](step_response.png)

The step plot shows the transistor stage (extracted) and the model from the
same model bench run, and the loop gain is from `stage_loop` at tt, both in
the CI run of commit 1826a2c, as is the offset plot above.

![loop gain](loop_gain.png)

## Headroom of the enhancer

In "Slew rate enhancement method for folded-cascode amplifiers" (Electronics
Letters 44(21), 2008) the enhancer keeps the tail saturated while
VDD > Vth,n + Veff,n + 2 Veff,p. Turned over for our NMOS pair, the clamp is a
PMOS diode from vdd to the fold node, and the condition reads

VDD > |Vth,p(Ma1)| + Veff,p(Ma1) + Veff,n(M1) + Veff,n(M0)

The terms at the peak of the clamp current during a full-scale step, from the
ota_slew deck with the device values of Ma1, M1 and M0 saved, run with
`--schematic` outside the repository (`notes/headroom.md`):

| corner | vdd | clamp Vth | clamp Veff | pair Veff | tail Veff | sum | margin |
|---|---|---|---|---|---|---|---|
| slow_cold (ss, 1.08 V, -40 C) | 1.08 V | 474 mV | 218 mV | 87 mV | 156 mV | 935 mV | 145 mV |
| slow_hot | 1.08 V | 378 mV | 253 mV | 122 mV | 228 mV | 981 mV | 99 mV |
| tt | 1.20 V | 392 mV | 239 mV | 80 mV | 178 mV | 889 mV | 311 mV |

The condition holds at slow, 1.08 V and -40 C with 145 mV to spare, and its
smallest margin, 99 mV, is at slow_hot.

| | publication | alpfold | why |
|---|---|---|---|
| input pair | PMOS | NMOS | more gm per current at 1.08 V; the enhancer is turned over, with PMOS clamp diodes to vdd |
| m, n | 4, 5 | 3, 4 | the overshoot after a step grows with m, and m = 3 keeps 179 V/us or more at every corner |
| tail, cascode current | 300, 100 uA (cascode cut threefold) | 450, 25 uA | gain at slow_hot and swing at 1.08 V with the cascode current, slew and bandwidth with the tail |
| enhancer outputs | mirror drains on the outputs | through their own cascodes M11 to M14, with 10 uA keep-alive currents | the mirrors' rest conductance stays off the outputs, and their drains return to a defined level after a step |
| supply | 1.8 V | 1.08 to 1.32 V | |

## Area

| part | area | how |
|---|---|---|
| OTA with enhancer, drawn | 9739 um2 (68.06 x 143.10 um) | `signoff run signoff/alpfold_ota.toml`, `alp_ota.area_um2` |
| MIM capacitors | about 22000 um2 | 18500 um2 of plates (C1, C2, C3, CL 7160, bias decoupling 10840, CMFB 500), plus a fifth for spacing |
| bias, switches, CMFB, clock generator | about 7000 um2 | device width times length plus diffusion, times 2.2 as in the drawn OTA |
| whole stage | about 0.04 mm2 | estimate, not drawn |

Only the OTA is drawn. The bias's 16 pF of decoupling is the largest single
part of the estimate.

![OTA layout](alp_ota_layout.png)

The drawn OTA as `make layout-png` renders it (`layout/plot_layout.py` on
`build/gds/alp_ota.gds` of this version): the input pair in common centroid
with dummies, the fold sources, cascodes and sinks, and the enhancer's
interdigitated 1:m:n mirrors.

## Model

`model/alp_stage.sv` is a real-number SystemVerilog model of the stage that
runs in Icarus Verilog and Verilator from one testbench
(`model/alp_stage_tb.sv`). It keeps the charges of x and of the output. The
OTA is a transconductor with one pole and an output-dependent gain,

TAU_P d(ig)/dt = F(VID) - ig,  I_OTA = ig - GO(vo) vo,  GO(vo) = GM / A(vo),  VID = VOS - vx

inside the charge equations of the amplification phase,

Qx = (C1 + C2 + CX) vx - C2 vo,  Qo = -C2 vx + (C2 + C3 + CL + CO) vo,  dQx/dt = 0,  dQo/dt = I_OTA

and of the hold phase, with C3 in place of C1 and C2. S1 tracks the sensor
through R_SOURCE + R_S1(level), and the sample is taken when p1e falls.

The model bench (`model` in `signoff/alpfold.toml`, a command bench that lists
the OTA as its cell) runs the block decks at the corner with the extracted OTA
and writes the parameters. The figures below are from its run at tt in the
`signoff run signoff/alpfold.toml` of CI on a clean clone of commit 1826a2c;
`make model` runs the same bench alone (`signoff sim signoff/alpfold.toml
model --corner tt`).

| parameter | tt value | from |
|---|---|---|
| F(VID), the OTA's output current with the enhancer | 1.06 mA at 0.4 V | ota_iv, DC sweep with the outputs held at vcmo |
| GM | 3438 uS | ota_iv, slope at zero |
| A(vo) | 68.1 dB at 0, 66.1 dB at -0.4 V | ota_swing |
| TAU_P (one pole) | pole at 95.0 MHz | ota_open, phase at unity gain |
| VOS | 0 (nominal run) | ota_open |
| CX, CO | 1570 fF, 264 fF | ota_iv (AC, the OTA input and the switches on x) with the wiring of alp_sc; ota_open |
| R_S1(level) | 288 ohm at vdd/2 | tgate_ron |
| phase edges | p2 rises 5.6 ns after the clock | clkgen |
| C1, C2, C3, CL | 2.00, 2.00, 0.377, 1.00 pF | an AC run of the kit's cap_cmim at the netlist's sizes |

| figure | model, Icarus | model, Verilator | transistors (extracted) |
|---|---|---|---|
| settling (ns) | 23.66 | 23.66 | 25.36 |
| slew rate (V/us) | 228.8 | 228.8 | 213.9 |
| settling against the transistors (%), limit 10 | 6.68 | 6.68 | |
| THD, 0.8 Vpp at 4.971 MHz, 1024 samples (dBc), stretch limit -60 | -60.46 | -60.46 | |

The two simulators write the same records. The model slews about 7 % faster
than the transistors and overshoots more (about 150 mV against 40 mV after the
rising step), because it takes the enhancer's static current at once, where
the transistors' clamp diodes turn on about 2 ns into the step. Its settling
time agrees within the limit, but the shape of the slewing edge does not.

![model THD](model_thd.png)

The model's harmonics were checked against a short coherent tone on the
transistor stage (`make tone-check`, 32 samples, tone in bin 15 at
4.6875 MHz): THD -60.09 dBc on the transistors and -60.96 dBc on the model,
both set by the third harmonic, which comes from the signal-dependent
resistance of S1 (`model-harmonics.md`).

## What was not run

- Noise with the sampling: only the `.noise` estimate of p2 above.
- The layout of anything but the OTA: switches, capacitors, bias, CMFB and
  clock generator are schematics with estimated wire loads.
- Mismatch at corners other than tt, except the one fast_hot run at 125 C.
- The low-power setting and the mode controller: this datasheet describes the
  full setting only, and the README has the low-power rows and the pins.
