# Model harmonics against the transistors

The model carries the THD row on a long record that the transistor stage cannot
run in CI. To see that its harmonics are the circuit's, we run one short
coherent tone on the transistor stage and the model on the same record.

```
make tone-check        # signoff sim benches/long.toml tone_check --corner tt --out build/tone_check
```

`tone_check` is a command bench in `benches/long.toml`, outside `signoff/`.
At the corner it runs the block decks of the model bench with the drawn OTA
extracted, writes the model's parameters, runs `benches/stage_tone.sp` on the
transistor stage (extracted OTA, the rest schematic), and runs the model in
Icarus Verilog on the same tone. Both records hold 32 held outputs after four
periods of warm-up, with 0.8 Vpp differential in bin 15 (4.6875 MHz, near
Nyquist). The harmonics are folded into the first Nyquist zone, and the THD
sums the second to the ninth, as the model bench does.

## Result

The run of this version at tt, 17 minutes on one thread, most of it the
36 periods of the transistor stage:

| figure | transistors (extracted OTA) | model |
|---|---|---|
| THD (dBc) | -60.09 | -60.96 |
| HD2 (dBc) | -108.0 | -166.6 |
| HD3 (dBc) | -60.11 | -60.96 |
| HD5 (dBc) | -84.46 | -88.94 |

The third harmonic sets the THD in both, and the model finds it within
0.9 dB. It comes from the sampling. S1's resistance depends on the level of
its plate (`alp_tgate_track`, 288 ohm at vdd/2 and less toward the rails), so
the lag of C1 behind a 4.7 MHz tone depends on the signal, and the two halves
of a differential tone make that error odd in the input. With the model's S1
table made flat at 288 ohm, its HD3 falls from -61.0 to -79.5 dBc, and with
the gain table made flat as well, to -143 dBc (scratch runs of the model on
this run's parameters, tables edited by hand). The second harmonic of the
transistors is the stage's own asymmetry without mismatch, 48 dB below the
third, which the symmetric model does not carry. The fifth is within 4.5 dB.

The THD sits on the stretch limit of -60 dBc, and S1 is the lever: a wider S1
or a bootstrapped gate would lower it.

With 32 samples the record is coarse, so this check says that the model's
largest harmonics are the circuit's, not that its THD matches to a tenth of a
decibel. The model's own THD row uses 1024 samples in bin 509 (4.971 MHz);
its figure is in the datasheet.
