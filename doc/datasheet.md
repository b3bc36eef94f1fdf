# Outsar datasheet (release 1)

10.5-bit, 1 MS/s differential SAR ADC with a 1.5x input range, SKY130 (sky130A). Every figure below says how
it was obtained: **schematic** (transistor netlists from xschem, no layout), **model** (the real-number
model, not built in this release) or **extracted** (not yet: the core is drawn in release 2). Corners: tt
(1.80 V, 27 C), ss_hot (1.55 V, 105 C), ss_cold (1.55 V, -40 C), ff_hot (1.98 V, 105 C), ff_cold (1.98 V,
-40 C), each with VREFP = 1.1 V, VREFN = 0.5 V, VCM = 0.8 V. Unless a row says otherwise, a figure is the
worst over the five corners, from CI's `signoff run signoff/outsar.toml` (the run of the README's table).

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.55 to 1.98 V |
| temperature | -40 to 105 C |
| references | VREFP = 1.1 V, VREFN = 0.5 V (Vref = 0.6 V), from outside; they carry the DAC's switching charge |
| input | VINP, VINN around VCM = 0.8 V; full scale +-0.9 V differential (+-1.5 Vref), 0.35 to 1.25 V a side |
| source resistance | at most 100 ohm a side, with the source's own bandwidth well above 1/(2 pi 100 ohm 6.2 pF) = 260 MHz (the pre-set kicks each top plate by 150 mV 29 ns before the end of sampling; the kick must settle through the source, second review case 2) |
| clock CLK | 16 MHz, 16 cycles a conversion: 1 MS/s; duty cycle 50% |
| reset RST_N | active low, asynchronous assert, released synchronously; the first conversion after release is not valid |

## Transfer

D[10:0] = 768 + Vin/LSB, offset binary, 0 to 1535, LSB = 2 Vref/1024 = 1.172 mV. Inputs beyond about
+-0.893 V read 0 or 1535 (saturation is detected before the digital gain; no wrap). VALID is high for one CLK
cycle a conversion, D is stable during it and holds until the next valid code.

## Timing

| event | CLK cycle of 16 | time into the conversion |
|---|---|---|
| track (SMP high) | 0 to 3 | 0 to 250 ns |
| polarity comparison | 3, high half | 187.5 ns |
| pre-set of the MSB halves | 3, falling edge | 218.75 ns |
| end of sampling | 4, rising edge | 250 ns |
| 10 conversion decisions | 5 to 14 | 312.5 to 937.5 ns |
| D, VALID | 15 | 937.5 ns, one cycle |

After RST_N rises, SMP rises on the third rising CLK edge (two for the synchroniser, then cycle 0).

## Figures

| figure | value | view | bench, corner |
|---|---|---|---|
| resolution, range | 10.5 bits: 1536 codes over +-0.9 V differential, LSB 1.172 mV | design | |
| static code error, eight inputs over +-0.88 V | 1 LSB at tt; 2 LSB worst over the corners (ff_hot, ff_cold) | schematic | static, five corners |
| over-range inputs +-1.0 V | codes 0 and 1535 exactly | schematic | static, five corners |
| first valid code after power-up, boost capacitors empty | within 1 LSB | schematic | startup, tt, ss_hot, ss_cold |
| held residue on the 2.77 V/us ramp | 398 mV at most (inside +-600 mV) | schematic | ramp, five corners |
| polarity decision to end of sampling (upper bound, from the start of the comparison) | 6.25% of Ts | schematic | ramp, five corners |
| comparator input-referred noise | 0.325 mV rms | schematic | cmp_noise, ss_hot |
| the noise bench's weighting against decision statistics (injected white noise) | ratio 0.957 (row: 0.8 to 1.25) | schematic | scurve, ss_hot |
| comparator offset, untrimmed, sigma of 30 seeded samples | 3.71 to 4.43 mV (worst ss_cold) | schematic | cmp_offset, five corners |
| comparator decision, 0.3 mV input | 4.17 ns at most | schematic | cmp_speed, five corners |
| comparator energy | 0.479 pJ a decision | schematic | cmp_speed, tt |
| sampling switch Ron over 0.35 to 1.25 V | 103 ohm at most | schematic | switch, five corners |
| switch Vgs at the end of tracking | 1.48 V (0.95 VDD) | schematic | switch, ss_hot |
| switch off after SMP falls | 4.71 ns at most | schematic | switch, five corners |
| held-node leakage over 750 ns | 1.3 uV | schematic | switch, ff_hot |
| pre-set kick left after 27 ns, 100 ohm source | 3.6 uV at most | schematic | switch, five corners |
| largest device voltage of the switch | 1.996 V: over the 1.98 V limit, pending | schematic | stress, ff_hot, ff_cold |
| MSB-half driver tau | 1.99 ns at most | schematic | driver, five corners |
| top-plate parasitic Cp, alpha | 45.8 fF, 0.9926 at tt; the corners leave G by 1.15 LSB at most at +-0.88 V | schematic | cp, five corners |
| analog power at 1 MS/s | 10.4 uW (supply and references) | schematic | power, tt |
| total power with the logic | not measured: OpenSTA on the routed logic, release 3 | | |
| SNDR, SFDR, SNDR gain over x1 | not measured: the model, release 3 | model | |

Figures from CI's `signoff run signoff/outsar.toml` on a clean clone of commit 4da0e5a (2026-12-23). The comparator's
offset is untrimmed and drawn from the kit's vth0 mismatch only (the combined models draw no voff term; the
comparator notes give the hand estimate with it).

## Error budget (architecture, Budgets), against what was measured

| contribution to the static code error at +-0.88 V | budget tt (corners) | measured, and how |
|---|---|---|
| quantisation | 0.5 | inherent; the logic centres the bin (doc/sar_logic.md) |
| gain after G | 0.3 (1.2) | gain_spread row: alpha against G, schematic, every corner |
| systematic offset | 0.3 (0.5) | the comparator's offset without mismatch: 0.01 mV, the bisection's resolution (`signoff sim ... cmp_offset --corner tt --samples 0`, schematic) |
| pre-set residue and settling | 0.3 (0.5) | switch_kick row and the driver row, schematic |
| hold leakage | 0.1 (0.5) | switch_leakage row, schematic |
| switch sampling error | 0.2 (0.3) | a 0.054% gain term (0.4 LSB at full scale) from the switch's pedestal, a scratch run on the first-cut switch (doc/bootstrap.md): over its share, and not re-run on the revised switch |
| total | 1.7 (3.5) | static bench: codes_typical and codes_corners rows, schematic |

The SNDR budget (model, release 3) takes the comparator noise from the cmp_noise bench (schematic now,
extracted in release 2).

## Plots

![static code error](plots/static_error.png)

![comparator offset](plots/offset.png)

Both drawn by doc/plots/plots.py from the logs of the README's run (generated files).
