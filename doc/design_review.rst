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
     - ota_open at every corner (gain_db, aux_rest_ua); stage_offset at 125 C
       (run, not met, see 13 and 17)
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
     - stage_step at slow_cold (xcm_v); the headroom table of the datasheet
       (not written yet, pending)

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
     - stage_offset (offset_mv, offset_p2_mv, offset_held_mv). The case holds.
       At tt the held reading has 3.08 mV of sigma against 1.16 mV before p2e
       falls, so the row is pending.
   * - 14
     - The model has constant gain, so its THD cannot show the static
       distortion of the OTA or the signal-dependent resistance of S1.
     - the THD row cannot fail
     - The model, when it is built, takes an output-dependent gain and the
       signal-dependent resistance of S1 from block runs, and its harmonics
       are checked once against a short coherent tone on the transistors.
     - not built yet; the model and its bench are pending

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
     - S4 and S5 open on p2e with S8, and a second p0 pulse clears x in the
       gap from p2 to p1.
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
     - not fixed yet
     - stage_offset (offset_mv), pending
