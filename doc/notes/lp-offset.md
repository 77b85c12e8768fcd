# Offset of the low-power setting

The offset of the low-power setting is not a row of the specification, and the
plan asks for it once outside CI: 30 samples at tt, 27 and 125 C, against the
1.5 mV sigma of the full setting. `benches/lp_stage_offset.sp` is stage_offset
at 5 MHz with `lp_bias` held high, read by the same measurement (a zero sample
from the setting's stored levels, then 0.2 V).

| temperature | offset sigma, 30 samples | range |
|---|---|---|
| 27 C | 1.05 mV | -1.78 to 1.97 mV |
| 125 C | 1.06 mV | -1.95 to 1.94 mV |

Both are from `make lp-offset JOBS=4` (two `signoff sim benches/long.toml
lp_stage_offset --corner tt --samples 30 --at temp=T` runs), extracted OTA with
S10, on the version whose levels were made again after S10. The full
setting's sigma on the same layout is 1.06 mV at 27 C and 1.09 mV at 125 C
(CI run of 7c5bf98), so halving the currents left it about where it was.

As in the full setting, the run counts its first sample. A scratch copy with two
zero samples before the known one (610 ns) gave 1.3953, -0.2273, 1.1440 and
-0.2906 mV for the first four samples at 27 C, against 1.3935, -0.2271, 1.1439
and -0.2919 mV from the short run, so the first sample is already steady to
2 uV.
