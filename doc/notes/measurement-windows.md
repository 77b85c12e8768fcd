# Reading times in the stage measurements

Three readings in `benches/measure.py` are placed where no switch edge
disturbs them.

- The held output was read 0.5 ns before the next p2 rise. With the second p0
  pulse, that instant lies in the gap after p1 has opened, where no loop holds
  the output and it drifts. The held output is now read 0.2 ns before p1e
  falls, which is where the next stage samples it.
- A step's settling window ended 0.5 ns before p2 fell. Since S4, S5 and S8 open
  on p2e, that instant lies after the p2e kick, and the settling time came out
  at 46 ns because the window's final value was wrong. A step now ends 0.2 ns
  before p2e falls, where C3 samples it. `stage_step` writes p2e for this.
- A sample's input is read 0.5 ns before p1e crosses mid-rail, while S1 still
  tracks the sensor. At the crossing S3 is opening, and its channel charge
  kicks the pins through C1, S1 and the sensor's resistance for about 0.3 ns.
  Held errors in records made before this reading took the input at the
  crossing.

The clock-gap figures also changed. p0 now pulses in both gaps, so p2 and p1 are
never adjacent. Each conducting interval is compared with the next interval of
every other phase, so the gap from p2 to p1 is still measured across the pulse
between them.

The tests in `tests/test_measure.py` cover each case, including a held output
that drifts after p1e falls, an input kicked by 1 mV across the p1e crossing
(either sign) and a record with two p0 pulses per period.
