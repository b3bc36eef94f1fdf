# Outsar datasheet (release 5)

10.5-bit, 1 MS/s differential SAR ADC with a 1.5x input range, SKY130 (sky130A). Every figure below says how
it was obtained: **extracted** (the comparator and both sampling switches extracted from their layouts,
capacitance only, in a top whose capacitor array and drivers are still schematic), **schematic** (transistor
netlists from xschem, no layout), **model** (the real-number SystemVerilog model with the parameters that the
model bench measured at that corner on the extracted core) or **routed** (the SAR logic after the OpenROAD
flow, timed and powered in OpenSTA). Corners: tt (1.80 V, 27 C), ss_hot (1.55 V, 105 C), ss_cold (1.55 V,
-40 C), ff_hot (1.98 V, 105 C), ff_cold (1.98 V, -40 C), each with VREFP = 1.1 V, VREFN = 0.5 V, VCM = 0.8 V.
Unless a row says otherwise, a figure is the worst over the five corners, from the run named in the README's
table of results (CI's `.ci/run` on a clean clone).

The IP holds no feedback amplifier and no self-biased block: the comparator is dynamic, the switches are
clocked, the drivers are inverters and the references and common mode come from outside. No stability or
start-up analysis applies beyond the start-up bench (VDD ramped from 0 with empty boost capacitors).

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.55 to 1.98 V |
| temperature | -40 to 105 C |
| references | VREFP = 1.1 V, VREFN = 0.5 V (Vref = 0.6 V), from outside; they carry the DAC's switching charge |
| input | VINP, VINN around VCM = 0.8 V; full scale +-0.9 V differential (+-1.5 Vref), 0.35 to 1.25 V a side |
| source resistance | at most 100 ohm a side, with the source's own bandwidth well above 1/(2 pi 100 ohm 8.1 pF) = 196 MHz (the pre-set kicks each top plate by about 180 mV 31 ns before the end of sampling, and the kick must settle through the source) |
| clock CLK | 16 MHz, 16 cycles a conversion: 1 MS/s; duty cycle 50% |
| reset RST_N | active low, asynchronous assert, released synchronously; the first conversion after release is not valid |

## Ports

The top is spice/outsar_adc.spice (subcircuit outsar_adc). A deck that includes it sets the global `.param vdd`
to the supply, from which the logic bridges take their levels.

| port | direction | function |
|---|---|---|
| VINP, VINN | in, analog | differential input, 0.35 to 1.25 V a side around 0.8 V |
| VREFP, VREFN | in, analog | reference rails, 1.1 V and 0.5 V |
| CLK | in | 16 MHz clock, VDD levels |
| RST_N | in | active-low reset, VDD levels |
| RANGE | in | input range, VDD levels: high for x1.5 (+-0.9 V), low for x1 (+-0.593 V); taken once a conversion |
| CAL | in | starts a foreground calibration, VDD levels: taken at a conversion boundary; hold high for at least 1 us |
| D10 to D0 | out | output code, offset binary, 768 + Vin/LSB |
| DF11 to DF0 | out | fine output word, the same value in half LSBs: 1536 + 2 Vin/LSB |
| VALID | out | high for one CLK cycle when D and DF hold a new code; low during a calibration |
| BUSY | out | high while a calibration runs |
| VDD, VSS | supply | 1.55 to 1.98 V, ground |

## Transfer

D[10:0] = 768 + Vin/LSB, offset binary, 0 to 1535, LSB = 2 Vref/1024 = 1.172 mV. Inputs beyond +-0.9 V read
0 or 1535 (saturation is detected before the digital gain, so there is no wrap). The search itself reaches
+-alpha (768 + 24.5) LSB, 784.8 LSB at the lowest alpha of the corners, so every code from 0 to 1535 occurs.
The digital gain G = 0.991486 leaves fourteen codes twice as wide (DNL +0.98: 11, 128, 244, 360, 477, 593,
710, 826, 943, 1059, 1176, 1292, 1408 and 1525); none is near mid-scale (doc/sar_logic.md). VALID is high
for one CLK cycle a conversion, D is stable during it and holds until the next valid code.

DF[11:0] carries the same scaled value rounded to half a LSB instead of a whole one, 0 to 3070, so DF/2 is
768 + Vin/LSB on a grid of whole and half codes. It is registered with D and does not change D. Each raw bin
of the search is alpha LSB wide, slightly less than an output LSB, and D rounds its middle a second time.
DF keeps most of what that second rounding loses (1.2 dB of SNDR at tt, and the doubled codes' spurs). Near
mid-scale the scaled middles fall on whole codes, so there DF is exactly 2 D. DF clips at 0 and 3070 and is
monotonic at both ends.

### Range pin

RANGE selects the input range. It is sampled once a conversion, on the rising CLK edge that starts the
track, so a change never touches the conversion in flight, and the first conversion after a change is valid
and right for its new range. With RANGE low there is no polarity comparison and no Vref/2 shift: the
converter is a plain SAR whose search reaches -alpha 511.5 to +alpha 512.5 LSB. At the lowest alpha of the
corners and crossings (0.99001) that is -506.4 to +507.4 LSB, so the x1 range is stated as +-0.593 V. Its
end codes are the logic's own arithmetic at the first and last search word, D = 261 and 1276 (DF = 523 and
2551), and every input beyond reads them, with no wrap. The shift unit alone is pre-set in track on the P
side and reset after sampling, a half-LSB shift that the arithmetic adds back, so 768 is one LSB wide in x1
too. In x1 the doubled codes are 360, 477, 593, 710, 826, 943, 1059 and 1176.

## Foreground calibration

The array's capacitors are off their nominal values by a few tenths of a LSB, and the steps of the first
decisions carry most of that into the transfer curve. A foreground calibration measures six steps (decision
1 of each polarity, which also sets the range shift of each polarity, and bits 7 and 6 of each side) against
the smaller capacitors that nominally equal them, resolved by the DAC's own bits 5 to 0 and averaged over
1024 repeats with the comparator's noise, a stepped half-, quarter- and whole-LSB dither and a stepped ruler.
The logic adds the six words in the output arithmetic once a conversion, to D and to DF alike, the shift's
only in x1.5. RST_N clears them to zero (nominal weights). doc/sar_logic.md gives the sequence, the
configurations and the arithmetic; doc/design_review.rst the review that shaped them (C1 to C9).

Procedure:

1. Hold VINP = VINN near VCM (within a few mV) from before CAL rises until BUSY falls.
2. Raise CAL for at least 1 us. It is taken at the next conversion boundary (not in the first conversion
   after reset), and BUSY rises there. A conversion in flight finishes with its VALID and code.
3. Wait for BUSY to fall: 12 288 conversions, 12.288 ms at 1 MS/s. VALID stays low and D and DF hold
   meanwhile; RANGE is ignored and the first conversion after BUSY falls uses the RANGE of its own start.
4. CAL must be low at a boundary before another calibration can start; CAL held high through RST_N gives one
   calibration after the reset.

| figure | value | view | bench, corner |
|---|---|---|---|
| calibration time (row cal_busy_conversions, exactly 12 288) | 12 288 conversions, 12.288 ms at 1 MS/s (1024 repeats of 12 conversions a step, six steps), BUSY read with CAL raised once | RTL; the top's d_cosim logic with its bridges | logic; cal_busy, tt |
| repeats in the model's calibration below (model_cal) | 128 a step, the model's default, not the product's 1024: the words carry about 2.8 times the product's noise, so the rows are held on the noisier calibration | model | model_cal |
| SNDR of DF/2 over 20 fixed-seed arrays, worst array, before calibration | 58.87 dB (ff_hot); 58.87 to 59.65 dB over the corners | model | model_cal, five corners |
| the same after calibration (row cal_sndr, 61.0 dB) | 61.86 dB (ss_hot); 61.86 to 62.96 dB | model | model_cal, five corners |
| SFDR of DF/2, worst array, before calibration | 64.35 dB (ff_cold); 64.35 to 64.90 dB | model | model_cal, five corners |
| the same after calibration (row cal_sfdr, 75 dB) | 77.80 dB (ss_hot); 77.80 to 80.66 dB | model | model_cal, five corners |
| SNDR of D, worst array, before and after | 58.20 to 58.92 dB before, 60.36 to 61.05 dB after | model | model_cal, five corners |
| SFDR of D, worst array, before and after | 63.93 to 64.49 dB before, 71.74 to 73.21 dB after (D's own doubled codes cap it near 73 dB) | model | model_cal, five corners |
| word error against the array's known steps, rms over 20 arrays | 0.020 (e_P6) to 0.048 LSB (e_N7, E1p) at tt | model | model_cal, tt |
| bias of the words, offset stepped over a LSB in quarter steps, 65 536 repeats (row cal_bias, 0.02 LSB) | 0.0187 LSB | model | cal_bias, ff_cold (the quietest, 0.177 mV of noise) |
| codes of every calibration state on transistors against the model, one array and comparator drawn at seed 1, two repeats, 0.35 mV input (row cal_agreement, 1 LSB) | 1 LSB (one of 24 conversions differs by 1) | extracted core against model | cal_agreement, tt |
| calibration on transistors with the comparator's noise injected, 8 repeats (96 conversions): each word against the model's over 20 noise seeds | within 1.4 standard deviations (row of the record: 3); 19.1 minutes of one core for the transistor run | extracted core against model | `make cal-transistors`, tt |

The transistor run with noise was made with 8 repeats a step, not the product's 1024: at about 12 s of one
core a conversion at tt the full 12 288 conversions would take about 41 hours, and were not run. Its figures
come from a run of records/outsar_records.toml at this release's design, outside CI (tests/cases/cal_noisy.txt
holds the repeat count).

Mismatch in these figures is the kit's MIM mismatch as its model draws it for the array as netlisted: each
bit is one draw with the sigma of a single cell (about 0.18 LSB rms for an MSB half a side), wider than a
draw scaled to the bit's whole area would be (doc/failures.md). The comparator noise is that of each corner;
the offset without mismatch.

## Timing

| event | CLK cycle of 16 | time into the conversion |
|---|---|---|
| track (SMP high) | 0 to 3 | 0 to 250 ns |
| RANGE sampled | rising edge of 0 | 0 ns |
| polarity comparison (x1.5 only) | 3, high half | 187.5 ns |
| pre-set (x1.5: MSB half, bits 4 and 3, shift unit, on one side; x1: the P side's shift unit) | 3, falling edge | 218.75 ns |
| end of sampling | 4, rising edge | 250 ns |
| 10 conversion decisions | 5 to 14 | 312.5 to 937.5 ns |
| D, DF, VALID | 15 | 937.5 ns, one cycle |
| calibration conversion: configuration A, then B after sampling | falling edges of 0 and 4 | 31.25 ns and 281.25 ns |
| calibration conversion: 7 decisions on bits 5 to 0 | 8 to 14 | 500 to 937.5 ns |

After RST_N rises, SMP rises on the third rising CLK edge (two for the synchroniser, then cycle 0).

## Dynamic performance (model)

The model (model/outsar_adc_model.sv) runs the SAR logic itself and takes its parameters from block
simulations at the same corner, all through the whole top with the extracted core: the per-bit DAC weights of
both sides with Cp (AC runs in the hold state), the comparator's noise (the cmp_noise method) and offset
without mismatch, the switch's held value over 0.35 to 1.25 V, and the share of the pre-set kick left at the
end of sampling. On a moving input the model also holds each side at vin + (aperture(vin) - line_lag) dvin/dt:
the switch opens an aperture after the CLK edge (2.6 to 2.8 ns at tt, measured on ramps through the top's own
switch drive), and the bottom-plate lines give part of it back (their time constants from an AC run of the
array and drivers). Noise is seeded (seed 1). The sine is coherent: 4096 samples, 2003 cycles, 489.0 kHz.
The mismatched arrays of the calibration section are drawn in the same weight runs with the kit's mismatch
at fixed seeds.

| figure | value | view | bench, corner |
|---|---|---|---|
| SNDR of D at -0.5 dBFS of +-0.9 V, nominal array | 60.89 dB worst (ss_hot); 60.89 to 61.81 dB over the corners | model | model, five corners |
| SFDR of D, same sine (stretch row, 70 dB) | 72.50 dB worst (tt) | model | model, five corners |
| SNDR of DF/2, same sine | 61.95 dB worst (ss_hot); 61.95 to 63.34 dB over the corners | model | model_fine, five corners |
| SFDR of DF/2, same sine (stretch row, 78 dB) | 80.30 dB worst (ff_cold) | model | model_fine, five corners |
| SNDR of D and of DF/2 at -40 dBFS | 22.95 to 24.26 dB, the same for both (DF is 2 D near mid-scale) | model | model_fine, five corners |
| SNDR gain over x1 (-0.5 dBFS of +-0.6 V, RANGE low, same noise; stretch row, 3 dB) | 3.29 dB worst (ff_hot) | model | model, five corners |
| model codes against the whole ADC on transistors, eight static inputs | 1 LSB at most | model and extracted | model, five corners |
| model codes against the whole ADC on transistors, 24 samples of the same sine (row sine_agreement, 2 LSB) | 1 LSB at every corner | model and extracted | sine, five corners |

## Static and block figures

| figure | value | view | bench, corner |
|---|---|---|---|
| resolution, range | 10.5 bits: 1536 codes over +-0.9 V differential, LSB 1.172 mV | design | |
| static code error, eight inputs over +-0.88 V | 1 LSB at the static bench's eight inputs, each converted once in its sequence; the gain after G (up to 1.00 LSB at +-0.88 V) and the rounding of an input between codes can add up to 2 LSB | extracted | static, five corners |
| range ends, -763 and +763 LSB | 2 LSB worst (tt, ss_hot, ss_cold) | extracted | static, five corners |
| x1 static code error, eight inputs over +-0.58 V and six within 1.5 LSB of zero | 1 LSB at every corner | extracted | static_x1, five corners |
| x1 range ends, -505 and +505 LSB | 0 LSB at tt; 1 LSB worst | extracted | static_x1, five corners |
| x1 clip, inputs of +-0.7 V | codes 261 and 1276 exactly | extracted | static_x1, five corners |
| RANGE changed between conversions and in the middle of two, inputs of +-0.75 V | every VALID code within 1 LSB of its own range's reading (0 at tt), none in the other range's | extracted | range_change, five corners |
| over-range inputs +-1.0 V | codes 0 and 1535 exactly | extracted | static, five corners |
| search reach alpha (768 + 24.5) | 784.8 LSB at least (limit 776, 1% beyond +-0.9 V) | extracted | cp, five corners |
| gain left after G at +-0.88 V | 1.00 LSB at most (1.13 LSB at the crossings) | extracted | cp, five corners and doc/crossings.md |
| top-plate parasitic Cp, search gain alpha | 58.5 to 60.4 fF; alpha 0.99030 (ff, low MIM) to 0.99280 (ss, high MIM) against G = 0.991486 | extracted | cp, five corners |
| start-up from VDD = 0, RST_N released at 60% of the ramp | no VALID in the first conversion; every VALID-flagged code within 1 LSB; boost capacitors at 1.0 VDD at the first VALID-flagged track | extracted | startup, tt, ss_hot, ss_cold |
| held residue on the 2.77 V/us ramp, crossings swept over the decision time | 503.3 mV at most (inside +-600 mV) | extracted | ramp, five corners |
| polarity decision to end of sampling (upper bound, from the start of the comparison) | 6.25% of Ts | extracted | ramp, five corners |
| comparator input-referred noise (an estimate from .noise over the integration window) | 0.279 mV rms at ss_hot; 0.177 to 0.282 mV over the corners (the model bench's runs) | extracted | cmp_noise, ss_hot; model, five corners |
| the noise bench's weighting against decision statistics (injected white noise) | ratio 0.959 (row: 0.8 to 1.25) | extracted | scurve, ss_hot |
| comparator offset, untrimmed, sigma of 30 seeded samples | 3.32 to 3.90 mV (worst ss_hot) | extracted | cmp_offset, five corners |
| the same at input common modes of 0.6 and 1.1 V | 3.20 to 4.82 mV (worst ss_cold at 1.1 V) | extracted | cmp_offset, ss_cold and ff_cold |
| comparator decision, 0.3 mV input | 7.55 ns at most (ss_cold) | extracted | cmp_speed, five corners |
| comparator energy | 0.882 pJ a decision at tt: over the 0.5 pJ budget, see below | extracted | cmp_speed, tt |
| sampling switch Ron over 0.35 to 1.25 V | 97.4 ohm at most | extracted | switch, five corners |
| switch Vgs at the end of tracking | 1.456 V (0.94 VDD); 1.415 V (0.91 VDD) with ff transistors at 1.55 V and 105 C | extracted | switch, ss_hot; ff_hot at 1.55 V |
| switch off after SMP falls | 4.99 ns at most (ss_cold; limit 5 ns) | extracted | switch, five corners |
| held-node leakage over 750 ns | 1.2 uV | extracted | switch, ff_hot |
| pre-set kick left after 27 ns, 100 ohm source | 4.2 uV at most | extracted | switch, five corners |
| largest device voltage of the switch | 2.000 V: over the 1.98 V limit, out of reach after three attempts | extracted | stress, ff_hot, ff_cold |
| MSB-half driver tau into its 2.0 pF line | 2.53 ns at most (ss_hot) | schematic | driver, five corners |

The comparator's offset is untrimmed and drawn from the kit's vth0 mismatch only (the combined models draw no
voff term; doc/comparator.md gives the hand estimate with it).

## Power

| part | at tt, 1.8 V, 1 MS/s, RANGE high | view | how |
|---|---|---|---|
| analog blocks | 19.1 uW: VDD 11.9 uW, VREFP 7.3 uW at 6.6 uA; VREFN absorbs 6.6 uA and is counted as zero | extracted | power deck, the whole ADC over varied codes |
| SAR logic | 47.5 uW: sequential 11.7, combinational 26.6, clock 9.2 | routed | OpenSTA on the routed netlist with its SPEF, SDF activity |
| total | 66.7 uW (limit 100) | | power bench, total_uw |

The logic's activity comes from an Icarus run of the routed netlist (benches/logic_power_tb.sv) with the
kit's timing cell models and the routed delays written by OpenSTA as SDF, at 1 MS/s: 40 conversions in x1.5
with a seeded random decision for every comparison. Glitches are therefore counted. The bench checks that
the delays were applied: the CLK to CMPCLK delay in the Icarus run (0.507 ns) must lie within OpenSTA's
shortest and longest for that path (0.503 to 0.512 ns). Icarus takes each cell's typical delay and drops
pulses shorter than a cell's delay, and it does not apply timing checks, which the flow bench covers. The
logic's outputs are loaded with the 1.6 fF input of the outsar_buf stand-ins, whose own power is in the
analog share, so no driver is counted twice.

The logic is clock-gated by when each bit changes (doc/sar_logic.md): only the Gray-coded cycle counter and
the three-buffer clock tree run at 16 MHz, the DAC bits are clocked only at the pre-set, their own decision
and the resets, and D and DF once a conversion from a copy of the decisions. That took the logic from 76.1 uW
(release 3, zero-delay activity) to 32.1 uW with glitches counted in release 4. The calibration brought it
to 47.5 uW: its output correction is formed from decisions 1 to 3 and the words at cycle 8 and meets the
code again after decision 10, so the arithmetic evaluates twice a conversion (about 16 uW in the cones of
the head and copy registers together, against 7.8 uW for release 4's arithmetic). The calibration's own
registers are clocked only while BUSY is high. The activity run converts with the words at zero; calibrated
words change the correction's value, not how often it is evaluated. The row stands in signoff/pending. The
comparator's energy of 0.882 pJ a decision is inside the analog share.

## Logic

| figure | value | view | bench |
|---|---|---|---|
| self-checking bench around the model, both ranges, DF, the calibration's sequence, words, arithmetic and control | 0 failures | RTL | logic |
| outputs unknown after reset (Icarus, RST_N low from time 0, in mid-conversion and in a calibration) | 0 | RTL | logic |
| synthesised for sky130hd | 2447 cells (178 flops, 23 clock gates), 20 800 um^2 | routed | flow |
| routed | no route violation | routed | flow |
| setup and hold slack, ss_100C_1v60 with a 5% derate | 0.248 ns and 0.853 ns, after a setup uncertainty of 6.35 ns | routed | flow |
| setup and hold slack, ff_n40C_1v95 with a 5% derate | 2.040 ns and 0.212 ns | routed | flow |
| clock gates' setup and hold slack | 17.00 and 1.236 ns at ss_100C_1v60, 22.23 and 0.213 ns at ff_n40C_1v95 | routed | flow |

The slow Liberty is at 1.60 V while the supply goes down to 1.55 V, so the SDC adds 10% of the period to the
setup uncertainty: a setup slack of 0 ns at ss_100C_1v60 is 6.35 ns of margin there. The comparator loop is
constrained with the least and most decision times that cmp_speed measures (2.33 and 7.55 ns).

## Error budget (architecture, Budgets), against what was measured

| contribution to the static code error at +-0.88 V | budget tt (corners) | measured, and how |
|---|---|---|
| quantisation | 0.5 | inherent; the logic scales the middle of each bin (doc/sar_logic.md) |
| gain after G | 0.3 (1.2) | gain_spread row: 0.20 LSB at tt, 1.00 LSB at worst over the corners, 1.13 LSB over the crossings, extracted |
| systematic offset | 0.3 (0.5) | the comparator's offset without mismatch: -0.03 to 0.01 mV (model bench, five corners) |
| pre-set residue and settling | 0.3 (0.5) | the model bench's residue share, at most 6.2e-5 of the kick, and the driver row (2.53 ns, settled to 0.25 mV in 12.6 ns of the 29 ns), extracted switch, schematic driver |
| hold leakage | 0.1 (0.5) | switch_leakage row: 1.2 uV, extracted |
| switch sampling error | 0.2 (0.3) | the model bench's held value: -2.1 to -3.9 mV on each side, common to both; 0.02 to 0.19 mV of it differential at full scale (0.16 LSB at most, ss_hot) |
| total | 1.7 (3.5) | static bench (codes_typical and codes_corners rows), extracted core: 1 LSB at the static bench's eight inputs, each converted once in its sequence; the gain after G (up to 1.00 LSB at +-0.88 V) and the rounding of an input between codes can add up to 2 LSB |

| contribution to SNDR at -0.5 dBFS (0.601 V rms), rms at the input | budget | measured, and how |
|---|---|---|
| quantisation | 0.338 mV | D: 0.46 mV, because the digital gain rounds a second time (the ideal converter with alpha = G reads 62.3 dB, the model with ideal weights, a run by hand of release 3); DF/2 rounds to half a LSB, which the model_fine bench shows as 1.2 to 1.5 dB more SNDR than D at every corner |
| comparator noise | 0.45 mV | 0.177 to 0.282 mV, the cmp_noise estimate at each corner (0.282 mV at ff_hot, 0.279 mV at ss_hot); the fine word's SNDR row needs it at or below about 0.33 mV |
| kT/C | below 0.06 mV | 0.04 mV at most, from the measured top-plate capacitance (6.7 to 9.6 pF a side) |
| switch distortion | below 0.24 mV | the held value's error moves by at most 0.19 mV over a side's 0.9 V swing, nearly a gain term; the ideal converter's SFDR is already 72.9 dB from the doubled codes, and the model reads 72.5 to 74.8 dB for D and 80.3 to 81.7 dB for DF/2 |
| pre-set residue and settling | below 0.1 mV | at most 6.2e-5 of a 180 mV kick: below 11 uV |
| total | 0.62 mV, 59.7 dB | SNDR of D 60.89 to 61.81 dB, of DF/2 61.95 to 63.34 dB (model, five corners), nominal array |

The second rounding is the price of a fixed digital gain on an 11-bit output: each raw bin is alpha LSB wide
and its middle is rounded to a code, which adds a second uniform error of about the same size. It costs
2.7 dB against an ideal 1536-code quantiser and still leaves 4.9 dB over the 56 dB row at the worst corner.
DF keeps the value to half a LSB and gives most of it back.

The comparator's energy a decision (architecture budget 0.5 pJ at tt, 6 uW at 11 decisions a conversion)
reads 0.882 pJ on the drawn cell. Release 3's cell read 0.687 pJ, but its offset sigma was 7.96 mV at ss_cold
with a 1.1 V input common mode, and the tail MT1 went from L=0.15 to 0.6 to bring it to 4.82 mV. The slower
first stage lengthens the crowbar through MT2 and MR1/MR2. Timing MT2 from FN and FP removed most of the
crowbar in scratch runs, but about 0.45 pJ remained, most of it the precharge that the noise (and so the fine
word's SNDR) needs, and those variants made wrong decisions at ss_cold. The row cmp_energy stands unmet with
out_of_reach and its five records (doc/attempts/, doc/comparator.md), as does switch_stress (2.000 V against
1.98 V at the fast corners, three records). The analog power of 19.1 uW includes the comparator.

## Plots

![static code error](plots/static_error.png)

![model spectrum at the worst corner](plots/spectrum.png)

![SNDR against amplitude, x1.5 and x1, D and DF/2](plots/sndr_amplitude.png)

![comparator offset](plots/offset.png)

![SFDR over the mismatched arrays before and after calibration](plots/calibration.png)

All five are drawn by doc/plots/plots.py (`make plots`) from the run named in the README (generated files);
the SNDR sweep runs the model (doc/plots/sndr_sweep.tcl) with the parameters that the model bench measured at
the corner of the lowest SNDR.

![comparator layout](plots/outsar_comparator_layout.png)

![switch layout](plots/outsar_bootstrap_layout.png)

The layouts, drawn by layout/plot_layout.tcl (`make layout-plots`) from the GDS that the Magic scripts write.
