Design review
=============

The plan of alpfold was reviewed before design work, and a second reading of the
plan added three cases later. Each row below is a failing case that held for
the plan, with its severity, the fix in the design, and the run that covers it.
A run that is not built yet says so, and its part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In p2 the OTA input sat at the output common mode, because C2 was reset
       with one plate on the output. At slow_cold that is up to 130 mV below
       the tail's floor, so the tail leaves saturation and the enhancer never
       fires.
     - breaks settling, slew and gain at slow corners
     - C2 is switched on both plates (S5, S5o, S6, S6o) and reset to
       vcmi - vcmo, and C3 samples against vcmi, so x sits at vcmi in both
       phases.
     - stage_step at every corner (settle_ns, slew_vus), which also prints the
       x common mode (xcm_v, xcm_min_v)
   * - 2
     - The switched plate of C2 carried the previous output into the next
       sample through its 30 to 40 fF of parasitics, 6 to 8 mV on a full-scale
       reversal.
     - breaks function
     - Same change as 1. The switched plates of C2 only see vcmi and vcmo.
     - stage_sequence (function_typical), stage_step (function)
   * - 3
     - At fast_hot the subthreshold drains of the auxiliary circuit on the
       outputs capped the gain at 46 to 56 dB and added offset at 125 C.
     - breaks dc_gain at fast_hot and offset at 125 C
     - The enhancer's drains reach the outputs only through cascodes, the
       clamp diodes are short-channel and the fold-node drop is set by vbpc.
     - ota_open at every corner (gain_db, clamp_margin_mv, row clamp_rest);
       stage_offset at 125 C (see 17)
   * - 4
     - The 20 % to 80 % slew cannot reach 150 V/us with the first sizes,
       because the window is mostly the pair leaving and re-entering its
       linear range.
     - breaks slew_rate
     - Itail 400 uA, Ic 50 uA, C3 0.25 pF, and the slew budgeted by
       integrating the output current over the step.
     - stage_step at every corner (slew_vus)
   * - 5
     - The input node carries about 0.85 pF with the pair, overlaps and the
       in-loop switches, not 0.5 pF, so the settling margin was overstated.
     - degrades settling margin
     - Budgets redone with Cx = 0.85 pF and MIM at wcs.
     - stage_step at slow_hot (settle_ns)
   * - 6
     - The settling budget counted 6 tau and no clamp turn-on time.
     - degrades settling margin
     - Linear part counted as 7.6 tau, plus the time for the fold node to fall
       to the clamp.
     - stage_step (settle_ns, clamp_on_ns)
   * - 7
     - With C3 = 1 pF the hold loop crossed over 3.5 times higher than p2 and
       had about 26 degrees of margin.
     - breaks the hold
     - C3 = 0.25 pF, so both loops cross over near the same frequency.
     - stage_loop (pm_deg, pm_hold_deg)
   * - 8
     - x never meets a voltage source, so after a clipped over-range packet
       its own capacitance carried about 5 mV into the next sample.
     - breaks function after a shock
     - S9 shorts xp to xn during p0, a pulse in the gap from p1 to p2.
     - stage_sequence, with a 1.5 FS packet followed by -FS
       (function_typical)
   * - 9
     - The offset reading was not defined. Dividing the held output by 1 + G
       reports 1.5 times the OTA offset.
     - breaks offset under one reading
     - stage_offset reads just before p2e falls and divides by 1 + G, with G
       from a known sample in the same run. See case 13 for the held output.
     - stage_offset (offset_mv)
   * - 10
     - With the CMFB starting from nothing, the transient benches came to
       about 2700 clock periods, over the CI time.
     - breaks CI time
     - Transients start from ``.ic`` at nominal levels typed in the decks, the
       offset runs are four periods long, and planted faults aim at short
       benches.
     - the time of one period, recorded in the README
   * - 11
     - The headroom condition of the enhancer assumed vcmi at its floor.
     - degrades margin
     - vcmi comes from a replica of the pair and tail in alp_bias.
     - stage_step at slow_cold (xcm_v); the headroom table of
       ``doc/datasheet.md``, with 145 mV of margin at slow_cold

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The enhancer's current had to pass through the cascodes M5 to M8,
       which rest at 50 uA with fixed gates and little Vds at the source. Near
       the rail they carry about 450 uA, so the peak slew fell well short of
       the 500 V/us that the budget assumed, and cascodes wide enough for
       850 uA would load the fold nodes.
     - breaks slew_rate
     - The enhancer's mirror drains reach the outputs through their own
       cascodes M11 to M14, sized for the mirror currents (m Ip and n Ip).
       M5 to M8 keep their size and carry 220 uA at most.
     - ota_slew (block bench, tt: 243 V/us in a charge-amplifier loop, peak
       892 uA in M13); stage_step (slew_vus)
   * - 13
     - The offset row was read before S8, S4 and S5 open at the end of p2.
       Their charge mismatch lands on C3, only 0.25 pF, so the held output
       can carry several millivolts that the reading before p2e falls never
       sees.
     - breaks offset at the held output
     - stage_offset also reads the held output late in p1, divides it by
       1 + G, and reports the worse of the two readings as offset_mv.
     - stage_offset (offset_mv, offset_p2_mv, offset_held_mv). The case held
       (3.08 mV of sigma at tt against 1.16 mV before p2e falls) until the
       hold change of 17.
   * - 14
     - The model has constant gain, so its THD cannot show the static
       distortion of the OTA or the signal-dependent resistance of S1.
     - the THD row cannot fail
     - The model takes its gain against output level from ota_swing and the
       resistance of S1 against its level from tgate_ron, and its harmonics
       are checked once against a short coherent tone on the transistors.
     - model (thd_dbc, stretch row thd); ``make tone-check``, recorded in
       ``doc/model-harmonics.md``

Changes since the review
------------------------

The whole-stage runs changed the switch timing and two sizes after the
review. These changes have not been through an independent review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - S4, S5 and S5o opened together, and S5o's signal-dependent charge
       reached x through C2. The hold loop moved it onto C3, and the held
       output lost 9 % of each sample.
     - breaks function
     - S4 and S5 open on p2e with S8, before S5o. A second p0 pulse cleared
       x in the gap from p2 to p1 until the hold change of 17 took it out
       again.
     - stage_step (final_error_mv), stage_sequence (worst_error_mv)
   * - 16
     - The sink gates on vcmfb outweighed the sense capacitors, and x's common
       mode fed back through the tail, so the common-mode loop gain was below
       one.
     - breaks cmfb_phase_margin
     - Smaller M9b and M10b gates, a longer tail M0 and 300 fF sense
       capacitors. The loop is measured by double injection.
     - stage_loop (cmfb_pm_deg)
   * - 17
     - Clearing x before the hold makes the held output carry (1 + Cx / C3)
       Vos more, so the held offset is about 2.8 Vos after dividing by 1 + G.
     - breaks offset
     - p0 pulses once a period, before p2, so x enters the hold at the main
       loop's offset. S4, S5 and S8 open NMOS half first, S7 is the
       reference size. This change had its own review (R1 to R4 below).
     - stage_offset (offset_mv) at 27 C and 125 C; once at fast_hot and
       125 C outside CI (``doc/notes/held-offset.md``)

Findings of the review of the first cut
---------------------------------------

The first cut at tt was reviewed against the revised plan, and each finding
was seen again in a run before it was acted on. Figures are from the runs
named in each note, on the extracted OTA unless a note says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At 1.08 V and 125 C the four-high output stack ran out of room: the
       open-loop gain fell from 57.9 dB at zero output to 38.6 dB at
       +-0.4 V, most of the 12.2 mV function error at slow_hot.
     - breaks function and dc_gain at slow_hot
     - Every stack device near weak inversion, the cascode current cut to
       25 uA, wide-swing bias set for slow_hot (``doc/notes/output-swing.md``).
       Now 63.5 dB at zero and 55.1 dB at +-0.4 V at slow_hot; the own aim
       of 56 dB there is missed and recorded in the note.
     - ota_swing at every corner (gain at 0, +-0.2, +-0.4 V); ota_open
       (dc_gain); stage_step (function)
   * - F2
     - At fast_hot the fold nodes rested at the clamp diodes' threshold, and
       each output carried 36 uA of enhancer current.
     - breaks the rest condition, degrades offset at 125 C
     - vbpc from a replica of the clamp unit (MPx in alp_bias), so the
       fold-node drop tracks the clamp threshold
       (``doc/notes/enhancer-rest.md``).
     - ota_open (clamp_margin_mv) at every corner, held by the own row
       clamp_rest (80 mV or more); stage_offset at 125 C
   * - F3
     - The pulling mirrors carried twice the injected current, so the output
       common mode fell 184 mV during a step at fast_hot.
     - degrades settling and headroom
     - Ma7 to Ma10 share one unit, n = m + 1 in the layout
       (``doc/notes/output-common-mode-step.md``).
     - stage_step and ota_slew print cm_excursion_mv at every corner; the
       own aim of 60 mV is missed at slow_cold and recorded in the note
   * - F4
     - The benches read a start-up transient: every corner started from the
       tt levels and was read in periods 3 and 4.
     - a signed-off figure was not the circuit's
     - Starting levels for each corner from a 20-period run
       (``make levels``), a stiffer vcmo divider
       (``doc/notes/start-up-transient.md``).
     - ``make steady``, recorded in ``doc/steady-state.md``
   * - F5
     - The long-channel delay inverters of the clock generator overshot the
       rails by up to 0.43 V.
     - reliability
     - Delay cells with MIM loads, MOS loads on stack nodes
       (``doc/notes/clock-overshoot.md``).
     - clkgen (node_excursion_mv) at every corner, own row clock_nodes
       (100 mV)
   * - F6
     - The enhancer cascodes hung on vbpc and vbnc, which dipped by up to
       62 mV during a step.
     - degrades settling
     - 2 pF of decoupling on vbpc and vbnc, narrower M11 to M14
       (``doc/notes/enhancer-cascodes.md``).
     - stage_step (bias_dip_mv) at every corner
   * - F7
     - The enhancer's peak current at slow_cold was under half of that at
       tt, the headroom condition at work.
     - degrades slew margin at slow_cold
     - The condition measured at each corner during a step, and m = 3,
       n = 4 and the tail chosen from it (``doc/notes/headroom.md``).
     - ota_slew (clamp_vsg_peak_mv, tail_at_peak_mv); stage_step (slew_vus)
       at slow_cold
   * - F8
     - Phase margin at fast_hot was 58.7 deg in amplification and 59.4 deg
       in hold.
     - breaks phase_margin and hold_phase_margin
     - With the enhancer back in subthreshold the crossover at fast_hot fell
       (``doc/notes/phase-margin-fast-hot.md``).
     - stage_loop (pm_deg, pm_hold_deg) at every corner

Review of the hold change
-------------------------

The change of case 17 (one p0 pulse a period, the NMOS halves of S4, S5 and
S8 opening first, S7 at the reference size) went to a fresh reviewer with the
specification and the changed plan alone. Its four findings, and what covers
each. Figures are from the design as committed, extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Without the clear before the hold, x carries a clipped sample's
       residual (170 to 180 mV differential) into the next p0, and one S9
       pulse must clear it alone: R_on(S9) (Cx/2 + Cxd) must be at most about
       t_p0 / 7.5, with p0 only 1.0 ns wide at fast_cold.
     - breaks function after an over-range packet
     - None needed: S9 stays at the loop size and p0 is 1.00 to 2.96 ns wide
       (``clkgen``). stage_sequence, whose pattern has a 1.5 FS packet
       followed by -FS, was run at the two corners that bound the pulse and
       the switch resistance as well as at tt.
     - stage_sequence (function_typical) at tt in CI; at slow_hot and
       fast_cold outside CI, 1.74 mV and 1.59 mV
       worst error against 4 mV, with the sample after the packet counted
       and the input read at the p1e crossing
       (``signoff sim -j 1 signoff/alpfold.toml stage_sequence --corner C``)
   * - R2
     - The channel-charge mismatch of S4 and S5 opening, S8 opening and S7
       closing adds about 0.5 mV input-referred to the held reading.
     - degrades offset margin
     - S7 at the reference size, S4 and S5 at half the loop size (chosen for
       the step on x, ``doc/notes/switch-step-on-x.md``), C3 at 0.375 pF.
     - stage_offset, 30 samples: 1.06 mV sigma at tt and 27 C,
       1.09 mV at 125 C (CI run of 1826a2c), 1.04 mV at fast_hot and 125 C
       (outside CI, before S10)
   * - R3
     - A skew of 25 to 60 ps does not by itself make the NMOS half open
       first, because each half turns off at its own level of its ramp
       (vcmi + Vtn, vcmi - |Vtp|).
     - breaks the held error if the order turns over
     - p2eb's rise is gated by p2e itself (``Xp2es``, ``Xp2eba``), and the
       clkgen bench reads the order from the instants each gate crosses its
       own turn-off level (``doc/notes/turn-off-order.md``).
     - clkgen (turn_off_order_ps), own row turn_off_order (20 ps or more):
       71 to 250 ps at the five corners, 135 ps at ff, 1.08 V, 125 C
   * - R4
     - The plan's feedback factors did not agree with its Cx once the input
       pair grew, so Cxd could not be sized from them.
     - degrades the hold margin estimate
     - Recomputed from the netlist with the OTA outputs driven and x tied
       to vcmi through an inductor (scratch deck): beta_p2 0.357 / 0.366 /
       0.356 and beta_hold 0.213 / 0.224 / 0.214 at tt / slow_cold /
       fast_hot. The hold margin needs no Cxd, so it is not built.
     - stage_loop (pm_hold_deg) at every corner, 62.7 deg or more

Findings while building the model
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model takes the OTA's static output current at once, so after a
       full-scale step it overshoots by about 150 mV where the extracted
       stage overshoots by 40 mV, and its 20 to 80 % slew is 229.6 V/us
       against 214.7 V/us. The clamp diodes of the transistors turn on about
       2 ns into the step, which a static current table does not see.
     - degrades the model's edge; settling still agrees within 6.4 %
     - None in this version. The model bench prints the slew of both, so a
       change that widens the gap shows.
     - model (settle_error_pct, slew_vus_transistor, slew_vus_icarus,
       slew_vus_verilator) at tt

Review of the low-power setting plan
------------------------------------

The plan of the second setting went to a fresh reviewer, who ran the halved
bias on the schematic at every corner before anything was built. Figures
below are from the built setting, extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With every bias current halved, the common-mode loop gain at fast_hot
       falls from 2.48 to 1.96 at 100 kHz and its phase there rises to
       20.1 deg, which stage_loop refuses as a wrong loop sign, so none of
       the three margins has a value. The transconductance of M9b and M10b
       halves while the leakage at 125 C does not.
     - breaks the three margins of the low-power setting at fast_hot
     - In the low-power setting alp_bias also turns off MP4b, three quarters
       of the vbn branch, so M9b and M10b carry nearly all of Ic. The loop
       gain at fast_hot is 3.43 at 7.7 deg
       (``doc/notes/lp-common-mode-loop.md``).
     - lp_stage_loop at every corner in the CI run of 7c5bf98:
       lp_phase_margin 62.6 to 67.3 deg, lp_hold_phase_margin 64.0 to
       71.4 deg, lp_cmfb_phase_margin 101.7 to 103.9 deg
   * - L2
     - One mode-change run from reset through both changes needs about 29
       periods at 10 MHz and 15 at 5 MHz, 19 to 25 CPU-minutes, and the
       controller's gates in every stage bench would add half again.
     - breaks the CI time
     - The gates are simulated only in the two mode-change runs, each from
       the stored levels of the setting it leaves with the flip-flops set by
       ``.ic``. Every other bench holds ``lp_bias`` with a tie cell. A
       blanking count of 8 (``doc/notes/mode-controller.md``) keeps each run
       to 1.6 or 1.7 us.
     - mode_enter 415 CPU-s and mode_leave 417 CPU-s at tt on a quiet
       machine at the 0.2 ns step (``doc/notes/ci-time.md``), 8.3 and 8.4
       CPU-minutes in the CI run of 7c5bf98 beside seven other runs
   * - L3
     - If ``lp`` falls and the clock returns to 10 MHz at the same edge, the
       samples before ``lp_bias`` changes are amplified at half current in a
       44 ns phase, 2 to 7 mV off at slow_hot, and still flagged valid.
     - breaks the held error at the slow corners
     - Leaving the low-power setting, ``lp`` falls first and the clock
       returns to 10 MHz only after ``valid`` has fallen.
     - mode_leave follows that order, row mode_leave (4 mV): 0.65 mV at tt
       (CI run of 1826a2c)
   * - L4
     - ``rst_n`` asserted late in p1 would clear ``valid`` inside the next
       stage's sample, and asserted in p2 it switches the bias during the
       amplification.
     - cosmetic, at the interface
     - ``valid`` falls at once with ``rst_n``, and the next stage qualifies
       ``valid`` with ``rst_n``.
     - the logic bench's reset test, not built yet (``signoff/pending``)

Review of the built stage
-------------------------

The stage as landed was reviewed by one fresh reviewer, who ran single benches
on the extracted OTA, and its layout by a second. G3, a fault in the
measurement, was found later. G1 and G3 are repaired here. G2 and K1 to K5
are left for the next piece of work, which revisits the OTA layout and the
datasheet once the sizes of both settings stand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A rail-to-rail packet (each input 40 mV from its rail, 2.5 FS at
       1.08 V) followed by -FS leaves the next sample 7.12 mV off at tt,
       5.49 mV at slow_hot and 8.29 mV at fast_cold (3.1 FS). Through the
       clipped hold the cascodes sit in triode and the fold nodes stay 125 to
       170 mV apart when S9 opens, and the pair's gate charge on x follows
       them through Cgd (``doc/notes/shock-recovery.md``).
     - breaks function after a large shock
     - S10, a PMOS 14 / 0.2 um (M19 in alp_ota) between the fold nodes,
       closed in p0. Shorting the outputs in p0 was not taken, because it
       would take the 0.8 V step out of every p2. The change had its own
       review (S1 to S6 below).
     - stage_sequence with the rail-to-rail packet (function_typical) at tt,
       1.60 mV; own row shock_function on stage_shock at slow_hot 1.88 mV and
       fast_cold 1.57 mV, all in the CI run of 1826a2c
   * - G2
     - When S8 opens, C3 freezes kT/C of about 148 uV differential at 27 C,
       which the hold loop moves onto the held output, against the 123.6 uV
       that the datasheet quotes for p2 alone.
     - a datasheet figure without its largest term
     - The datasheet gives the held-output noise beside the p2 figure.
     - not built yet: the datasheet of the next piece
   * - G3
     - Held errors read the input at the p1e crossing, in S3's turn-off
       kick: fast_cold's function read 1.43 mV, not 0.43 mV.
     - worst figures up to 16 % low
     - Input read 0.5 ns earlier.
     - ``tests/test_measure.py``; CI run of 1826a2c
   * - K1
     - The extracted netlist puts about 91 um2 of junction more on n1 and n2
       than their drawn strips.
     - degrades settling margin by about 2.5 ns
     - Find whether the area is drawn or bookkeeping, and end the rows on
       rails if it is drawn.
     - not built yet: the OTA layout's second round
   * - K2
     - Matched gates sit under unequal Metal3 trunks (49.9 % of M1's gate area
       against 42.0 % of M2's).
     - degrades matching on silicon
     - Route trunks beside the matched arrays or cover each pair alike.
     - not built yet: the OTA layout's second round
   * - K3
     - M9a and M10a, and M15 and M16, are point symmetric 24.5 and 55 um
       apart.
     - degrades matching, minor
     - Cross-couple them.
     - not built yet: the OTA layout's second round
   * - K4
     - Side-2 tracks always run next to the top gate line (outn 10.9 fF to
       vbpc against 18.6 fF for outp).
     - cosmetic
     - Mirror twin tracks about each row's centre line.
     - not built yet: the OTA layout's second round
   * - K5
     - A third of the area is empty beside narrow rows, and every Metal2
       track runs the full row.
     - cosmetic, area and settling
     - Trim the tracks and pack the narrow rows.
     - not built yet: the OTA layout's second round

Review of the fold-node switch
------------------------------

S10 went to a fresh reviewer with the specification and the changed plan
alone, before it was built. The reviewer worked by hand. Figures in the last
column are from the built switch, drawn and extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After S9 opens, xp and xn float until S4 and S5 close, and any charge
       that the rest of the p0b edge couples into them unequally stays in the
       sample, 0.42 mV per fF of difference at 1.08 V. About 3 fF would break
       the sample after a packet at fast_cold. The plan asked for symmetry
       towards the fold nodes instead.
     - degrades a margin, breaks function above about 3 fF
     - balb, the switch's gate pin, has its own trunk that comes in from the
       top and starts at the fold-source row, so it never passes the input
       pair.
     - extraction of alp_ota: no capacitance from balb to inp or inn is
       listed (the smallest listed in the block is 2 aF), 0.63 and 0.70 fF to
       n1 and n2 (``doc/notes/layout.md``); stage_step and stage_shock in CI
   * - S2
     - The switch divides the fold-node difference (about 310 ohm against
       the fold nodes' 2.6 kohm) rather than settling it within p0, so the
       width of p0 is not what sets the figure.
     - cosmetic, no margin moves
     - The mechanism is stated so in the shock note, with the changes that
       must rerun stage_shock (S10's size, the fold or cascode bias, the
       low-power bias, a p0 under about 0.5 ns).
     - ``doc/notes/shock-recovery.md``
   * - S3
     - The prototype had not been run at fast_hot at 1.08 V, slow_cold at
       1.32 V, with a packet of the other sign, or in the low-power setting.
     - coverage gap
     - Runs on the built switch, outside CI.
     - stage_shock: fast_hot at 1.08 V 2.31 mV, slow_cold at 1.32 V
       1.68 mV, the packet of the other sign 1.91 mV at tt and 2.64 mV at
       fast_cold, each from a scratch copy or ``--at vdd``, the input read
       at the p1e crossing (``doc/notes/shock-recovery.md``). The low-power
       setting was not run, because stage_shock is timed for the 10 MHz
       clock.
   * - S4
     - The plan's offset seeds were said to be at 27 C only while the table
       had 125 C columns.
     - cosmetic
     - The shock note gives both temperatures with the command.
     - ``doc/notes/shock-recovery.md``
   * - S5
     - The plan gave the open fault as 5.1 mV at tt against its own 7.12 mV.
     - cosmetic
     - 7.12 mV is used throughout.
     - ``doc/notes/shock-recovery.md``
   * - S6
     - The instance gave equal drain and source areas for a two-finger
       device.
     - cosmetic
     - n1 is the middle strip (2.66 um2, 14.76 um)
       and n2 the two end strips (4.76 um2, 29.36 um), as extracted.
     - LVS of alp_ota (``signoff run signoff/alpfold_ota.toml``)
