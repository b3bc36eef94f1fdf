# Outsar datasheet (release 2)

10.5-bit, 1 MS/s differential SAR ADC with a 1.5x input range, SKY130 (sky130A). Every figure below says how
it was obtained: **extracted** (the comparator and both sampling switches extracted from their layouts,
capacitance only, in a top whose capacitor array and drivers are still schematic), **schematic** (transistor
netlists from xschem, no layout) or **model** (the real-number model, not built in this release). Corners: tt
(1.80 V, 27 C), ss_hot (1.55 V, 105 C), ss_cold (1.55 V, -40 C), ff_hot (1.98 V, 105 C), ff_cold (1.98 V,
-40 C), each with VREFP = 1.1 V, VREFN = 0.5 V, VCM = 0.8 V. Unless a row says otherwise, a figure is the
worst over the five corners, from CI's `.ci/run` on a clean clone of commit 6239d17 (2026-12-24), the run named in
the README's table of results.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.55 to 1.98 V |
| temperature | -40 to 105 C |
| references | VREFP = 1.1 V, VREFN = 0.5 V (Vref = 0.6 V), from outside; they carry the DAC's switching charge |
| input | VINP, VINN around VCM = 0.8 V; full scale +-0.9 V differential (+-1.5 Vref), 0.35 to 1.25 V a side |
| source resistance | at most 100 ohm a side, with the source's own bandwidth well above 1/(2 pi 100 ohm 8.1 pF) = 196 MHz (the pre-set kicks each top plate by about 150 mV 29 ns before the end of sampling, and the kick must settle through the source) |
| clock CLK | 16 MHz, 16 cycles a conversion: 1 MS/s; duty cycle 50% |
| reset RST_N | active low, asynchronous assert, released synchronously; the first conversion after release is not valid |

## Transfer

D[10:0] = 768 + Vin/LSB, offset binary, 0 to 1535, LSB = 2 Vref/1024 = 1.172 mV. Inputs beyond +-0.9 V read
0 or 1535 (saturation is detected before the digital gain, so there is no wrap). The search itself reaches
+-alpha (768 + 24.5) LSB, 785.6 LSB at the lowest alpha of the corners, so every code from 0 to 1535 occurs.
The digital gain G = 0.99246 leaves twelve codes twice as wide (DNL +0.985: 44, 176, 307, 439, 571, 702,
834, 965, 1097, 1229, 1360 and 1492); none is near mid-scale (doc/sar_logic.md). VALID is high for one CLK
cycle a conversion, D is stable during it and holds until the next valid code.

## Timing

| event | CLK cycle of 16 | time into the conversion |
|---|---|---|
| track (SMP high) | 0 to 3 | 0 to 250 ns |
| polarity comparison | 3, high half | 187.5 ns |
| pre-set (MSB half, bits 4 and 3, shift unit, on one side) | 3, falling edge | 218.75 ns |
| end of sampling | 4, rising edge | 250 ns |
| 10 conversion decisions | 5 to 14 | 312.5 to 937.5 ns |
| D, VALID | 15 | 937.5 ns, one cycle |

After RST_N rises, SMP rises on the third rising CLK edge (two for the synchroniser, then cycle 0).

## Figures

| figure | value | view | bench, corner |
|---|---|---|---|
| resolution, range | 10.5 bits: 1536 codes over +-0.9 V differential, LSB 1.172 mV | design | |
| static code error, eight inputs over +-0.88 V | 1 LSB at tt; 2 LSB worst (ff_hot, ff_cold) | extracted | static, five corners |
| range ends, -763 and +763 LSB | 0 LSB at tt; 2 LSB worst (ff_cold) | extracted | static, five corners |
| over-range inputs +-1.0 V | codes 0 and 1535 exactly | extracted | static, five corners |
| search reach alpha (768 + 24.5) | 785.6 LSB at least (limit 776, 1% beyond +-0.9 V) | extracted | cp, five corners |
| gain left after G at +-0.88 V | 0.99 LSB at most (1.12 LSB at the crossings) | extracted | cp, five corners and doc/crossings.md |
| top-plate parasitic Cp, alpha | 58.5 to 60.4 fF; alpha 0.99126 (ff) to 0.99377 (ss) against G = 0.99246 | extracted | cp, five corners |
| start-up from VDD = 0, RST_N released at 60% of the ramp | no VALID in the first conversion; every VALID-flagged code within 1 LSB; boost capacitors at 1.0 VDD at the first VALID-flagged track | extracted | startup, tt, ss_hot, ss_cold |
| held residue on the 2.77 V/us ramp, crossings swept over the decision time | 505 mV at most (inside +-600 mV) | extracted | ramp, five corners |
| polarity decision to end of sampling (upper bound, from the start of the comparison) | 6.25% of Ts | extracted | ramp, five corners |
| comparator input-referred noise (an estimate from .noise over the integration window) | 0.297 mV rms | extracted | cmp_noise, ss_hot |
| the noise bench's weighting against decision statistics (injected white noise) | ratio 1.004 (row: 0.8 to 1.25) | extracted | scurve, ss_hot |
| comparator offset, untrimmed, sigma of 30 seeded samples | 3.44 to 4.36 mV (worst ss_cold) | extracted | cmp_offset, five corners |
| comparator decision, 0.3 mV input | 5.77 ns at most (ss_cold) | extracted | cmp_speed, five corners |
| comparator energy | 0.687 pJ a decision at tt: over the 0.5 pJ budget, see below | extracted | cmp_speed, tt |
| sampling switch Ron over 0.35 to 1.25 V | 97.4 ohm at most | extracted | switch, five corners |
| switch Vgs at the end of tracking | 1.456 V (0.94 VDD); 1.415 V (0.91 VDD) with ff transistors at 1.55 V and 105 C | extracted | switch, ss_hot; ff_hot at 1.55 V |
| switch off after SMP falls | 4.99 ns at most (ss_cold; limit 5 ns) | extracted | switch, five corners |
| held-node leakage over 750 ns | 1.2 uV | extracted | switch, ff_hot |
| pre-set kick left after 27 ns, 100 ohm source | 4.2 uV at most | extracted | switch, five corners |
| largest device voltage of the switch | 2.000 V: over the 1.98 V limit, pending | extracted | stress, ff_hot, ff_cold |
| MSB-half driver tau into its 2.0 pF line | 2.53 ns at most (ss_hot) | schematic | driver, five corners |
| analog power at 1 MS/s, power delivered by VDD, VREFP and VREFN | 17.9 uW (VDD 10.6 uW, VREFP 7.3 uW at 6.6 uA; VREFN absorbs 6.6 uA and is counted as zero) | extracted | power, tt |
| total power with the logic | not measured: OpenSTA on the routed logic, next release | | |
| SNDR, SFDR, SNDR gain over x1 | not measured: the model, next release | model | |

The comparator's offset is untrimmed and drawn from the kit's vth0 mismatch only (the combined models draw no
voff term; doc/comparator.md gives the hand estimate with it).

## Error budget (architecture, Budgets), against what was measured

| contribution to the static code error at +-0.88 V | budget tt (corners) | measured, and how |
|---|---|---|
| quantisation | 0.5 | inherent; the logic scales the middle of each bin (doc/sar_logic.md) |
| gain after G | 0.3 (1.2) | gain_spread row: 0.19 LSB at tt, 0.99 LSB at worst over the corners, 1.12 LSB over the crossings, extracted |
| systematic offset | 0.3 (0.5) | the comparator's offset without mismatch on the drawn cell: -0.03 to 0.05 mV (cmp_offset with no samples, tt, ss_hot and ff_cold, doc/comparator.md) |
| pre-set residue and settling | 0.3 (0.5) | switch_kick row (4.2 uV) and the driver row (2.53 ns, settled to 0.25 mV in 12.6 ns of the 29 ns), extracted switch, schematic driver |
| hold leakage | 0.1 (0.5) | switch_leakage row: 1.2 uV, extracted |
| switch sampling error | 0.2 (0.3) | a 0.054% gain term (0.4 LSB at full scale) from the switch's pedestal, a scratch run on the first-cut switch (doc/bootstrap.md): over its share, and not re-run on the revised switch |
| total | 1.7 (3.5) | static bench: 1 LSB at tt, 2 LSB at worst (codes_typical and codes_corners rows), extracted core |

The SNDR budget (model, next release) takes the comparator noise from the cmp_noise bench, now extracted.

The comparator's energy a decision (architecture budget 0.5 pJ at tt, 6 uW at 11 decisions a conversion)
reads 0.687 pJ on the drawn cell, against 0.479 pJ on the schematic: the wiring on FN and FP lengthens the
crowbar through MT2 and MR1/MR2 while the latch waits to be released. The row cmp_energy is listed in
signoff/pending with its three recorded attempts (doc/failures.md, doc/comparator.md). The analog power of
17.9 uW includes it and stays far inside its 65 uW share of the 100 uW row.

## Plots

![static code error](plots/static_error.png)

![comparator offset](plots/offset.png)

Both drawn by doc/plots/plots.py (`make plots`) from the logs of the README's run (generated files).

![comparator layout](plots/outsar_comparator_layout.png)

![switch layout](plots/outsar_bootstrap_layout.png)

The layouts, drawn by layout/plot_layout.tcl (`make layout-plots`) from the GDS that the Magic scripts write.
