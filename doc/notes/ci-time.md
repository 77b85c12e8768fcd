# Shorter offset and start-up runs

The 60 runs of stage_offset and the five of stage_startup took 151 of the
stage's 170 simulation CPU-minutes in CI, so the second setting's benches are
paid for there.

## Offset run of two periods

The offset run started from the corner's stored levels and spent three zero
samples before the 0.2 V one, 410 ns in all. The stored levels are steady
levels of the same corner, so the mismatch of a sample moves x and the output
by a few millivolts only, and the first p2 is already steady to a few
microvolts. The run now holds one zero sample and then the known one, 210 ns,
and the measurement counts the first sample (it dropped it before).

Same seeds, tt, extracted OTA, offset_mv of each sample:

| run | sample 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 410 ns, 27 C | 0.0987 | 1.844 | -0.556 | 0.718 | -0.419 | -0.546 | 0.0808 | 1.027 |
| 210 ns, 27 C | 0.0990 | 1.845 | -0.553 | 0.719 | -0.418 | -0.542 | 0.0821 | 1.025 |
| 410 ns, 125 C | 0.2307 | 2.0184 | -0.2846 | 0.6604 | | | | |
| 210 ns, 125 C | 0.2304 | 2.0185 | -0.2832 | 0.6615 | | | | |

The 410 ns rows at 27 C are from
`signoff sim signoff/alpfold.toml stage_offset --corner tt --samples 8`, the
125 C rows from the same with `--samples 4 --at temp=125`, and the 210 ns rows
from the shortened deck run the same way. The largest difference is 4 uV, and
the sigma of the eight samples at 27 C is 0.856 mV in both runs.

The run then moved from a 0.1 ns to a 0.2 ns step ceiling, which took its
time points from 3158 to 2253. The first eight samples at 27 C read 1.40428,
-0.231587, 1.22773, -0.356743, 0.0849583, -0.998916, 0.368221 and 1.00221 mV,
against 1.40426, -0.23159, 1.22759, -0.356773, 0.0849536, -0.998925, 0.36817
and 1.00232 mV at 0.1 ns (`signoff sim signoff/alpfold.toml stage_offset
--corner tt --samples 8 --at temp=27` on both, the second from the CI run of
the version with S10). The largest difference is 0.14 uV.

## Start-up step

stage_startup ran with a 0.2 ns step ceiling for 3.5 us. With 0.4 ns the
start-up at fast_hot, the slowest corner, read 2.0001 us as before (the held
samples are 100 ns apart, so the figure moves only by whole periods), and the
run took 508 s instead of 625 s. The run keeps its 3.5 us, so a start-up up to
the 3 us limit still reads as a figure.
A 0.8 ns ceiling cut the time points of the start-up run only from 28820 to
25488 at fast_hot, because the clock edges set the step, so it was not taken.

## Mode-change step

A first look at the mode-change runs with a 0.2 ns ceiling, on a loaded
machine, showed no gain (a scratch run at tt had not ended after 9.5
minutes). Timed on a quiet machine, two runs side by side, with
`signoff sim signoff/alpfold.toml mode_enter --corner tt` and the same for
mode_leave:

| run | ceiling | time points | CPU | worst_error_mv |
|---|---|---|---|---|
| mode_enter | 0.1 ns | 23170 | 564 s | 1.1796 |
| mode_enter | 0.2 ns | 16111 | 415 s | 1.1765 |
| mode_leave | 0.1 ns | 24179 | 586 s | 1.2140 |
| mode_leave | 0.2 ns | 16616 | 417 s | 1.2121 |

The figures move by 3 uV and 2 uV, and the runs take 27 % less, so both
now step at most 0.2 ns. These held errors read each sample's input at the
p1e crossing (`measurement-windows.md`). They are the longest runs after
the start-up runs and start late in the stage's runs, so this shortens CI's
wall time too.
The four other corners in `doc/notes/mode-controller.md` were run at 0.1 ns
and were not run again.

## Order of the runs

signoff starts the runs in the order of the rows, the locked rows first, and
the first CI run of the version with the controller showed what that costs.
The mode-change runs, the longest single runs at 11 to 13 minutes on a loaded
machine, were started last, 22 minutes into the stage's rows, and the stage's
rows took 35 minutes (with six scratch runs of ours on the machine in the
last three of them). Their rows now come first among our own rows, so they
start as soon as the locked rows' runs are under way.
