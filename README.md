# Outsar: 10.5-bit, 1 MS/s SAR ADC with a 1.5x input range, SKY130

Outsar is a differential successive-approximation ADC IP for a wearable biopotential and vital-signs chip, on
SKY130 (sky130A, 1.8 V devices, cap_mim_m3_1). MSB compensation (Shen, Li, Cantatore, Harpe, IEEE TCAS-II
69(9), 2022) extends a 10-bit capacitor DAC to +-1.5 Vref: the two halves of the MSB capacitor are pre-set
from a polarity comparison before sampling ends and reset after it, which shifts the held input by half of
Vref (here 280.5 LSB, a little more than Vref/2, so that the search covers the whole range). With Vref =
VREFP - VREFN = 0.6 V the input range is +-0.9 V differential, the LSB 1.17 mV, and the output
D[10:0] = 768 + Vin/LSB, 0 to 1535, at 1 MS/s from a 16 MHz clock, on a 1.55 to 1.98 V supply from -40 to
105 C.

This is release 2: the corners and their crossings closed, the review of release 1 answered, and the
comparator and the sampling switches drawn in Magic Tcl, so that every whole-ADC bench simulates them
extracted. The DAC array and its drivers are still schematic, the real-number model, the logic bench and the
OpenROAD flow come in the next release; signoff/pending lists all that is open.

## Block diagram

```
VINP -[outsar_bootstrap]- TOPP -+--------------------+
                                |  outsar_cdac       +-[outsar_comparator]- OUTP,OUTN -+
VINN -[outsar_bootstrap]- TOPN -+  (P and N arrays)  +        (SR-latched)             |
            ^ SMP                 ^ BP[9:0],BPU  ^ BN[9:0],BNU             ^ CMPCLK    |
            |                 [outsar_dac_driver] x2 (VREFP, VREFN rails)   |          |
            |                         ^ DP[9:0],DPU  ^ DN[9:0],DNU          |          v
            +------------------------ [outsar_sar, SystemVerilog] <---------+---- CLK, RST_N
                                                   |-> D[10:0], VALID
```

| block | what it is | source | view in the benches |
|---|---|---|---|
| outsar_bootstrap | clock-boosting NMOS sampling switch, one a side | xschem/outsar_bootstrap.sch, layout/outsar_bootstrap.tcl, notes doc/bootstrap.md | extracted (C) |
| outsar_comparator | double-tail dynamic comparator with an output SR latch | xschem/outsar_comparator.sch, layout/outsar_comparator.tcl, notes doc/comparator.md | extracted (C) |
| outsar_dac_driver | eleven inverters on VREFP/VREFN, one bank a side | xschem/outsar_dac_driver.sch | schematic |
| outsar_cdac | both capacitor arrays, 1024 units of 7.84 fF a side (C_T 8.0 pF) and a 1u shift unit | xschem/outsar_cdac.sch | schematic, 20 fF top-plate wire estimate in the top |
| outsar_sar | SAR logic, synthesisable SystemVerilog, in d_cosim via Verilator | rtl/outsar_sar.sv, notes doc/sar_logic.md | RTL |
| outsar_adc | the top, hand-written SPICE above the leaves | spice/outsar_adc.spice | |

Schematic pictures, with the netgen comparison that shows the redrawn leaves net for net equal to release 1's,
are in doc/schematics.md; the layouts are doc/plots/outsar_comparator_layout.png and
doc/plots/outsar_bootstrap_layout.png.

## Results

RESULTS_RUN

| row | figure (bench.figure) | limit | worst | at | spread over corners | view, status |
|---|---|---|---|---|---|---|
RESULTS_TABLE

Rows codes_typical to sfdr are the specification's (locked); range_ends and the rows after it are the
project's own (signoff/outsar.toml). "Extracted core" means the comparator and both switches extracted from
their layouts (capacitance only) in a top whose array and drivers are schematic; signoff's own table calls
such a run "met on the schematic", because not every cell of the bench is drawn. The comparator's offset is
untrimmed. The block rows also hold at the eight crossing corners (doc/crossings.md), except where that
document says otherwise.

The drawn cells have their own sign-off configurations, each with the lock's tt, ss_hot and ff_cold corners:

| configuration | drc | lvs | row | worst | planted fault |
|---|---|---|---|---|---|
DRAWN_TABLE

CI_TIME

## Use

Two commands, from the repository's root, on a machine with the tools below:

- `make demo` builds everything (xschem netlists, the d_cosim library, the two layouts) and runs the main job:
  the whole ADC at tt converting the eight static inputs, the range ends and the two over-range inputs,
  printing each input, code and ideal code.
- `make test` runs the tests: the project's own known-answer tests (`make check`), `signoff run` whole on each
  configuration in signoff/, then prints signoff/pending. `.ci/run` installs what it uses, builds from source
  and calls `make test`.

The project needs `signoff`, the sign-off tool of this workplace: it runs the benches at every corner, checks
the drawn cells' DRC and LVS, plants the faults and holds each figure to the specification. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; SIGNOFF FAIL is a failure. It also needs ngspice 45 (with d_cosim), xschem, Verilator,
Icarus, Yosys, Magic, Netgen, KLayout, Tcl 8.6 and the sky130A kit under $PDK_ROOT.

Other make targets: `make crossings` (block benches at the crossing corners, outside CI, doc/crossings.md),
`make layout-plots` (layout pictures, Tcl in Magic), `make schematic-plots` (schematic pictures; needs
Debian's librsvg2-bin and pngquant), `make plots` (the datasheet's plots from the last signoff run; Python
with matplotlib, `pip install matplotlib`, because Tcl has no plotting library here).

Using the top in your own deck: include the four leaf netlists (build/netlist/ or, for the drawn cells,
`signoff extract signoff/outsar_comparator.toml outsar_comparator` and the same for the switch) and
spice/outsar_adc.spice, set `.param vdd=<supply>` (the logic bridges take their levels from it), and replace
`$ROOT` in the d_cosim line with the repository's path (signoff does this for its runs). The benches in
benches/ show the hook-up.

## Repository

| folder | what |
|---|---|
| xschem/ | the four leaf cells with their symbols, xschemrc, and the rule for the schematic pictures |
| layout/ | Magic Tcl of the comparator and the switch, and the picture script |
| spice/ | outsar_adc.spice, the hand-written top |
| rtl/ | the SAR logic, its d_cosim wrapper and the build rule of the d_cosim library |
| benches/ | ngspice decks, and the Tcl command benches ramp and scurve with their shared procedures |
| signoff/ | the locked limits (outsar.limits.toml, a copy of the lock), the configurations, pending |
| crossings/ | the crossing corners' configuration and its table script |
| tests/ | the S-curve fit's known-answer test, its inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design notes of the blocks, design failures, review table (design_review.rst), crossings, schematics |
