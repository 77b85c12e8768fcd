# Operating point of the frozen-stage benches

## What was seen

In the first whole `signoff run`, `stage_loop` gave no value at slow_cold and
fast_cold: gmin and source stepping failed, and the transient operating point
of the second ac run stopped with "timestep too small". At fast_hot it read a
loop phase of -135 degrees at its lowest frequency, which the measurement took
for a wrong loop sign.

## Causes

- The fixture held x at vcmi through 1e12 H. With the feedback capacitors open
  at DC, that leaves the OTA open loop, and at fast_hot (77 dB) the operating
  point settled with the outputs at 1.14 and 0.17 V, latched by the enhancer.
- The DC servo for vcmfb and the DC path for x were B sources. With them the
  Newton iteration failed at the cold corners, and the fallback to a transient
  operating point depends on the state left by the analysis before, so one ac
  run passed and the next failed. The same loops written with E sources
  converge at every corner.
- At 125 C junction leakage on x and on C1's floating bottom plates bends the
  frozen loop gain below a few kHz, so the phase at 10 kHz was not the phase of
  a dominant pole. A switched-capacitor stage is reset every 100 ns and never
  sees that part of the curve.

## Fix

- x follows its own output through the DC path, shifted from vcmo to vcmi, as
  C2 does in p2, so the OTA has unity DC feedback in the fixture.
- The DC paths are E sources, the servo has unity gain, and the phases come
  from DC sources at the rails instead of the clock generator with a DC clock.
- The loop benches sweep from 100 kHz, and the sign check of `measure.py`
  accepts a lag of up to 170 degrees at the band's start and rejects a lead of
  more than 10 degrees. A test covers a loop with two poles under the band and
  the same loop with its sign swapped.

With these, `stage_loop` gives all three margins at every corner (schematic).
The differential margins at fast_hot are 58.7 and 59.4 degrees, with crossovers
near 95 MHz, and stay pending.

`stage_noise` first aborted because its input source, the sensor, had no ac
value. It now names the probe source `vprobep`, which has one. Only the output
noise is used, so the choice does not change the figure.
