# Outsar: 10.5-bit, 1 MS/s SAR ADC with a 1.5x input range, SKY130

Outsar is a differential successive-approximation ADC IP for a wearable biopotential and vital-signs chip, on
SKY130 (sky130A, 1.8 V devices, cap_mim_m3_1). MSB compensation (Shen, Li, Cantatore, Harpe, IEEE TCAS-II
69(9), 2022) extends a 10-bit capacitor DAC to +-1.5 Vref: the two halves of the MSB capacitor are pre-set
from a polarity comparison before sampling ends and reset after it, which shifts the held input by half of
Vref (here 280.5 LSB, a little more than Vref/2, so that the search covers the whole range). With Vref =
VREFP - VREFN = 0.6 V the input range is +-0.9 V differential, the LSB 1.17 mV, and the output
D[10:0] = 768 + Vin/LSB, 0 to 1535, at 1 MS/s from a 16 MHz clock, on a 1.55 to 1.98 V supply from -40 to
105 C.

This is release 5. A foreground calibration (CAL, BUSY) measures the six largest steps of the array,
decision 1 of each polarity (which also sets the range shift) and bits 7 and 6 of each side, against the
smaller capacitors that nominally equal them, and the logic adds the errors in D and DF once a conversion.
Over 20 fixed-seed arrays with the kit's MIM mismatch it lifts the worst array's SFDR of DF/2 from about
65 dB to 78 dB and more at every corner (model). The model now follows the switch's aperture on a moving
input and agrees with the transistors within 1 LSB on a stretch of the 489 kHz sine at every corner. A RANGE
pin selects x1.5 (+-0.9 V) or x1 (+-0.593 V) once a conversion, and a fine output word DF[11:0] carries the
same value as D rounded to half a LSB. The comparator and the sampling switches are drawn in Magic Tcl and
every whole-ADC bench simulates them extracted; the DAC array and its drivers are still schematic (release
6). Three rows stay unmet and are listed in signoff/pending with their best figures: the comparator's energy
and the switch's stress, both out of reach after recorded attempts, and the logic's power.

## Block diagram

```
VINP -[outsar_bootstrap]- TOPP -+--------------------+
                                |  outsar_cdac       +-[outsar_comparator]- OUTP,OUTN -+
VINN -[outsar_bootstrap]- TOPN -+  (P and N arrays)  +        (SR-latched)             |
            ^ SMP          ^ BP[9:0],BPU,BPQ  ^ BN[9:0],BNU,BNQ             ^ CMPCLK    |
            |                 [outsar_dac_driver] x2 (VREFP, VREFN rails)   |          |
            |                  ^ DP[9:0],DPU,DPQ  ^ DN[9:0],DNU (BNQ held) |          v
            +------------------------ [outsar_sar, SystemVerilog] <---------+---- CLK, RST_N, RANGE, CAL
                                                   |-> D[10:0], DF[11:0], VALID, BUSY
```

| block | what it is | source | view in the benches |
|---|---|---|---|
| outsar_bootstrap | clock-boosting NMOS sampling switch, one a side | xschem/outsar_bootstrap.sch, layout/outsar_bootstrap.tcl, notes doc/bootstrap.md | extracted (C) |
| outsar_comparator | double-tail dynamic comparator with an output SR latch | xschem/outsar_comparator.sch, layout/outsar_comparator.tcl, notes doc/comparator.md | extracted (C) |
| outsar_dac_driver | twelve inverters on VREFP/VREFN, one bank a side | xschem/outsar_dac_driver.sch | schematic |
| outsar_cdac | both capacitor arrays, 1024 units of 7.84 fF a side (C_T 8.0 pF), a 1u shift unit and a 0.5u quarter cell (the calibration's dither) | xschem/outsar_cdac.sch | schematic, 20 fF top-plate wire estimate in the top |
| outsar_sar | SAR logic with the foreground calibration, synthesisable SystemVerilog with kit clock gates, in d_cosim via Verilator | rtl/outsar_sar.sv, notes doc/sar_logic.md; flow/ for OpenROAD | RTL; routed for timing and power |
| outsar_adc_model | real-number model around the same logic | model/outsar_adc_model.sv | model |
| outsar_adc | the top, hand-written SPICE above the leaves; the logic in d_cosim with its bridges is its block outsar_logic | spice/outsar_adc.spice | |

Schematic pictures, with the netgen comparison that shows the redrawn leaves net for net equal to release 1's,
are in doc/schematics.md; the layouts are doc/plots/outsar_comparator_layout.png and
doc/plots/outsar_bootstrap_layout.png.

## Results

Release 5. Every figure comes from one run, `.ci/run` on a clean clone of commit 97e8354 with an empty HOME
(2026-12-25, 8 cores, 2227 s): `signoff run signoff/outsar.toml` ended SIGNOFF OPEN (spec 51 of 54 items
passed, the three failing rows on signoff/pending; all six planted faults caught), and the two drawn cells'
configurations ended SIGNOFF PASS. The figures are in that run's build/signoff/outsar/spec/values.csv; the
bench is the part of the figure's name before the dot. Inputs are driven through 100 ohm a side, the largest
source resistance allowed. Corners: tt (1.80 V, 27 C), ss_hot (1.55 V, 105 C), ss_cold (1.55 V, -40 C),
ff_hot (1.98 V, 105 C), ff_cold (1.98 V, -40 C).

| row | figure (bench.figure) | limit | worst | at | spread over corners | view, status |
|---|---|---|---|---|---|---|
| codes_typical | static.code_error_lsb | <= 2 LSB | 1 | tt |  | extracted core, met |
| codes_corners | static.code_error_lsb | <= 4 LSB | 1 | every corner | 1 | extracted core, met: 1 LSB at the static bench's eight inputs, each converted once in its sequence; the gain after G (up to 1.00 LSB at +-0.88 V) and the rounding of an input between codes can add up to 2 LSB |
| residue | ramp.residue_mv | <= 600 mV | 503.3 | ss_cold | 497.4 to 503.3 | extracted core, met |
| preset_time | ramp.tpre_pct | <= 8 % of Ts | 6.253 | ss_hot | 6.251 to 6.253 | extracted core, met |
| comparator_noise | cmp_noise.vn_mv | <= 0.6 mV rms | 0.2791 | ss_hot |  | extracted, met (an estimate from .noise) |
| comparator_offset | cmp_offset.offset_mv | <= 6 mV | 3.897 | ss_hot, sigma of 30 samples | 3.325 to 3.897 | extracted, met |
| sndr | model.sndr_db | >= 56 dB | 60.89 | ss_hot | 60.89 to 61.81 | model on the extracted core's parameters, met |
| model_agreement | model.code_diff_lsb | <= 2 LSB | 1 | tt, ff_hot, ff_cold | 0 to 1 | model against the extracted core, met |
| power | power.total_uw | <= 100 uW | 66.66 | tt |  | analog extracted core plus routed logic, met |
| logic_bench | logic.failures | <= 0 | 0 | tt |  | RTL, met |
| logic_reset | logic.reset_unknowns | <= 0 | 0 | tt |  | RTL, met |
| flow_violations | flow.route_violations | <= 0 | 0 | tt |  | routed, met |
| flow_setup_slow | flow.setup_slack_slow_ns | >= 0 ns | 0.248 | tt |  | routed, met (after 6.35 ns of setup uncertainty) |
| flow_hold_slow | flow.hold_slack_slow_ns | >= 0 ns | 0.8534 | tt |  | routed, met |
| flow_setup_fast | flow.setup_slack_fast_ns | >= 0 ns | 2.040 | tt |  | routed, met |
| flow_hold_fast | flow.hold_slack_fast_ns | >= 0 ns | 0.212 | tt |  | routed, met |
| sndr_gain (stretch) | model.sndr_gain_db | >= 3 dB | 3.290 | ff_hot | 3.290 to 3.610 | model, met |
| sfdr (stretch) | model.sfdr_db | >= 70 dB | 72.50 | tt | 72.50 to 74.84 | model, met |
| range_ends | static.range_ends_lsb | <= 2 LSB | 2 | tt |  | extracted core, met |
| range_ends_corners | static.range_ends_lsb | <= 4 LSB | 2 | tt, ss_hot, ss_cold | 1 to 2 | extracted core, met |
| overrange | static.overrange_lsb | <= 0 LSB | 0 | every corner | 0 | extracted core, met |
| startup | startup.code_error_lsb | <= 2 LSB | 1 | every corner | 1 | extracted core, met |
| startup_valid | startup.first_valid_pulses | <= 0 | 0 | every corner | 0 | extracted core, met |
| startup_boost | startup.boost_ratio | >= 0.9 x VDD | 1 | ss_hot | 1 to 1 | extracted core, met |
| analog_power | power.analog_uw | <= 65 uW | 19.14 | tt |  | extracted core, met |
| logic_power | power.logic_uw | <= 25 uW | 47.52 | tt |  | routed with SDF activity, missed: four recorded attempts, and the calibration's arithmetic |
| driver_tau | driver.tau_ns | <= 3 ns | 2.526 | ss_hot | 1.070 to 2.526 | schematic, met |
| gain_spread | cp.gain_error_lsb | <= 1.2 LSB | 0.9951 | ss_cold | 0.2001 to 0.9951 | extracted core, met |
| reach | cp.reach_lsb | >= 776 LSB | 784.8 | ff_hot | 784.8 to 786.8 | extracted core, met |
| static_x1 | static_x1.code_error_lsb | <= 2 LSB | 1 | tt |  | extracted core, met |
| static_x1_corners | static_x1.code_error_lsb | <= 4 LSB | 1 | every corner | 1 | extracted core, met |
| x1_ends | static_x1.range_ends_lsb | <= 2 LSB | 0 | tt |  | extracted core, met |
| x1_ends_corners | static_x1.range_ends_lsb | <= 4 LSB | 1 | ss_hot, ss_cold, ff_hot, ff_cold | 0 to 1 | extracted core, met |
| x1_clip | static_x1.clip_lsb | <= 0 LSB | 0 | every corner | 0 | extracted core, met |
| range_change | range_change.code_error_lsb | <= 2 LSB | 0 | tt |  | extracted core, met |
| range_change_corners | range_change.code_error_lsb | <= 4 LSB | 1 | ss_hot, ss_cold, ff_cold | 0 to 1 | extracted core, met |
| range_change_wrong | range_change.wrong_range | <= 0 | 0 | every corner | 0 | extracted core, met |
| sndr_fine | model_fine.sndr_fine_db | >= 61.5 dB | 61.95 | ss_hot | 61.95 to 63.34 | model on the extracted core's parameters, met |
| sfdr_fine (stretch) | model_fine.sfdr_fine_db | >= 78 dB | 80.30 | ff_cold | 80.30 to 81.71 | model, met |
| sine_agreement | sine.code_diff_lsb | <= 2 LSB | 1 | every corner | 1 | model against the extracted core on a moving input, met |
| cal_sndr | model_cal.cal_sndr_db | >= 61.0 dB | 61.86 | ss_hot | 61.86 to 62.96 | model on the extracted core's parameters, 20 mismatched arrays, met |
| cal_sfdr | model_cal.cal_sfdr_db | >= 75 dB | 77.80 | ss_hot | 77.80 to 80.66 | model, 20 mismatched arrays, met |
| cal_bias | cal_bias.bias_lsb | <= 0.02 LSB | 0.0187 | ff_cold |  | model, met |
| cal_agreement | cal_agreement.code_diff_lsb | <= 1 LSB | 1 | tt |  | model against the extracted core, met |
| cal_busy_conversions | cal_busy.busy_conversions | = 12 288 | 12 288 | tt |  | the top's d_cosim logic with its bridges, met |
| cmp_decision | cmp_speed.t_dec_ns | <= 10 ns | 7.553 | ss_cold | 3.894 to 7.553 | extracted, met |
| cmp_large_inputs | cmp_speed.errors | <= 0 | 0 | every corner | 0 | extracted, met |
| cmp_energy | cmp_speed.e_pj | <= 0.5 pJ | 0.8816 | tt |  | extracted, missed: out of reach after five recorded attempts |
| comparator_offset_cm | cmp_offset.offset_mv | <= 6 mV | 4.823 | ss_cold at 1.1 V common mode, sigma of 30 samples | 3.202 to 4.823 | extracted, met |
| noise_method | scurve.ratio | 0.8 to 1.25 | 0.959 | ss_hot |  | extracted, met |
| switch_ron | switch.ron_ohm | <= 240 ohm | 97.44 | ss_hot | 29.76 to 97.44 | extracted, met |
| switch_vgs | switch.vgs_end | >= 1.395 V | 1.456 | ss_hot |  | extracted, met |
| switch_vgs_low_supply | switch.vgs_end | >= 1.395 V | 1.415 | ff_hot at 1.55 V |  | extracted, met (a crossing kept as a row) |
| switch_off | switch.toff_ns | <= 5 ns | 4.986 | ss_cold | 2.240 to 4.986 | extracted, met |
| switch_leakage | switch.leak_uv | <= 60 uV | 1.220 | ff_hot |  | extracted, met |
| switch_kick | switch.kick_mv | <= 0.06 mV | 0.004243 | ss_hot | 0.0003277 to 0.004243 | extracted, met |
| switch_stress | stress.vmax_v | <= 1.98 V | 2.000 | ff_hot | 1.999 to 2.000 | extracted, missed: out of reach after three recorded attempts |

Rows codes_typical to sfdr are the specification's (locked); range_ends and the rows after it are the
project's own (signoff/outsar.toml). "Extracted core" means the comparator and both switches extracted from
their layouts (capacitance only) in a top whose array and drivers are schematic; signoff's own table calls
such a run "met on the schematic", because not every cell of the bench is drawn. The model's parameters come
from block simulations of that same top at each corner, and its SNDR is taken at the corner's own
comparator noise. The comparator's offset is untrimmed. The static_x1 and range_change rows run with the
RANGE pin low or switching; every other whole-ADC row runs with it high (x1.5). The calibration rows
(cal_sndr, cal_sfdr) run the model's calibration with 128 repeats a step (the model's default; the
product's logic uses 1024), over 20 fixed-seed arrays drawn with the kit's MIM mismatch as its model draws it
for the array as netlisted, which is wider than a per-area draw would be (doc/failures.md). The block rows of
release 3 held at the eight crossing corners (doc/crossings.md); the comparator of release 4 and this
release's array change were not rerun there.

Three rows stand unmet in signoff/pending with their best figures. cmp_energy and switch_stress carry
out_of_reach with their records (doc/attempts/): the comparator's 0.882 pJ is the price of the offset at
1.1 V common mode and of the noise that the fine word's SNDR needs, and the switch's limit equals VDD at the
fast corners. logic_power (47.5 uW against 25 uW; 32.1 uW before the calibration) is listed with four
recorded attempts; the calibration's correction evaluates the output arithmetic a second time a conversion
(doc/datasheet.md, Power). The total power row is met with 33 uW to spare.

The planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| dac_bits_crossed | the N side's drivers of bits 6 and 5 swapped in the top | codes_typical (static) |
| cdac_bit7_short | one capacitor of the array with 240 units instead of 256 | sndr_fine (model_fine), at every corner |
| first_conversion_valid | the logic flags the first conversion after reset VALID | startup_valid (startup) |
| preset_unit_wrong_side | the logic pre-sets the P side's shift unit for a negative polarity | logic_bench (logic) |
| range_applied_at_once | the logic reads RANGE directly instead of the value latched at the start of the conversion | range_change (range_change), at tt |
| cal_word_sign | the output arithmetic adds the bit-7 calibration words with the wrong sign | cal_sfdr (model_cal) |
| comparator_latch_crossed | a via of the latch's cross-coupling dropped onto the inverter's own drain track, in the comparator layout | lvs (signoff/outsar_comparator.toml) |

The drawn cells have their own sign-off configurations, each with the lock's tt, ss_hot and ff_cold corners:

| configuration | drc | lvs | row | worst | planted fault |
|---|---|---|---|---|---|
| signoff/outsar_comparator.toml | no violation | match | cmp_decision_drawn, t_dec_ns <= 10 | 6.35 ns (ss_hot) | comparator_latch_crossed, caught by lvs |
| signoff/outsar_bootstrap.toml | no violation | match | switch_ron_drawn, ron_ohm <= 240 | 97.4 ohm (ss_hot) | none: the layout fault is the comparator's |

The comparator is 732 um2, the switch 4418 um2. The synthesised logic has 2447 cells (178 flops, 23 clock
gates) in 20 800 um2; release 4's had 733 cells, and the calibration's words, accumulator, counters and
correction make the difference.

CI's total time is 2227 s (37 minutes), over the specification's aim of 30 minutes (.ci/run on a clean clone
of 97e8354 with an empty HOME, 8 cores). Of it, `signoff run signoff/outsar.toml` took 1511 s for its rows and
421 s for its six planted faults; the build, with the OpenROAD flow of the larger logic on one job, the
known-answer tests and the two drawn cells' configurations took the remaining 5 minutes. The clean-clone CI of
e50470a, a day earlier with one bench fewer, took 2945 s; the difference was not traced to a change. In the
clean-clone run of af3343f the rows' runs added up to about 200 core-minutes (the comparator's offset samples
60, the new sine bench 30, the ramp 20, static_x1 18, model 14, static 12, model_cal 10, cal_agreement 7). The
runs start in the order of the rows, so the S-curve and the calibration on transistors, whose rows come late,
start late and end the run nearly alone. Bringing CI back to 30 minutes (simulator time, the flow beside the
benches) is part of release 6.
Commits after 97e8354 change only text.

## Use

Two commands, from the repository's root, on a machine with the tools below:

- `make demo` builds everything (xschem netlists, the d_cosim library, the two layouts, the OpenROAD flow of
  the logic) and runs the main job:
  the whole ADC at tt converting the eight static inputs, the range ends and the two over-range inputs,
  printing each input, code and ideal code.
- `make test` runs the tests: the project's own known-answer tests (`make check`), `signoff run` whole on each
  configuration in signoff/, then prints signoff/pending. `.ci/run` installs what it uses, builds from source
  and calls `make test`.

The project needs `signoff`, the sign-off tool of this workplace: it runs the benches at every corner, checks
the drawn cells' DRC and LVS, plants the faults and holds each figure to the specification. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; SIGNOFF FAIL is a failure. It also needs ngspice 45 (with d_cosim), xschem, Verilator,
Icarus, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts under $FLOW_HOME, Magic, Netgen, KLayout,
Tcl 8.6 and the sky130A kit under $PDK_ROOT.

Other make targets: `make crossings` (block benches at the crossing corners, outside CI, doc/crossings.md),
`make cal-transistors` (the calibration on transistors with the comparator's noise injected, outside CI:
records/outsar_records.toml, with the repeat count of tests/cases/cal_noisy.txt), `make layout-plots`
(layout pictures, Tcl in Magic), `make schematic-plots` (schematic pictures; needs
Debian's librsvg2-bin and pngquant), `make plots` (the datasheet's plots from the last signoff run, with an SNDR sweep
of the model; Python with matplotlib and numpy, `pip install matplotlib`, because Tcl has no plotting library
here).

Using the top in your own deck: include the four leaf netlists (build/netlist/ or, for the drawn cells,
`signoff extract signoff/outsar_comparator.toml outsar_comparator` and the same for the switch) and
spice/outsar_adc.spice, set `.param vdd=<supply>` (the logic bridges take their levels from it), and replace
`$ROOT` in the d_cosim line with the repository's path (signoff does this for its runs). Tie RANGE to VDD
for x1.5 or to VSS for x1 (benches/range_change.sp switches it), and CAL to VSS or to the system's
calibration request (benches/cal_agreement.sp raises it from the start). The benches in benches/ show the
hook-up.

## Repository

| folder | what |
|---|---|
| xschem/ | the four leaf cells with their symbols, xschemrc, and the rule for the schematic pictures |
| layout/ | Magic Tcl of the comparator and the switch, and the picture script |
| spice/ | outsar_adc.spice, the hand-written top |
| rtl/ | the SAR logic, its d_cosim wrapper and the build rule of the d_cosim library |
| model/ | the real-number model of the ADC around the SAR logic, and its driver for the model bench |
| flow/ | ORFS configuration, SDC and the floorplan and post-CTS hooks of the logic on sky130hd (`make flow`) |
| benches/ | ngspice decks, the Tcl command benches (ramp, scurve, model, model_fine, model_cal, cal_bias, cal_agreement, cal_noisy, sine, logic, flow) with their shared procedures, the SNDR measurement and the logic power script |
| signoff/ | the locked limits (outsar.limits.toml, a copy of the lock), the configurations, pending |
| crossings/ | the crossing corners' configuration and its table script |
| records/ | the configuration of the records too long for CI (the calibration on transistors with noise) |
| tests/ | known-answer tests of the S-curve fit, of the SNDR measurement and of the calibration benches' arithmetic, the logic bench and reset test (tests/logic/), test inputs in tests/cases/ (static inputs of both ranges, ramp crossings, sine settings, code files), planted faults in tests/faults/ |
| doc/ | datasheet, design notes of the blocks, design failures, review table (design_review.rst), the records of the attempts on unmet rows (doc/attempts/), crossings, schematics |
