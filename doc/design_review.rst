Design review
=============

Every finding of the plan's design review (R1 to R13), of the second review of the plan (cases 1 to 3), of
the review of release 1 (F1 to F7), of the review of the revised plan (P1 to P5), of the review of releases 2
and 3 (G1 to G6), of the review of the plan for releases 4 to 6 (H1 to H10), of the review of the
calibration's design (C1 to C9) and filed against release 5 (S1 on), with the failing case, its severity,
what was done and the test or run that answers it. Figures quoted in the status column come from the run
named in the README's table of results unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R1
     - The pre-set table was in logic levels while the drivers invert: at tt, +0.1 V held +0.4 V and read
       1365 against 853.
     - serious
     - Table in bottom-plate levels; the logic drives DP = ~BP and DN = ~BN.
     - ``static``, both polarities, every corner
     - closed
   * - R2
     - No termination can cancel Cp (20 to 40 fF against a 6 to 12 fF unit): 1.4 to 1.8 LSB of gain error at
       +-0.88 V.
     - serious
     - Fixed digital gain G = alpha in the logic (case 3 corrects the plan's 1/alpha), from the extracted tt
       Cp/C_T; C_T = 6.15 pF.
     - ``cp`` (alpha and gain_spread, every corner); ``static``
     - closed: G = 0.99246, the middle of the extracted alphas; gain_spread at most 0.99 LSB over the
       corners and 1.12 LSB over the crossings
   * - R3
     - Pre-set settling has two poles, driver and switch: 1.6 to 2.6 LSB of polarity-signed residue at ss_cold.
     - serious
     - Driver tau and Ron (C_T + Cp) each at most 3 ns at the worst corner.
     - ``driver`` (row driver_tau), ``switch`` (switch_ron, switch_kick), ``ramp`` and ``static`` at ss_hot
       and ss_cold
     - closed
   * - R4
     - A ramp that stops at +-0.3 V caps the residue at 0.6 V, so the row could not fail.
     - serious
     - Full-slope ramps from 100 ns before the polarity comparison to 30 ns after sampling.
     - ``ramp``, every corner; with F3's crossings the worst case is now inside the sweep
     - closed; no planted fault aims at this row
   * - R5
     - .noise at a DC point with the clock high sees discharged integration nodes and a latched latch.
     - serious
     - First stage held at mid-integration, .noise weighted over the integration window (case 1).
     - ``cmp_noise`` (extracted, ss_hot); ``scurve`` (row noise_method)
     - closed
   * - R6
     - The first conversion after reset was VALID with empty boost capacitors.
     - serious
     - Reset state is hold; VALID low for the first conversion; start-up bench from VDD = 0.
     - ``startup`` at tt, ss_hot, ss_cold (rows startup, startup_valid, startup_boost) and the planted fault
       first_conversion_valid (see F4, P2); the Icarus reset test in ``logic`` (row logic_reset), RST_N low
       from time 0 and in mid-conversion
     - closed
   * - R7
     - Ron budgeted at ss_cold, but ss_hot is worse at Vgs = 1.4 V: about 600 ohm and 2 LSB of residue.
     - moderate
     - Ron at the worse of ss_hot and ss_cold, at VIN = 1.25 V.
     - ``switch`` (row switch_ron), every corner and the crossings; ``switch_ron_drawn`` on the extracted cell
     - closed
   * - R8
     - Decisions captured on the comparator's resetting edge: a race that d_cosim cannot lose.
     - serious
     - SR latch at the comparator output; the flow's SDC constrains the comparator loop.
     - ``cmp_speed`` with the latch; ``flow`` (flow/constraint.sdc: CMPCLK output delay, CMPP and CMPN input
       delays of 1.57 and 6.10 ns from cmp_speed; four slack rows)
     - closed
   * - R9
     - Bootstrap stress at the start of track: the switch's gate to drain reached 2.7 to 3 V at ff_cold.
     - serious
     - Every device held to 1.98 V, steady or at track start, with full-scale steps and 10% over-range.
     - ``stress`` at ff_hot and ff_cold (row switch_stress)
     - open: 2.000 V at ff_hot on the drawn switch after three recorded attempts (doc/failures.md), in
       signoff/pending
   * - R10
     - The driver's pfet_01v8 pull-up on VREFP is near threshold at ss_cold.
     - serious
     - Low-threshold devices with the PMOS well on VREFP and the NMOS body on VREFN.
     - ``driver`` at every corner and the crossings
     - closed
   * - R11
     - Offset and input capacitance budgets contradicted each other; the kit's voff slope was ignored.
     - moderate
     - Pair sized from both slopes; its input capacitance goes into Cp, which G corrects.
     - ``cmp_offset``, 30 samples at five corners
     - closed
   * - R12
     - CI time: 1,500 model parses for the offset search, 40 to 125 minutes of transients.
     - minor
     - Offset bisected inside one run; static inputs in one transient; CI time reported.
     - CI's total time in the README
     - closed
   * - R13
     - The noise formula used VDD as the integration swing; a double tail swings about VDD - Vthn.
     - minor
     - Formula with the first stage's swing.
     - ``cmp_noise`` against the hand estimate in doc/comparator.md
     - closed
   * - case 1
     - Integrating .noise from 1/T up reads an integration's noise about 4.4 times low.
     - serious
     - The input-referred density is weighted with sinc^2 over the measured T (e^2/(2T) for white noise).
     - ``cmp_noise``; ``scurve`` with an injected noise of known density (row noise_method, ss_hot); the fit
       has known-answer tests (tests/scurve_fit_test.tcl)
     - closed
   * - case 2
     - The pre-set kick (150 mV a side, 29 ns before the end of sampling) settles through the source too, and
       no source limit was stated.
     - moderate
     - At most 100 ohm a side in the datasheet; every whole-ADC bench drives through it.
     - ``switch`` (row switch_kick)
     - closed
   * - case 3
     - G = 1/alpha doubles the gain error, and with G < 1 the codes 0 and 1535 become unreachable.
     - serious
     - G = alpha; saturation detected before scaling.
     - ``static`` (row overrange, every corner)
     - closed
   * - F1
     - The search reached only +-768 alpha LSB: codes 1 to 6 and 1530 to 1534 never occurred and inputs between
       0.892 and 0.9 V read up to 7 LSB wrong (tt).
     - serious
     - Range shift of 280.5 LSB: bits 4 and 3 and a 1u unit move with the MSB half in the pre-set, so the
       search reaches alpha (768 + 24.5) LSB.
     - ``cp`` (row reach, every corner and the crossings); ``static`` at +-763 LSB (rows range_ends at tt and
       range_ends_corners)
     - closed: reach at least 785.6 LSB; range_ends 0 LSB at tt and 2 LSB at worst
   * - F2
     - gain_spread was checked only with the MIM and MOS corners moving together: ss transistors with cap_low
       gave 1.41 LSB.
     - minor
     - Part of the crossings.
     - ``make crossings`` (ss_rc_low and ff_rc_high), doc/crossings.md
     - closed: C_T 6.15 to 8.0 pF and G centred on the spread; 1.12 LSB at the worst crossing
       (doc/crossings.md)
   * - F3
     - The ramp's crossings missed the worst case, a crossing just after the decision instant: 466 mV at tt
       against the bench's 398 mV.
     - serious
     - Six crossings over 0.25 to 1.5 times the comparator's decision time at the corner, both slopes.
     - ``ramp``, every corner
     - closed: 505 mV at worst (ss_cold), against 600 mV
   * - F4
     - The start-up bench could not fail: reset held SMP low during the ramp, so the boost capacitors were full.
     - serious
     - RST_N released while VDD rises (at 60%); figures for VALID pulses in the first conversion, every
       VALID-flagged code, and the boost voltage at the first VALID-flagged track.
     - ``startup`` at tt, ss_hot, ss_cold; fault first_conversion_valid
     - closed: no VALID pulse in the first conversion, every VALID-flagged code within 1 LSB, boost
       capacitors at 1.0 VDD; the planted patch fails startup_valid
   * - F5
     - A VCVS and a trrandom source stood in the product's top netlist.
     - minor
     - The noise injection lives in the ramp bench's own copy of the top (benches/ramp.tcl).
     - ``ramp``; spice/outsar_adc.spice holds no ideal element
     - closed
   * - F6
     - analog_uw credited the power that VREFN absorbs: the total read 24 to 56% low.
     - minor
     - Each source's delivered power, none credited for one that absorbs; VREFP and VREFN currents printed.
     - ``power`` at tt
     - closed: 17.9 uW delivered at tt (VDD 10.6 uW, VREFP 7.3 uW at 6.6 uA; VREFN absorbs 6.6 uA)
   * - F7
     - The xschem leaves were devices in a grid joined only by labels.
     - serious (for a reader)
     - Every leaf redrawn with wires, with a symbol and a picture.
     - netgen and a byte comparison of old and new netlists (doc/schematics.md)
     - closed: all four netlists identical
   * - P1
     - Codes at +-765 LSB held to 2 LSB could not see a short range (tt with no fix reads 2 LSB there).
     - serious
     - The reach figure and codes at +-763 LSB.
     - ``cp`` (reach), ``static`` (range_ends, range_ends_corners)
     - as F1
   * - P2
     - F4's first fix still could not fail: the first VALID code comes a whole conversion after reset.
     - serious
     - The three start-up figures and a planted logic patch that flags conversion 1 VALID.
     - ``startup``; fault first_conversion_valid (fails startup_valid)
     - as F4
   * - P3
     - Leaves alone read alpha 0.9958 against 0.9926, so a model from them is 2.4 LSB off at +-0.88 V.
     - serious
     - The model bench takes weights and Cp through the whole top in its hold state.
     - ``model`` at every corner (row model_agreement, the eight static inputs against the whole ADC)
     - closed
   * - P4
     - With G < 1 code 768 was twice as wide (x = -1 and x = 0 both gave 768).
     - minor
     - The shift ends in half a LSB, so no threshold sits at zero; the doubled codes are now 768 -+ 58, 175,
       ... (doc/sar_logic.md, Expected DNL pattern).
     - ``logic`` (row logic_bench): every boundary from code 760 to 776, the doubled codes 710 and 826 measured
       twice as wide
     - closed
   * - P5
     - The x1 model could not share the RTL: +0.1 V gave 1107 against 853.
     - minor
     - A compensation-enable input in the logic, tied on in the top.
     - ``logic`` with COMP_EN on and off; ``model`` (stretch row sndr_gain, x1 through the shared RTL)
     - closed
   * - G1
     - SNDR and SFDR were never taken over the array's mismatch, and the plan's MIM matching was six times better
       than the kit's (2.8%/sqrt(um^2)): 40 arrays at tt read 59.9 to 61.3 dB and SFDR 69.1 to 74.7 dB.
     - serious
     - Release 5: weights measured at fixed seeds with the kit's mismatch, and a foreground calibration.
     - the model bench over fixed-seed arrays before and after calibration (release 5)
     - closed: before calibration the worst of 20 arrays reads 64.2 to 64.6 dB SFDR of D; after it DF/2 reads
       61.86 dB SNDR and 77.80 dB SFDR at the worst corner (ss_hot), rows cal_sndr and cal_sfdr, with the model's
       128 repeats
   * - G2
     - The fixed digital gain rounds a second time: 1.6 dB of SNDR and an SFDR near 73 dB from the doubled codes.
     - serious
     - DF[11:0], the scaled value rounded to half a LSB, beside an unchanged D (H1 replaced the one extra bit).
     - ``model_fine`` at every corner (rows sndr_fine, stretch sfdr_fine); ``logic`` checks DF
     - closed: DF/2 62.07 dB worst (ff_hot) against D's 60.87; SFDR of DF/2 80.63 dB worst
   * - G3
     - The logic drew 76 of the 94 uW with every flop clocked at 16 MHz, and its activity run counted no glitches.
     - serious
     - Registers clocked by when each bit changes (kit clock gates), the arithmetic fed from a copy of the
       decisions, the clock tree left to the gates; activity from a gate-level run with the routed delays.
     - ``power`` at tt (row logic_power); ``flow`` (timing rows, every gate's checks)
     - open: 32.1 uW at tt with glitches counted (76.1 in release 3 without), row limit 25 uW; on signoff/pending with four recorded attempts
   * - G4
     - The same input converts differently after a different previous input (tt: -895.7 mV reads 4 after 0 V
       and 5 after +352 mV).
     - minor
     - Release 5 or later: find what carries across the track; the comparator's systematic offset over the
       conversion's common modes.
     - memory row (not built)
     - open (a later release)
   * - G5
     - The model's switch error is a DC table: the lag on a 490 kHz sine is not in it, and the model was never
       compared with transistors on a moving input.
     - minor
     - 24 samples of the sine on transistors against the model's codes for the same sampling instants. The
       first run read 5 LSB at tt: the switch opens 2.6 to 2.8 ns after the CLK edge, less 0.6 to 1.0 ns
       that the bottom-plate lines' lag takes back. The model now holds a moving input at
       vin + (aperture(vin) - line_lag) dvin/dt, both characterised at each corner.
     - ``sine`` (row sine_agreement), every corner
     - closed: 1 LSB at every corner (signoff sim of the sine bench at each corner, not yet a release run)
   * - G6
     - In x1 the saturation codes 256 and 1279 left codes 257 to 261 and 1275 to 1278 never occurring, and
       inputs from 0.595 to 0.6 V read up to 3 LSB wrong.
     - serious
     - The x1 ends are the arithmetic's own values at c = 0 and 1023 (261 and 1276); the x1 range is stated as
       the search's reach at the lowest alpha (+-0.593 V).
     - ``static_x1`` (rows x1_ends, x1_ends_corners, x1_clip); ``logic`` across both x1 ends
     - closed: ends 0 LSB at tt and 1 LSB worst, +-0.7 V reads 261 and 1276 exactly at every corner
   * - H1
     - One extra bit puts the fine value a quarter LSB off near mid-scale (inputs of -1, 0, +1, +2 LSB read
       767.25, 768.25, 768.75, 769.75).
     - serious
     - DF, rounded to half a LSB with levels on whole and half codes.
     - ``logic``: DF against the raw bin middles on 0.1 LSB ramps over +-40 LSB in both ranges;
       ``model_fine`` at -40 dBFS
     - closed: DF/2 equals D wherever the scaled middles fall on whole codes (the -40 dBFS sine reads the same
       SNDR on both)
   * - H2
     - Delaying MT2 past FN and FP lets the latch decide on its own offset.
     - serious
     - MT2 from a detector on FN and FP was tried and failed at ss_cold (energy attempt 4); the offset at 1.1 V
       common mode needed MT1 at L=0.6 (7.96 to 4.82 mV at ss_cold).
     - ``cmp_offset`` at 0.6 and 1.1 V common mode at ss_cold and ff_cold (row comparator_offset_cm);
       ``cmp_speed`` at every corner; cmp_energy at tt
     - offset closed: 4.82 mV worst (ss_cold, 1.1 V); energy open: 0.882 pJ at tt, out of reach with five records
   * - H3
     - Gating whole register groups cannot reach 15 uW: the DAC words change in 12 of 16 cycles.
     - serious
     - Gates by when each bit changes (a gate a DAC bit pair), the copy register, a per-group estimate first
       (doc/sar_logic.md); row 25 uW.
     - ``power`` at tt with OpenSTA's split
     - as G3
   * - H4
     - The calibration's averages are pulled toward the nearest code by the small noise.
     - serious
     - Half of each measurement with the shift's half-LSB unit set, half with a quarter cell (C2), and a
       stepped ruler (C1).
     - ``cal_bias`` (row cal_bias) at ff_cold
     - closed: bias_lsb 0.0187 LSB at ff_cold (limit 0.02), with the quarter-LSB phases and the ruler of
       C1 and C2
   * - H5
     - A transistor calibration check has no dither, and with injected noise it does not fit in CI.
     - serious
     - Two noiseless repeats of every calibration state against the model (C8); the run with noise a make
       target.
     - ``cal_agreement`` (row cal_agreement); ``make cal-transistors``
     - closed: cal_agreement 1 LSB at tt (conversion 1 alone differs); the noisy record (make
       cal-transistors, 8 repeats, 96 conversions, 19 minutes) has every word within 1.4 standard deviations
       of the model's over 20 noise seeds. The full 1024 repeats (about 40 hours of one core) were not run
   * - H6
     - In x1 the raw middles fell on half codes, so 768 covered two LSB (+1.0 mV read 768 against 769).
     - minor
     - In x1 the P side's shift unit alone is pre-set in track and reset after sampling; the arithmetic adds
       its half LSB back.
     - ``static_x1`` inputs of +-0.3, +-0.9 and +-1.5 LSB; ``logic``: 768 one raw bin wide in x1, the x1
       doubled codes
     - closed: the six inputs within 1 LSB at every corner; logic_bench 0 failures
   * - H7
     - With calibration, fixed x1 end codes are no longer the last reachable; the shift's words must not be
       added in x1.
     - minor
     - The x1 ends are the arithmetic's own values (release 4); the words' part is release 5's.
     - ``static_x1`` (x1_clip); ``logic`` with words at their limits (release 5)
     - closed: the shift's words only in x1.5; ``logic`` checks every x1 code with the words at their limits
   * - H8
     - A fine bit held low at saturation makes the fine value drop at the top clip.
     - minor
     - DF clips at 0 and 3070 and stays monotonic.
     - ``logic``: through both DF clips in x1.5 and across both x1 ends, DF never falling
     - closed: logic_bench 0 failures
   * - H9
     - A latch-and-AND gate enabled in the change cycles is one cycle late for falling-edge registers.
     - minor
     - Falling-edge groups use an OR gate whose enable is decoded from rising-edge registers, so it changes
       only while CLK is high.
     - ``logic`` in both ranges (a copy with the MSB gate made an AND fails it); ``flow`` gating checks at
       both corners
     - closed: logic_bench 0 failures; every gate checked, gating hold slack 1.381 ns (slow) and 0.250 ns (fast)
   * - H10
     - Re-centring G after the array is drawn cannot restore the reach if Cp grows.
     - minor
     - Release 6: a Cp budget for the drawn wiring, checked before G is re-centred.
     - ``cp`` reach on the extracted top (release 6)
     - open (release 6)

Review of the calibration's design
----------------------------------

One reader, who had no part in it, read the calibration's sequence, count and arithmetic in
doc/sar_logic.md, the logic, the model and the array before the calibration was built. Nothing of the
analog design was simulated; the cases come from arithmetic and short scripts over 40 arrays drawn from the
kit's MIM matching, with the comparator offset stepped over +-4 LSB and the exact mean code of each
threshold. Every finding changed the design before the logic was built.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - C1
     - Bits 5 to 0 are not an even ruler where the residue lands: with N's bit 5 at 32.1 LSB and bit 4 at
       15.9 LSB (all else exact) codes 63 and 64 are 1.1 LSB wide, and the words read up to -0.43 LSB
       (E1p) where they should read 0; over 40 arrays the worst E1p error reaches 0.69 LSB.
     - serious
     - Each pair's X and R both set k LSB on bits 4 to 0 of the side not measured in A and clear them in B,
       k stepping 0 to 31 over the pairs, so each difference averages over 32 codes.
     - ``model_cal``: calibration on the fixed-seed arrays; the bias figure
     - closed: word errors over 20 arrays 0.02 to 0.05 LSB rms at tt; bias_lsb 0.0187 LSB
   * - C2
     - The half-LSB dither cancels only the first harmonic of the pull. At 0.18 mV of noise, an offset of
       -0.125 LSB and a true step of 1.25 LSB the average reads 1.296; E1p is off by up to 0.10 LSB even
       with an exact ruler.
     - serious
     - A switched 0.5u quarter cell is taken out of the P side's 2u termination (C_T unchanged, the N side's
       stays on VREFN): the pairs step through dither offsets of 0, 1/2, 1/4 and 3/4 LSB.
     - the bias figure at the quietest corner, offset stepped in quarter LSB
     - closed: bias_lsb 0.0187 LSB at ff_cold with the four dither phases
   * - C3
     - At 128 repeats the noise alone leaves E1p and E1n at 0.08 to 0.10 LSB rms (five differences in the
       chain) against the 0.05 LSB that the study needed.
     - serious
     - CAL_REPEAT = 1024 pairs: 12 288 conversions, 12.3 ms.
     - ``model_cal`` over 20 arrays a corner
     - closed in the logic (1024 repeats); model_cal calibrates with the model's default of 128 repeats and still
       meets cal_sfdr (77.80 dB) and cal_sndr (61.86 dB) at the worst corner
   * - C4
     - Words in 1/64 LSB rounded half up bias every word up by up to 1/128 LSB, and E1p, a sum of five, by up
       to +0.039 LSB; the accumulator's width was not stated.
     - minor
     - Words in 1/256 LSB, 12 bits; the accumulator is 19 bits at 1024 repeats (stated in doc/sar_logic.md).
     - ``logic`` with words at their limits
     - closed: ``logic`` checks the words' rounding at 1024 pairs with noise
   * - C5
     - A set at the fall of cycle 3 leaves up to 6e-5 of its kick unsettled on X but not on R: +0.016 and
       +0.032 LSB on E1p and E1n through the chain, and the MSB halves' unequal drivers would not cancel on
       transistors.
     - minor
     - A is set at the fall of cycle 0, three cycles before sampling ends; the model leaves a kick unsettled
       only when the DAC moved within a cycle of the end of sampling.
     - ``model_cal``; ``cal_agreement`` on transistors
     - closed: model word means within the spread of 20 noise seeds; cal_agreement 1 LSB
   * - C6
     - BUSY rises at the start of the first X's track: a system that shorts its inputs on BUSY samples its
       signal in the first conversions, and with +0.1 V there e_P6, e_P7 and E1p come out 0.48 LSB high with
       nothing flagged.
     - minor
     - The datasheet requires the inputs held together from CAL's rise until BUSY falls. No flag: the IP has
       no status output for it, and a saturated code cannot be told from a large offset in one pair.
     - none; a datasheet condition
     - stands as a datasheet condition
   * - C7
     - The control rules contradicted each other for CAL held high through reset, and CAL raised again
       during a calibration was not defined.
     - minor
     - CAL's history flop resets to 0 and loads only from the second conversion after reset on; CAL raised
       again during a calibration is ignored.
     - ``logic``: CAL through reset, CAL during a calibration
     - closed: ``logic`` runs both cases
   * - C8
     - With one repeat only pair 0 runs, so the dithered states never run on transistors; and a noiseless R
       sits 0.008 LSB from a threshold, so a code-by-code match turns on microvolts.
     - minor
     - The transistor run uses two repeats (24 conversions) and a 0.35 mV differential input.
     - ``cal_agreement`` at tt
     - closed: cal_agreement 1 LSB at tt
   * - C9
     - "Rounded as before" was undefined: the narrow form of release 4 has no input for a fractional
       correction.
     - minor
     - The arithmetic is written out: 256 x = 128 m2 + corr, scaled by GAIN_Q, rounded half up once for D
       and once for DF.
     - ``logic``: D and DF against G (m + corr) with words at their limits, both ranges
     - closed: ``logic`` checks D and DF against G (m + corr) for every raw bin with the words at their limits

Findings filed against release 5
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - S1
     - The top's d_cosim logic calibrated with 128 repeats: BUSY lasted 1536 conversions, not 12 288.
     - minor
     - The wrapper takes outsar_sar's own repeat count.
     - ``cal_busy`` (row cal_busy_conversions)
     - closed: 12 288 at tt
   * - S2
     - Documents gave 1 LSB static error at every corner; a filed run read 2 LSB at the fast corners, not
       rerun.
     - minor
     - Narrowed to the eight inputs converted once; gain and rounding can add 2 LSB.
     - none: documents only
     - closed
