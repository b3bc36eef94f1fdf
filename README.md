# Outsar: 10.5-bit, 1 MS/s SAR ADC with a 1.5x input range, SKY130

Outsar is a differential successive-approximation ADC IP for a wearable biopotential and vital-signs chip, on
SKY130 (sky130A, 1.8 V devices, cap_mim_m3_1). MSB compensation (Shen, Li, Cantatore, Harpe, IEEE TCAS-II
69(9), 2022) extends a 10-bit capacitor DAC to +-1.5 Vref: the two halves of the MSB capacitor are pre-set
from a polarity comparison before sampling ends and reset after it, which shifts the held input by half of
Vref. With Vref = VREFP - VREFN = 0.6 V the input range is +-0.9 V differential, the LSB 1.17 mV, and the
output D[10:0] = 768 + Vin/LSB, 0 to 1535, at 1 MS/s from a 16 MHz clock, on a 1.55 to 1.98 V supply from
-40 to 105 C.

This is release 1: the whole circuit on transistors (first-cut blocks, sized with reasons), the SAR logic in
ngspice through d_cosim, every transistor bench at five corners. The core is not drawn yet and the
real-number model, the logic bench and the OpenROAD flow come in later releases; signoff/pending lists all
that is open.

## Block diagram

```
VINP -[outsar_bootstrap]- TOPP -+--------------------+
                                |  outsar_cdac       +-[outsar_comparator]- OUTP,OUTN -+
VINN -[outsar_bootstrap]- TOPN -+  (P and N arrays)  +        (SR-latched)             |
            ^ SMP                   ^ BP[9:0]  ^ BN[9:0]                 ^ CMPCLK      |
            |                 [outsar_dac_driver] x2 (VREFP, VREFN rails)   |          |
            |                           ^ DP[9:0]  ^ DN[9:0]                |          v
            +------------------------ [outsar_sar, SystemVerilog] <---------+---- CLK, RST_N
                                                   |-> D[10:0], VALID
```

| block | what it is | source |
|---|---|---|
| outsar_bootstrap | clock-boosting NMOS sampling switch, one a side | xschem/outsar_bootstrap.sch, notes doc/bootstrap.md |
| outsar_comparator | double-tail dynamic comparator with an output SR latch | xschem/outsar_comparator.sch, notes doc/comparator.md |
| outsar_dac_driver | ten inverters on VREFP/VREFN, one bank a side | xschem/outsar_dac_driver.sch |
| outsar_cdac | both capacitor arrays, 1024 units of 6.0 fF a side (C_T 6.15 pF) | xschem/outsar_cdac.sch |
| outsar_sar | SAR logic, synthesisable SystemVerilog, in d_cosim via Verilator | rtl/outsar_sar.sv, notes doc/sar_logic.md |
| outsar_adc | the top, hand-written SPICE above the leaves | spice/outsar_adc.spice |

## Results

Release 1, all on the schematic (no layout is extracted yet) with the kit's corners: tt (1.80 V, 27 C),
ss_hot (1.55 V, 105 C), ss_cold (1.55 V, -40 C), ff_hot (1.98 V, 105 C), ff_cold (1.98 V, -40 C). Every
figure comes from one run, CI's `signoff run signoff/outsar.toml` (its own table is
build/signoff/outsar/spec/table.md); the bench is the part of the figure's name before the dot. Inputs are driven through 100 ohm a side, the largest source resistance
allowed.

| row | figure (bench.figure) | limit | worst | at | spread over corners | view, status |
|---|---|---|---|---|---|---|
| codes_typical | static.code_error_lsb | <= 2 LSB | 1 | tt |  | schematic, met |
| codes_corners | static.code_error_lsb | <= 4 LSB | 2 | ff_hot | 1 to 2 | schematic, met |
| residue | ramp.residue_mv | <= 600 mV | 398 | ss_cold | 392 to 398 | schematic, met |
| preset_time | ramp.tpre_pct | <= 8 % of Ts | 6.25 | ff_cold | 6.25 to 6.25 | schematic, met |
| comparator_noise | cmp_noise.vn_mv | <= 0.6 mV rms | 0.325 | ss_hot |  | schematic, met |
| comparator_offset | cmp_offset.offset_mv | <= 6 mV | 4.43 | ss_cold, sigma of 30 samples | 3.71 to 4.43 | schematic, met |
| sndr | model.sndr_db | >= 56 dB | not measured | | | pending: not built yet (release 3) |
| model_agreement | model.code_diff_lsb | <= 2 LSB | not measured | | | pending: not built yet (release 3) |
| power | power.total_uw | <= 100 uW | not measured | | | pending: not built yet (release 3) |
| logic_bench | logic.failures | <= 0  | not measured | | | pending: not built yet (release 3) |
| logic_reset | logic.reset_unknowns | <= 0  | not measured | | | pending: not built yet (release 3) |
| flow_violations | flow.route_violations | <= 0  | not measured | | | pending: not built yet (release 3) |
| flow_setup_slow | flow.setup_slack_slow_ns | >= 0 ns | not measured | | | pending: not built yet (release 3) |
| flow_hold_slow | flow.hold_slack_slow_ns | >= 0 ns | not measured | | | pending: not built yet (release 3) |
| flow_setup_fast | flow.setup_slack_fast_ns | >= 0 ns | not measured | | | pending: not built yet (release 3) |
| flow_hold_fast | flow.hold_slack_fast_ns | >= 0 ns | not measured | | | pending: not built yet (release 3) |
| sndr_gain (stretch) | model.sndr_gain_db | >= 3 dB | not measured | | | pending: not built yet (release 3) |
| sfdr (stretch) | model.sfdr_db | >= 70 dB | not measured | | | pending: not built yet (release 3) |
| overrange | static.overrange_lsb | <= 0 LSB | 0 | tt | 0 to 0 | schematic, met |
| startup | startup.code_error_lsb | <= 2 LSB | 1 | tt | 1 to 1 | schematic, met |
| analog_power | power.analog_uw | <= 65 uW | 10.4 | tt |  | schematic, met |
| driver_tau | driver.tau_ns | <= 3 ns | 1.99 | ss_hot | 0.83 to 1.99 | schematic, met |
| gain_spread | cp.gain_error_lsb | <= 1.2 LSB | 1.15 | ff_cold | 0.0112 to 1.15 | schematic, met |
| cmp_decision | cmp_speed.t_dec_ns | <= 10 ns | 4.17 | ss_cold | 1.78 to 4.17 | schematic, met |
| cmp_large_inputs | cmp_speed.errors | <= 0  | 0 | tt | 0 to 0 | schematic, met |
| cmp_energy | cmp_speed.e_pj | <= 0.5 pJ | 0.479 | tt |  | schematic, met |
| noise_method | scurve.ratio | 0.8 to 1.25 | 0.957 | ss_hot |  | schematic, met |
| switch_ron | switch.ron_ohm | <= 240 ohm | 103 | ss_hot | 38.1 to 103 | schematic, met |
| switch_vgs | switch.vgs_end | >= 1.395 V | 1.48 | ss_hot |  | schematic, met |
| switch_off | switch.toff_ns | <= 5 ns | 4.71 | ss_cold | 2.24 to 4.71 | schematic, met |
| switch_leakage | switch.leak_uv | <= 60 uV | 1.32 | ff_hot |  | schematic, met |
| switch_kick | switch.kick_mv | <= 0.06 mV | 0.00358 | ff_hot | 9.09e-05 to 0.00358 | schematic, met |
| switch_stress | stress.vmax_v | <= 1.98 V | 2 (missed) | ff_hot | 1.99 to 2 | schematic, missed: pending after three recorded attempts |

Rows codes_typical to sfdr are the specification's (locked); overrange and the rows after it are the
project's own (signoff/outsar.toml). codes_corners and comparator_noise name the extracted core in the specification:
they are held on the schematic here, and the drawn core is pending (release 2). The comparator's offset is
untrimmed. The power row's total waits for the logic's power from OpenSTA; the analog part is 10.4 uW.
Run: CI's `.ci/run` on a clean clone of commit 4da0e5a (2026-12-23), SIGNOFF OPEN (spec 20 of 31 items
passed, every failing row on signoff/pending; the planted fault caught); the same figures are in that run's
build/signoff/outsar/spec/values.csv. Run again on a clean clone of fe06226 (the command benches' shared
ngspice runner): the same figures, spec 20 of 31, the fault caught; that clone lay outside the workspace, so
signoff's lock comparison had no lock to read there (not applicable). The commits after fe06226 change only
this text.

CI's total time: 606 s for 4da0e5a and 855 s for fe06226 (.ci/run on a clean clone with an empty HOME, 8
cores: build, `signoff run` with its planted fault, pending list; signoff runs its simulations in parallel,
and the scurve bench, about 3.5 minutes on one core, is among the longest).

## Use

Two commands, from the repository's root, on a machine with the tools below:

- `make demo` builds everything (xschem netlists, the d_cosim library) and runs the main job: the whole ADC at
  tt converting the eight static inputs and the two over-range ones, printing each input, code and ideal code.
- `make test` runs the tests: `signoff run` whole on each configuration in signoff/, then prints
  signoff/pending. `.ci/run` installs what it uses, builds from source and calls `make test`.

The project needs `signoff`, the sign-off tool of this workplace: it runs the benches at every corner and holds
each figure to the specification. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, which is the state of this release; SIGNOFF FAIL is a
failure. It also needs ngspice 45 (with d_cosim), xschem, Verilator, Icarus, Yosys and the sky130A kit under
$PDK_ROOT.

Using the top in your own deck: include the four netlists from build/netlist/ and spice/outsar_adc.spice, set
`.param vdd=<supply>` (the logic bridges take their levels from it), and replace `$ROOT` in the d_cosim line
with the repository's path (signoff does this for its runs). The benches in benches/ show the hook-up.

## Repository

| folder | what |
|---|---|
| xschem/ | the four leaf cells and xschemrc |
| spice/ | outsar_adc.spice, the hand-written top |
| rtl/ | the SAR logic, its d_cosim wrapper and the build rule of the d_cosim library |
| benches/ | ngspice decks, and the command scripts of the ramp and scurve benches with their shared ngspice runner (ngspice_run.py) |
| signoff/ | the locked limits (outsar.limits.toml, a copy of the lock), the configuration, pending |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | datasheet, design notes of the blocks, design failures, review table |
