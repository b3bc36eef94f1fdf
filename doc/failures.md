# Design failures

## outsar_bootstrap: textbook sizing over-stressed the switch at the start of track (R9)
- What failed: first cut (Abo and Gray topology; M4 W=1, M1 W=2 on SMPB, no capacitor on BB), stress.sp at
  ff_cold: |Vgd| of the sampling switch 2.75 V; BB and X 0.5 V below VSS (forward-biased junctions), M9 Vds 2.5 V.
- Cause: BB and the gate rose to VIN and VIN + 0.95 VDD in about 0.3 ns, while the 6.2 pF top plate, still at
  the previous sample, needs about 1 ns. The gate's charge came out of the floating boost capacitor, so BB
  (only parasitics) was dragged below VSS.
- Fix: 0.21 pF MIM from BB to VSS and a weak M4 (W=0.42 L=1), so BB and the gate rise slower than VOUT
  (switch |Vgd| 1.96 V); M1 gated by NAND(SMP, N7) so it holds BB until the gate is up; M6 weak and M7 wide
  so N7 stays near VDD - Vt while the gate falls.

## outsar_bootstrap: a slow local inverter kicked its own output 0.17 to 0.29 V past the rails
- What failed: delaying M1 with a weak long-channel inverter pull-down (W=0.42 L=2).
- Cause: channel charge of the inverter's devices, driven by the 0.2 ns SMP edge, dumped into a node that
  the weak device could not hold.
- Fix: self-timed NAND instead of a delay; a small inverter with a 35 fF MOS capacitor on SMPB.
  What is left: NG1 and X still go 60 to 100 mV past the rails at SMP edges (see doc/bootstrap.md).

## outsar_comparator: energy 1.3 pJ a decision in the first cut
- What: cmp_speed at tt read 1.29 pJ (limit of the budget 0.5 pJ).
- Cause: two things. The bench's kickback instance was on the same VDD source as the measured one; and the
  second-stage tail MT2 (W=4) drove a large crowbar current through the latch PMOS and MR1/MR2 while FN/FP
  were still falling (0.55 pC of 2.2 pC over four decisions).
- Fix: kickback instance on its own supply; MT2 W=0.5; a wider, moderate-inversion input pair (W=12 L=0.5)
  so that less integration capacitance meets the noise budget. 0.475 pJ at tt.

## outsar_comparator: offset sigma 4.6 mV with a weak second-stage tail
- What: cmp_offset at tt, 30 seeds: sigma 4.57 mV, over the 4.5 mV budget, with the input pair alone at 3.15 mV.
- Cause: with MT2 weak, the latch PMOS run at low overdrive when the latch takes over, so their mismatch
  reaches the input with a sensitivity of 0.20 mV/mV (measured with a 10 mV source in series with one gate).
- Fix: MR1/MR2 W=1 to W=2 (lvt, L=0.5): sensitivity 0.146, sigma 3.82 mV.

## outsar_comparator: longer latch PMOS too slow at ss_cold
- What: latch PMOS L=0.5 or L=1 (to cut their mismatch) gave 18 ns decisions, or wrong decisions, at ss_cold.
- Cause: pfet_01v8 near threshold at 1.55 V and -40 C with a long channel.
- Fix: kept L=0.15 and cut the share through MR instead (entry above).

## outsar_comparator benches: ngspice "timestep too small" at tstep 20 ps
- What: cmp_speed aborted at the second falling CLK edge (103.75 ns) with tstep 20 ps, at every corner and
  with either input source; 10 ps, 50 ps or a 50 ps tmax ran clean.
- Cause: not found in the circuit (the node voltages before the edge are settled); it moves with the edge time.
- Fix: tran 10p in cmp_speed; cmp_offset uses 20p with a 98 ns window that ends before the second fall.

## outsar_comparator benches: mismatch not enabled by `.param mc_mm_switch=1` before `.lib`
- What: seeded runs gave identical matched devices.
- Cause: the kit's `.lib tt` section sets MC_MM_SWITCH=0 itself; the later definition wins.
- Fix: in my wrappers the `.param mc_mm_switch=1` line comes after the `.lib` line.

## outsar_dac_driver: NMOS overdrive 0.27 V at ss_cold with the body on VSS
- What: a hand check of nfet_01v8_lvt (W=4, L=0.15, source at VREFN = 0.5 V, gate at 1.55 V) at ss, -40 C
  read Vth = 0.77 V: 0.27 V of overdrive, under the 0.3 V of design review R10.
- Cause: body effect: the source sits 0.5 V above a body on VSS.
- Fix: the NMOS body on VREFN, in an isolated p-well (deep n-well in layout), as the PMOS n-well sits on VREFP:
  Vth 0.71 V and 0.34 V of overdrive at ss, -40 C (the same hand check); `driver` then reads tau 1.99 ns at the worst corner (ss_hot), budget 3 ns.

## outsar_sar in d_cosim: a 34-bit output vector aliases its top bits
- What: in the logic's first ngspice smoke test SMP and CMPCLK never appeared and DP9 read SMP | CMPCLK | DP9.
- Cause: ngspice 45's Verilator shim shifts outputs in 32 bits, so bits 32 and up alias onto the low bits.
- Fix: the wrapper (rtl/outsar_sar_cosim.v) has two 17-bit output vectors; the node order in the top netlist
  is unchanged. Also: comments that begin with the word Verilator are read as directives (reworded), and a
  library that fails to load is only a warning in d_cosim (the benches' figures then go missing and fail).

## outsar_sar: codes half a LSB low on average
- What: the logic's scratch Icarus test with an ideal DAC read code - (768 + Vin/LSB) from -1.44 to +0.49 LSB.
- Cause: the comparator makes c a floor of the held input; rounding G c leaves the half-LSB bias.
- Fix: the logic scales the middle of the bin, G (c + 1/2 + 512p - 768): -0.99 to +0.94 LSB in the same test.

## outsar_sar: a gain error of 1 LSB at +-0.88 V from a guessed Cp
- What: the first whole-ADC static run at tt read codes one LSB inside at both ends (19 for 18, 1517 for 1518).
- Cause: G was set from a guessed Cp of 60 fF; the tt schematic has 45.85 fF.
- Fix: the top-plate bench (benches/cp.sp) measures Cp and alpha at each corner; GAIN_Q = 32525 from its tt run,
  and its gain_spread row holds every corner's alpha to the budget.

## Whole-ADC benches: ngspice stalled at 187.5 ns with the comparator noise source in the top netlist
- What: "Timestep too small ... trouble with node v.xadc.vncmp#branch" at 187.5 ns, even with the noise at 0
  and even behind an RC filter.
- Cause: the TRRANDOM source's time points (40 ns + k 62.5 ns) landed next to the clock edge's at 187.5 ns; two
  nearly coincident breakpoints drove the step to 2.5e-22 s.
- Fix: draws at 40.123 ns + k 62.5 ns (still while the comparator is in reset), rounded to a 1 ns edge by an
  RC and put in series with the comparator input by a VCVS.

## Whole-ADC benches: comparison operators in ngspice control lines
- What: the static bench's code decode failed with "ambiguous output redirect".
- Cause: in a .control block, > and < are output and input redirections.
- Fix: gt, lt and le in every control expression.

## outsar_bootstrap R9 stress, attempt 1: short M8 and no MI5 let BB go 0.47 V past the rail
- What: NG1 = NOT(N7) gated by SMP (MI5 removed), MIM caps on NG1 (5x5 um) and X (4x4 um, to VDD), PMOS cap on
  SMPB, strong hold pull-down M6C/M6B (W=4, gates SMPB/NG1), M1 W=8, M8 L=0.15, MC 4x4 um. stress.sp ff_hot
  (signoff sim): vmax_v 2.050 V, junction forward bias 0.47 V.
- Cause: with a short M8, M3 opens before M1 holds BB, so the gate charge drags BB and X past the rails.
- Fix: M8 back to L=1 and MC back to 2x2 um (attempt 2).

## outsar_bootstrap R9 stress, attempt 2: 1.9985 V at ff_hot, 2.113 V at ff_cold
- What: attempt 1 with M8 L=1 and MC 2x2 um. stress.sp (signoff sim): vmax_v 1.9985 V at ff_hot (was 2.081),
  2.113 V at ff_cold (was 2.077); vfwd_v 0.255 V (was 0.14). Schematic not kept (the original is back in
  xschem/); the copy is build/scratch/bootstrap/attempt2.sch.
- Cause at ff_cold: MI3 (W=0.42), the only pull-up on NG1 now, barely conducts at -40 C until N7 is well
  down, so M1 comes on late. G falls while BB is still at VIN, and BT - G (M2, M3) reaches 2.11 V. NS also floats
  at -0.09 V in hold (kicked by MI6 at the SMP fall, no leakage at -40 C): MI4 |Vds| 2.07 V. CN 3x3 um instead
  of 5x5 did not help (2.108 V, scratch).
- At ff_hot what remains is 2 to 18 mV past VDD on nodes resting at a rail (X, BB, G, SMPB, NG1). The limit
  equals VDD at the fast corners, so any node at a rail kicked outward by a fraction of a mV fails the row.
- Fix not found in the time. Next: a wider or separately timed NG1 pull-up at hold start (M1 on as G passes
  about VDD), a keeper on NS, then the rail-resting nodes.

## outsar_comparator: offset sigma 6.43 mV at ss_cold, attempt 1 (energy over at tt)
- What: MT1 W=1 to 0.42, MT2 W=0.5 to 0.75, CFN/CFP 2.2x2.2 to 1x1 um. cmp_offset met the 4.5 mV budget at
  every corner (worst 4.12 mV, ss_cold), but cmp_speed e_pj at tt read 0.504 pJ (limit 0.5).
- Cause: the stronger MT2 and the slower first stage both lengthen and raise the crowbar from MT2 through the
  latch PMOS and MR1/MR2, more than the smaller MIM saved.
- Fix: remove CFN/CFP (attempt 2).

## outsar_comparator: offset sigma, attempt 2 (ss_cold 4.59 mV)
- What: attempt 1 without CFN/CFP: e_pj 0.465 pJ at tt, but offset sigma 4.59 mV at ss_cold (tt 3.98, ss_hot
  4.37, ff_hot 3.80, ff_cold 3.74).
- Cause: less FN/FP capacitance makes the first stage faster against the second, and the latch PMOS
  sensitivity at ss_cold rose from 0.104 to 0.113.
- Fix: MT2 W=0.75 to 0.85 (sensitivity 0.104 again): 4.43 mV at ss_cold, 0.479 pJ at tt. This is the current
  version; it meets the budget, by 0.07 mV at ss_cold on these 30 seeds.

## outsar_bootstrap R9 stress, attempt 3: 1.9959 V at ff_hot, 1.9930 V at ff_cold (kept, limit still not met)
- What: starting from attempt 2, the hold start was put in a fixed order: BB first, with M3 held on, then G.
  MI5 (L=0.5, gate SMP) turns M1 on early. M8 and M9 take their gate from SMPD, a second local inverter
  (MI7, MI8, CD 4 x 4 um), so X stays on BB until BB is down. M6C's gate moves to X (M6C and M6B W=2), and M6
  goes to W=1, L=0.15. Also M8P (PMOS, gate SMPB), so X follows BB above VDD - Vt in track. stress.sp (signoff
  sim): 1.9959 V at ff_hot, 1.9930 V at ff_cold (committed first cut: 2.081 and 2.077). Every switch row is
  met at tt, ss_hot, ss_cold and ff_hot, with toff 4.71 ns at ss_cold.
- Cause of what is left: separate 5 to 16 mV excursions past the rails: BB -40 mV at track start (M1), NG1 and
  N7 at the SMP edges (MI3, MI4, M6B), X lagging BB in track (M3), SMPD and SMPB (MI7, MI8).
- Dead ends: MI5 L=0.15 (BB fell before X: M4 2.54 V); an NMOS from X to BB with its gate on G (M9 drove BB to
  1.49 V at hold start); M9 L=1 (the SMP edge kicked X to 2.03 V); a stronger M6 with a late MI5 (G fell
  before BB: 2.20 V); an LVT PMOS for M8P (no model bin at L=0.15); MCP 2 x 2 um (SMPB faster, G before BB).
- Fix not found in the time. Next: BB's undershoot at track start (M1 gate timing against M3's opening), a
  slower SMP edge on MI5 and MI6, and a keeper on NS. stress.sp also needs the probe lines for the new devices
  and for M8 and M9, which are now gated by SMPD (doc/bootstrap.md, Attempt 3).


## Static bench: eight inputs that missed a crossed pair of DAC bits
- What: the planted fault tests/faults/dac_bits_crossed.patch (N-side bits 6 and 5 wired to each other's
  capacitors) left every code of the static bench right; signoff's fault check reported it as not caught.
- Cause: the search absorbs such a swap for about half of all inputs (a hand model of the SAR with the swapped
  weights: 762 of 1521 input codes come out wrong), and the first eight inputs (-750, -530, -260, -9, 7, 255,
  520, 750 LSB) all fell in the other half. The same set missed the swap of bits 5 and 4, on either side.
- Fix: the bench's inputs are chosen for bit coverage: both ends, both signs next to zero, and inputs whose held
  residues are alternating bit patterns on both polarities (-750, -426, -171, -9, 7, 170, 426, 750 LSB). In the
  hand model this set shows every swap of two adjacent bits on either side. The fault itself is unchanged.

## Release 1's search fell short of the range ends (review of release 1, F1 and P1)
- What: at tt on the schematic, -892.4 mV read 0 (ideal 7) and +896.5 mV read 1535 (ideal 1533); codes 1 to 6
  and 1530 to 1534 never occurred.
- Cause: the DAC steps and the Vref/2 shift are all scaled by alpha = C_T/(C_T + Cp), so the search reached
  only +-768 alpha LSB (+-0.892 V at tt). G restores the gain but not the reach.
- Fix: the pre-set also moves bits 4 and 3 and a new 1u shift unit on the pre-set side, a range shift of
  280.5 LSB. The reach is alpha (768 + 24.5) LSB (786.6 at tt on the schematic); the static bench converts
  -763 and +763 LSB (4 and 1532 against 5 and 1531 at tt, schematic, `signoff sim ... static --corner tt`).

## Code 768 twice as wide (P4)
- What: with G < 1 and the logic rounding the middle of each bin, the raw codes x = -1 and x = 0 both gave 768.
- Cause: a comparison threshold sat exactly at zero input, and the two bins around it (alpha/2 each side of
  zero) both rounded to 768.
- Fix: the shift ends in half a LSB (the 1u unit), so the thresholds sit at alpha (k + 1/2) and the middle
  of every bin is an integer. The doubled codes are now 768 -+ 66, 197, 329, 461, 592, 724 with the final G (doc/sar_logic.md).

## The start-up bench could not fail (F4, P2)
- What: the bench read 1 LSB for any boost capacitor, even an empty one.
- Cause: reset holds SMP low, so the boost capacitors charged fully during the supply ramp, and the first VALID
  code came a whole conversion after the first track.
- Fix: RST_N is released while VDD is still rising (60%), and the bench prints VALID pulses in the first
  conversion, the worst VALID-flagged code and the boost capacitors' voltage at the first VALID-flagged track.
  A planted logic patch that flags the first conversion VALID (tests/faults/first_conversion_valid.patch)
  must fail the row startup_valid.

## The ramp's crossings missed the worst residue (F3)
- What: crossings 50 ns before, at and 30 ns after the polarity comparison gave 398 mV at worst; a crossing a
  few ns after CMPCLK rises gives about 466 mV (tt, release 1).
- Cause: a crossing just after the decision instant is decided with the old sign and then slews for the rest
  of Tpre, so the held input is about Vref/2 + 2.77 V/us x (Tpre - t_decision) from zero.
- Fix: six more crossings over 0.25 to 1.5 times the comparator's decision time at the corner, both slopes.
  At tt on the schematic the decision flips between 0.6 and 1.2 ns after CMPCLK rises and the worst residue is
  502 mV (with the 280.5 LSB shift).

## The power bench credited what VREFN absorbs (F6)
- What: analog_uw summed -(V I) over VDD, VREFP and VREFN; VREFN's negative power (it sinks the arrays' and
  drivers' current) was subtracted.
- Fix: each source counts the power it delivers on average, and a source that absorbs counts zero. At tt on the
  schematic: 13.1 uW (VDD 7.5 uW, VREFP 5.6 uW), against 10.4 uW before.

## outsar_bootstrap layout: first draw failed LVS
- Cause: Tcl integer division (`$l / 2` with L = 1, `$w / 2` with W = 1) misplaced M4, M8 and M6.
- Fix: divide by 2.0.

## outsar_bootstrap layout: Magic DRC on the generator's pads and the MIM spacing
- Cause: the generator's unused bottom gate pad on single-finger devices is under metal1's minimum area; capm
  must keep 1.34 um from unrelated metal3 and the metal3 pads were too small.
- Fix: `botc 0` on single-finger devices; the via stack under each MIM moved 1.6 um below the plate, with a
  0.5 um metal3 pad.

## outsar_bootstrap layout: the first floorplan broke the turn-off time
- What: devices in schematic order, every device on the lower channel: SMPB carried 22 fF of wiring; toff
  5.43 ns at ss_hot (signoff) and 5.66 ns at ss_cold (scratch run on the extracted netlist), limit 5 ns.
- Cause: toff grows by about 36 ps per fF on SMPB (12 ps per fF on SMPD, 6 ps per fF on G, scratch runs at
  ss_hot with 20 fF added to one net at a time).
- Fix: the devices on SMPB and SMPD hang from the top of the row, close-packed, each inverter joining its
  outputs on a metal1 strap under the pair; SMPB and SMPD take the tracks nearest the devices. 4.79 ns at
  ss_hot and 4.98 ns at ss_cold (scratch). The margin at ss_cold is small: more of it would come from a
  smaller MOS capacitor MCP on SMPB, a schematic change not made in this release.

## outsar_bootstrap layout: SMP coupled into NG1
- What: with the SMP track next to NG1 and N7, stress.vmax_v rose from 1.996 V to 2.023 V at ff_hot.
- Cause: about 1.6 fF of coupling lifted NG1 to 2.023 V at the first SMP edge.
- Fix: SMP runs between the VDD and VSS tracks: 2.000 V at ff_hot, 1.999 V at ff_cold on the extracted cell
  (scratch run; the row switch_stress stays pending).

## outsar_comparator layout: 5.7 mV of systematic offset in the first cut
- What: a single-row input pair and a CLK riser running beside FN only; the extracted cell read 5.7 mV of
  offset without mismatch and cmp_speed gave errors = 4.
- Cause: unequal coupling, CLK to FN 1.18 fF against CLK to FP 0.14 fF, and FP to LP 0.64 fF against FN to LN
  0.14 fF.
- Fix: the whole core redrawn mirror-symmetric with the clocks symmetric, the pair as a two-row cross-quad, and
  the three unavoidable crossings kept small; small metal3 flags on FN and LN balance what the crossings add
  (0.1 fF on FN moves the threshold by 0.23 to 0.31 mV). Offset without mismatch 0.01 to -0.07 mV at tt,
  ss_hot and ff_cold (doc/comparator.md).

## outsar_comparator layout: dummies kept by LVS
- Cause: dummy fingers with drain and source on X but the gate on VSS are real devices to LVS (5 lvt devices
  against 4).
- Fix: the dummies' gates tied to X as well, so they are shorted and dropped.

## outsar_comparator layout: DRC where guard rings of unequal height share a side
- Cause: rings of unequal height sharing a side gave licon.2 errors and an nwell.2a notch.
- Fix: a 0.45 um gap between devices of unequal width, and one covering n-well rectangle.

## Layout pictures: Magic's plot pnm draws only contacts in batch mode
- Cause: with -dnull, `plot pnm` has no display styles and draws only the contact layers.
- Fix: layout/plot_layout.tcl flattens the cell and paints its rectangles into the PNG itself.

## Gain spread over the corners with the drawn core (F2)
- What: with the core extracted, Cp rose from 45.8 fF (schematic) to 59 fF, and with the 6.15 pF array the
  corners spread alpha from 0.98848 (ff, low MIM) to 0.99192 (ss, high MIM): 3.1 LSB at +-0.88 V against G
  from the tt schematic, and 1.3 LSB even with G in the middle (row gain_spread, 1.2 LSB). The crossing of ss
  transistors with low MIM was worse still (1.39 LSB on the schematic, review of release 1 F2).
- Cause: Cp is fixed while the MIM moves -18 to +20 % over its corners, so alpha spreads by about 0.2 Cp/C_T.
- Fix: unit cell 2.3 to 2.65 um (C_T 6.15 to 8.0 pF), and G in the middle of the extracted alphas over the
  corners and crossings (GAIN_Q 32525 to 32521). Worst 0.98 LSB over the corners and 1.12 LSB over the
  crossings (cp bench, extracted core). The driver's tau rose to 2.53 ns at ss_hot (budget 3 ns).

## outsar_bootstrap: Vgs under 0.9 VDD at a crossing, extracted
- What: `make crossings`, ff transistors at 1.55 V and 105 C with low resistors and MIM: switch.vgs_end 1.388 V
  against 1.395 V (0.9 VDD); the schematic read 1.437 V there.
- Cause: the low MIM corner shrinks CB by 18%, and the layout adds wiring to the load that CB lifts.
- First fix: CB 22.5 to 26 um gave 1.424 V, but toff at ss_cold rose from 4.99 to 5.05 ns (limit 5), because
  CB's bottom plate adds about 18 fF to BB, which must fall before G does at the start of hold.
- Fix: CB 25 um and CBB 10 to 9 um: 1.415 V at the crossing, toff 4.99 ns at ss_cold, stress unchanged at
  2.000 V (pending row). The crossing is kept as the row switch_vgs_low_supply (ff_hot at 1.55 V).

## outsar_comparator: energy a decision over its budget on the drawn cell (cmp_energy, three attempts)
- What: cmp_speed e_pj at tt 0.748 pJ on the first drawing, against 0.479 pJ on the schematic (project row,
  0.5 pJ, the architecture's budget of 6 uW at 11 decisions a conversion).
- Cause: the crowbar current through MT2, the latch PMOS and MR1/MR2 (about 90 uA from the CLKB edge until
  FN and FP release the latch, 2.3 ns at tt). Capacitance on FN and FP lengthens it, so their wiring costs far
  more than its own charge; the drawn devices alone, with every wiring capacitor removed, give 0.509 pJ.
- Attempt 1, layout only (LP/LN risers away from FN/FP, CLK track split, output tracks spread): 0.733 pJ.
- Attempt 2, as 1 with MCKN 0.84/2 so that CLKB falls slowly: 0.677 pJ, but two wrong 0.3 mV decisions at
  ss_cold and 4.76 mV offset sigma there (budget 4.5): rejected.
- Attempt 3, as 1 with FN/FP risers moved in and MR1/MR2 W 2 to 1.5: 0.687 pJ, decision 5.77 ns at ss_cold,
  offset sigma 4.36 mV at ss_cold, noise 0.297 mV at ss_hot. Kept.
- Left: the row stays in signoff/pending with 0.687 pJ. The levers that shorten the crowbar further (narrower
  MR, wider MT1, weaker MT2) push the offset past its budget (MR W=0.7: 6.7 mV; MT1 W=0.6: 5.0 mV, scratch
  runs); meeting 0.5 pJ needs a circuit change beyond sizes, such as a delayed clock for MT2.

## outsar_sar: digital gain centred without the shift unit
- What: the model bench's per-bit weights at tt read a LSB step of 0.99173 of its nominal size, while the cp
  bench's alpha was 0.99271 and G = 0.99246 sat between the corners' alphas. Every code at full scale came
  out about 0.5 LSB too large at tt.
- Cause: alpha was taken as C_T/(C_T + Cp), but C_T includes the 1u shift unit that release 2 added, while a
  LSB is 2 units of the 1024-unit binary array. The unit loads the top plate like Cp, so the search's gain is
  (1024/1025) C_T/(C_T + Cp).
- Fix: the cp bench's alpha includes the factor 1024/1025, and G was centred again on the corrected
  extracted range (0.99001 to 0.99297): GAIN_Q 32521 to 32489. The doubled codes moved (doc/sar_logic.md).

## outsar_sar: logic power far over its budget
- What: the first routed netlist read 90.5 uW at tt in OpenSTA (sequential 39, combinational 31, clock tree 21),
  against the architecture's 35 uW budget, and the power row 108.4 uW (limit 100).
- Cause: every flop is clocked at 16 MHz whether it changes or not (about 0.7 uW each), the output-code
  arithmetic followed every decision through its adders, and the stock clock tree used clkbuf_16 cells and a
  4 uW dummy load (a bufinv_16).
- Fix: the decisions are read from the N side's DAC word (ten flops fewer), the arithmetic sees them only in
  cycle 14, the tree uses clkbuf_4 and no dummy load, and the core is denser (utilisation 35 to 55%). Logic
  76.1 uW, power row 94.0 uW, met. The logic stays twice its budget; the analog blocks' 17.9 uW leaves room.
  Clock gating of the output register would take about 7 uW more.

## Flow: set_clock_gating_check had no effect on CMPCLK
- What: no gating check on the AND that makes CMPCLK appeared in any report.
- Cause: OpenSTA infers gating checks only where the gated clock reaches a register, and CMPCLK leaves the
  block.
- Fix: an explicit set_data_check on the gate's enable pin against CLK, with multicycles of 1 and -1
  (flow/constraint.sdc). OpenSTA warns (STA-1551) on those two lines but applies them.

## Logic power bench: the first reading was 1135 uW
- What: the first OpenSTA power run on the routed netlist read 1.1 mW.
- Cause: read_vcd annotates cell pins, and the activity dump held only the top level's nets, so 41 pins were
  annotated and the rest took OpenSTA's default activity.
- Fix: the testbench dumps two levels (3,215 pins annotated). The simulation has zero delay, so glitches are
  not counted.

## Model bench: a solver note inside a printed weight
- What: CI's first run of the model bench stopped at ff_cold: a weight read "0.0309513Note:".
- Cause: at ff_cold every AC run's operating point needs gmin stepping, and ngspice wrote its note to
  stderr, which shared the log file with stdout, in the middle of a printed line.
- Fix: the benches' shared ngspice runner writes stderr to a file of its own (LOG.err) and checks both for
  errors; the model bench ran at ff_cold afterwards (signoff sim, code_diff 1 LSB, SNDR 61.5 dB).

## Flow: ORFS stopped under make -j in CI
- What: the first CI run with the flow stopped at once: "No rule to make target ... 2_1_floorplan.sdc".
- Cause: CI builds with `make -j4 all`, and the jobserver reached ORFS's own makefile, whose floorplan targets
  race when run in parallel. The flow had only been run alone (`make flow`) before.
- Fix: flow/Makefile.inc calls ORFS with -j1; `make -j4 flow` then built the same result.

## outsar_comparator: offset sigma 7.96 mV at ss_cold with a 1.1 V input common mode
- What: the new row on the offset at the ends of the conversion's common-mode range read 7.96 mV at ss_cold and
  1.1 V on release 3's cell (limit 6 mV; 3.32 mV at 0.6 V). `signoff sim signoff/outsar.toml cmp_offset --corner
  ss_cold --samples 30 --at vcm=1.1`.
- Cause: at a high common mode the tail MT1 (L=0.15), not the pair, sets the first stage's current. FN and FP
  then fall about four times faster than at 0.6 V, and the latch PMOS mismatch reaches the input at 0.42 mV/mV
  (0.064 at 0.6 V).
- Fix: MT1 L=0.6 (sensitivity 0.18): 4.82 mV, at a cost of 0.195 pJ a decision at tt and a decision time of
  7.55 ns at ss_cold. The energy row's fifth attempt records the trade.

## outsar_comparator: an MT2 clock taken from FN and FP comes too late (energy, attempt 4)
- What: MT2 switched on by a detector on FN and FP, so that the crowbar flows only once the first stage has
  moved, made wrong 0.3 mV decisions (scratch cmp_speed and cmp_offset runs on the extracted netlist).
- Cause: at 1.1 V FN falls from 1.2 to 0.45 V in about 0.25 ns, so a PMOS-threshold detector turns MT2 on after
  MR's threshold and the latch decides on its own offset (review H2). LVT sense devices are still late at ss_cold.
- Fix: none kept. A standard-Vt replica of the pair fixed tt but not ss_cold, and the best variant (0.550 pJ)
  missed the row before its own wiring, so it was not drawn.

## outsar_sar: one DAC word written from several gated blocks
- What: `verilator -Wall` reported MULTIDRIVEN on bp and bn in the first gated RTL.
- Cause: one vector was assigned from always blocks on different gated clocks.
- Fix: a register per group, concatenated into bp and bn.

## outsar_sar: synthesis merged the OR gates into the enable decode
- What: the first routed netlists of the gated logic built the falling-edge gates as o21ai and nand2 cells fed
  by a shared inverted CLK, which the flow then cloned ten times (2.4 uW at the full clock rate).
- Cause: the gates were plain RTL that ABC was free to restructure.
- Fix: kit cells (or2_1, dlclkp_1) for the gates under SYNTHESIS, with RTL models of the same function for
  Verilator and Icarus.

## Flow: the clock-tree builder spent 39 uW on the gated clocks
- What: with release 3's CTS options the gated logic read 71.6 to 73.9 uW at tt and missed setup at
  ss_100C_1v60 by 0.81 to 0.96 ns on the DAC outputs.
- Cause: the tree builder treats the gates as macros, balances their latency against the counter with delay
  buffers on CLK and builds a three-buffer tree under every gated clock, even one with two flops.
- Fix: no insertion-delay balancing and the gated nets left to their gates (flow/config.mk).

## outsar_sar: the MSB DAC outputs missed setup at ss by 0.10 ns
- What: even with the clock tree fixed, bits 9 of both sides missed setup at ss_100C_1v60 by 0.10 ns.
- Cause: bit 9 resets to 1, so it was a flop with a set, 1.16 ns from clock to output.
- Fix: bit 9 held inverted, so that every DAC flop resets to 0.

## Logic power bench: the SDF did not apply in Icarus
- What: the first gate-level runs with the routed delays stopped with "Submodule ... in port path not found",
  first for the flattened modules' instances, then for the generate blocks' (the clock gate of each DAC bit pair).
- Cause: Icarus's SDF reader splits a port path at every dot, even inside an escaped name.
- Fix: a floorplan hook (flow/post_floorplan.tcl) renames dotted instances and nets with underscores. The kit's
  lpflow_bleeder_1 timing model, which names a VPWR pin the cell lacks, is kept out by its include guard, and
  the bench fills the SDF header's empty typical values. The bench now fails unless the CLK to CMPCLK delay
  it sees in the gate-level run lies within OpenSTA's shortest and longest for that path.

## Flow: the OR gates' hold check paired with the wrong CLK rise
- What: OpenSTA reported 62 ns of hold slack on the OR gates' enables, which hid a real -0.15 ns at the fast
  corner.
- Cause: for an OR gate OpenSTA inferred the hold check against the next rising edge instead of the launching one.
- Fix: a hold multicycle of -1 on the enables (flow/constraint.sdc); the flow then repaired the path. The flow
  bench fails when a gate's hold slack is more than half a period, which would mean the same pairing again.

## Flow: the reset synchroniser's gate had no check
- What: the synchroniser stops its own clock, and OpenSTA inferred no gating check on its gate.
- Cause: the gate's enable comes from a register clocked through that gate.
- Fix: data checks written by hand in the SDC.

## outsar_sar: glitches in the output arithmetic
- What: the logic read 39.8 uW at tt with the routed delays against 30.3 uW without them; the arithmetic's cone
  took 16.1 uW with delays and 6.8 without.
- Cause: a 28-bit signed product and its rounding adders, whose carry chains glitch once a conversion.
- Fix: D and DF formed as c plus a constant plus a small rounding term taken from one unsigned 19-bit
  difference (doc/sar_logic.md), 32.8 uW; with OR gates for every group, 32.1 uW (doc/attempts/logic_power_4.md).

## outsar_sar: the calibrated arithmetic as one product missed setup by 3.7 ns
- What failed: the first calibrated output arithmetic multiplied the whole corrected middle (21 bits, in
  1/256 LSB) by GAIN_Q after decision 10. The flow bench read setup slack -3.66 ns at ss_100C_1v60, and the
  power bench 75.8 uW of logic at tt (32.1 uW before).
- Cause: the product sat in the half cycle from the copy register (fall of cycle 14) to D and DF (the rise
  that starts cycle 15), and its carry chains glitched through every conversion.
- Fix: the correction's share T, which depends on decisions 1 to 3, the polarity, the range and the words
  only, is formed from a head register loaded at the rise that starts cycle 8, and the range's share of it
  is one of three constants. After decision 10 only GAIN_C c meets T's low bits, as in release 4
  (doc/sar_logic.md, Output code and G). The codes of the model over the 20 arrays did not change.

## Calibration bench on transistors: the model's comparator offset was another draw
- What failed: cal_agreement's first run read its codes 3 to 4 LSB above the model's in every conversion.
- Cause: the comparator's offset at the seed came from the stand-alone offset bench (+1.83 mV flip point),
  while the kit's mismatch is drawn instance by instance in the order of the netlist, so the comparator inside
  the whole top is another draw (-1.77 mV).
- Fix: benches/cal_offset.sp measures the comparator's flip point and the switch pair's held offset in a
  copy of the whole top whose added sources draw nothing. The codes then agree within 1 LSB (conversion 1
  alone differs by 1).

## Model: the pre-set's unsettled kick was applied to the calibration's configurations
- What failed: over 20 noise seeds on one array, E1p and E1n read +0.024 and +0.037 LSB high on average.
- Cause: the model left residue_ratio of any DAC change from the reset state unsettled at sampling, the
  share measured for the pre-set 31 ns before the end of sampling. The calibration sets its configuration A
  three cycles earlier (review finding C5).
- Fix: the model leaves the kick unsettled only when the DAC moved within the last cycle before sampling;
  the means fell to +0.013 and +0.008 LSB, inside the spread of 20 seeds.

## Array: the kit's MIM model reads mult, not MF
- What: the fixed-seed arrays of model_cal spread wider than a per-area mismatch predicts: an MSB half
  0.18 LSB rms a side over 20 arrays at tt.
- Cause: the array's capacitors are netlisted with MF = m = count, and sky130_fd_pr__cap_mim_m3_1 scales its
  mismatch as sw_mm_cmim/sqrt(w l mult) with sw_mm_cmim = 0.0047 (0.47 % for 1 um^2) and mult = 1. Each bit
  is therefore one draw with the sigma of a single 7.84 um^2 cell (0.17 %), copied m times: 0.21 LSB for an
  MSB half. With mult = MF a bit would draw with the sigma of its whole area, about 0.02 LSB. The figure of
  2.8 %/sqrt(um^2) that the review of releases 2 and 3 (G1) gives for the kit is not what the kit's model
  files hold; the wider draw as netlisted happens to sit near the spread that G1 assumed.
- Not changed: the calibration and its rows are held on the draw as netlisted, the harder case. The array's
  own layout (release 6) decides how its cells match; the note stands until then.

## Model: a moving input held at its value on SMP's fall (G5)
- What: the first sine_agreement run at tt read 5 LSB. On 24 samples of the -0.5 dBFS, 489 kHz sine the
  transistor codes led the model's by 3 to 5 LSB where the sine is steep, with the sign of its slope, while
  the model met model_agreement at every static input.
- Cause: the model held each input as it was on the CLK edge that ends the track. On transistors the switch
  opens 2.6 to 2.8 ns later at tt (1.3 ns of it the logic's output delay and the SMP buffer), which is up to
  7 mV on the sine's 2.6 V/us. A first fix with the switch's aperture alone overshot by 0.7 ns: while tracking,
  the array's current lifts every bottom plate off its rail by its line's time constant, and that charge comes
  back after the track. A second slip put the slow corners 0.3 ns late: the aperture probes drove a fixed
  8.1 pF, and the top plate is 9.64 pF there.
- Fix: the model holds a moving input at vin + (aperture(vin) - line_lag) dvin/dt. The aperture is measured
  at each corner from the CLK edge on ramps through the top's own switch drive, into the corner's top-plate
  capacitance, and line_lag is the bits' weights times their lines' time constants at VREFP or VREFN, from an
  AC run of the array and its drivers (benches/model_aperture.sp). 1 LSB at every corner, against 4 to 8
  LSB with the model as it was.

## outsar_sar: the top's logic library calibrated with 128 repeats, not the chip's 1024
- What failed: with CAL raised once, BUSY from build/cosim/outsar_sar.so (the top's d_cosim view) lasted
  1536 conversions at tt, not the 12 288 of the datasheet and of the routed logic (row
  cal_busy_conversions, bench cal_busy).
- Cause: the d_cosim wrapper declared its own CAL_REPEAT_LOG2 = 7 and passed it to outsar_sar, whose default
  is 10; the product rule passed no value. No bench read BUSY from the product library: the calibration
  benches swap in their own repeat copies.
- Fix: the wrapper instantiates outsar_sar with its own default; only the repeat copies set the count
  (OUTSAR_CAL_REPEAT_LOG2). cal_busy reads 12 288 conversions at tt.
