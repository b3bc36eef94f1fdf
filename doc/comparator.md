# outsar_comparator

Schematic leaf `xschem/outsar_comparator.sch`, ports `INP INN CLK OUTP OUTN VDD VSS`. Benches
`benches/cmp_offset.sp`, `benches/cmp_noise.sp`, `benches/cmp_speed.sp`. All figures below are schematic unless a section says otherwise
(no extraction), from the named deck and corner, with the kit's combined library.

## Topology

Double-tail dynamic comparator (Schinkel et al., ISSCC 2007) with an output SR latch (R8).

- CLK low (reset): MP1/MP2 precharge FN/FP to VDD; MR1/MR2 (gates FN/FP) hold the latch nodes LP/LN at 0;
  MT2 is off (CLKB high). LP = LN = 0 give SB = RB = 1, so the NAND latch holds OUTP/OUTN.
- CLK high (compare): MT1 turns on and the input pair MIP/MIN discharges FN/FP (no added capacitor: the
  pair's drains and the MR gates, about 28 fF a side, integrate); the side with the higher input falls faster. When FN/FP approach Vthn, MR1/MR2 release LP/LN, MT2 (via CLKB) feeds the
  cross-coupled latch, and it regenerates. INP > INN: FN falls first, LP rises, SB falls, OUTP = 1, OUTN = 0.
- SR latch: two NAND gates (OUTP = NAND(SB, OUTN), OUTN = NAND(RB, OUTP)) fed by two skewed inverters
  (LP to SB, LN to RB, PMOS W=2 against NMOS W=0.5, high trip point), so a latch sitting near its metastable
  point does not set it. The outputs change only when a decision is reached; a decision not reached before
  the falling edge leaves the previous one, and the logic captures on the falling edge that resets the core.

## Sizes and reasons

| device | size (um) | reason |
|---|---|---|
| MIP, MIN | nfet_01v8_lvt W=12 L=0.5 nf=4 | 6 um2 for offset (3.15 mV, see below); W/L = 24 puts the pair in moderate inversion (gm/I about 9 /V, low noise per fF of integration capacitance); lvt so CM 0.6 V works at ss_cold and for the lvt's better total mismatch (no voff slope) |
| MT1 | nfet W=0.42 L=0.6 | first-stage tail switch, minimum width: FN/FP fall slowly against the second stage, so the latch PMOS share of the offset falls (sensitivity at ss_cold 0.31 with W=1, 0.13 with W=0.5, L=0.15); L=0.6 since release 4, because at input common mode 1.1 V MT1 sets the tail current (see Offset over the input common mode); T about 2.9 ns at ss_hot |
| MP1, MP2 | pfet W=1 | precharge in the 31 ns reset, small so they add little to FN/FP |
| (CFN, CFP) | removed | the 2.2x2.2 MIM (12 fF a side) went to pay for the stronger MT2: FN/FP keep about 28 fF (pair drains, MR gates, MP drains); noise 0.33 mV at ss_hot, within 0.45 |
| MR1, MR2 | nfet_01v8_lvt W=1.5 L=0.5 | hold LP/LN low in reset; lvt releases late (first-stage gain 13.9 at ss_hot); W=2 lowered the latch PMOS share at tt (W=4 raised it at ss_cold, 0.31 to 0.36); 1.5 on the drawn cell shortens the crowbar through MT2 and MR (0.687 against 0.733 pJ at tt) for 4.36 mV of offset at ss_cold (0.7 gave 6.7 mV) |
| MT2 | pfet W=0.85 | second-stage tail: the latch PMOS run at a higher overdrive (lower gm/I) when the latch takes over, so their mismatch reaches the input less (sensitivity at ss_cold 0.31 with W=0.5, 0.16 with W=1, 0.11 with W=2, first stage unchanged); its crowbar through MR costs energy (W=1 with the old first stage: 0.536 pJ at tt), limited to 0.48 pJ |
| MLP1/2, MLN1/2 | pfet W=1, nfet W=1, L=0.15 | latch; fast regeneration at ss_cold (longer PMOS was too slow, doc/failures.md); wider or longer PMOS raise the sensitivity more than they cut the mismatch (ss_cold: W=4 0.66, L=0.3 0.47, W=2 L=0.3 0.63, against 0.31) |
| MCKP, MCKN | pfet W=2, nfet W=2 | CLKB inverter for MT2 |
| MSP/MRP, MSN/MRN | pfet W=2, nfet W=0.5 | skewed inverters (high trip point) LP/LN to SB/RB |
| MA1..4, MB1..4 | W=1.5 | NAND SR latch, drives 10 fF plus the other NAND in about 0.3 ns |

Every matched half is a separate instance (its own mismatch draw).

## Hand estimates

Noise (R13): vn^2 ~ 2 gamma kT Veff / (C_L V_swing), with V_swing = VDD - Vthn. At ss_hot: kT = 5.22e-21 J,
gamma = 1, Veff = 2I/gm about 0.2 V (moderate inversion), C_L about 28 fF a side (no added capacitor since
the offset rework), V_swing = 1.55 - 0.45 = 1.1 V: vn = 0.26 mV. The bench's first-stage figure is 0.317 mV
(about 20% higher, as before: gamma Veff is above 0.2 V). With the 12 fF MIM (40 fF a side) it read 0.286 mV.

Offset (R11), both mismatch slopes of the kit. The combined library applies only the vth0 term
(`sw_mm_vth0_*`: nfet_01v8 3.356, nfet_01v8_lvt 5.456, pfet_01v8 5.856 mV.um); the kit's mismatch
parameters (`parameters/invariant.spice`, `libs.ref/.../*mismatch.corner.spice`) also give a voff slope:
nfet_01v8 7.0 mV.um, nfet_01v8_lvt 0, pfet_01v8 0 (0.007 in one sub-bin). In weak and moderate inversion a
voff shift acts like a vth shift, so the two add in quadrature. Pair sigma = A sqrt(2/WL), times the
sensitivity to the input, measured by putting a 10 mV source in series with one gate (cmp_offset, no
mismatch; script build/scratch/cmp/sens/sens.sh). Columns: first cut at tt, first cut at ss_cold, this version
(MT1 W=0.42, MT2 W=0.85, no CFN/CFP) at ss_cold:

| pair | A (mV.um), vth0 / voff | WL | pair sigma | sensitivity tt / ss_cold / now ss_cold | at input, now ss_cold |
|---|---|---|---|---|---|
| MIP/MIN lvt | 5.456 / 0 | 6 | 3.15 mV | 1.0 / 1.0 / 1.0 | 3.15 mV |
| MR1/2 lvt | 5.456 / 0 | 1 | 7.7 mV | 0.075 / 0.082 / 0.061 | 0.47 mV |
| MLP1/2 pfet | 5.856 / (0 .. 7.0) | 0.15 | 21.4 .. 33.3 mV | 0.146 / 0.312 / 0.104 | 2.2 .. 3.5 mV |
| MLN1/2 | | | | 0.003 / 0.002 / 0.000 | negligible |

First cut at ss_cold: 7.4 mV expected by vth0 alone (6.43 mV measured on the 30 seeds). Now: 3.9 mV by vth0
(4.43 mV measured), 4.8 mV if the pfet voff slope applies to the latch PMOS. The latch PMOS mismatch is a
current mismatch against the differential current that MR1/MR2 pass from FN/FP; it is largest at ss_cold,
where the pfet is near threshold and a weak MT2 leaves the latch PMOS at a high gm/I. A stronger MT2 (higher
overdrive) and a slower first stage (MT1 minimum) both cut the sensitivity; the first costs crowbar energy
through MR, the second costs a little too (longer integration), paid for by removing CFN/CFP. Larger latch
PMOS did not help: the sensitivity grows faster than their mismatch falls (sizes table). An nfet_01v8 input
pair of the same area would give 4.5 mV by both slopes (7.76 mV.um), against 3.15 mV for the lvt pair.

## Measured on the schematic of release 1 (ngspice 45, `signoff sim signoff/outsar.toml <bench> --corner ...`)

Release 1's version (MT1 W=0.42, MT2 W=0.85, MR1/MR2 W=2, no CFN/CFP), on the schematic. The drawn cell
(MR1/MR2 W=1.5) is measured extracted: see the Layout section below and the README's table of results.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | deck |
|---|---|---|---|---|---|---|
| offset sigma, 30 fixed-seed samples (mV) | 3.93 | 4.29 | 4.43 | 3.77 | 3.71 | cmp_offset.sp |
| t_dec_ns (0.3 mV, CM 0.6 and 1.1 V, both signs) | 2.42 | 2.92 | 4.17 | 1.78 | 2.30 | cmp_speed.sp |
| t_large_ns (six large inputs, 0.35..1.25 V), errors | 1.38, 0 | 1.80, 0 | 2.17, 0 | 1.07, 0 | 1.19, 0 | cmp_speed.sp |
| e_pj (per decision, outputs toggling, 10 fF loads) | 0.479 | 0.359 | 0.326 | 0.706 | 0.597 | cmp_speed.sp |
| kick_mv (common-mode step of a 6.2 pF top plate, 10 mV input; 8.1 pF since release 2) | 3.25 | 3.29 | 2.66 | 3.86 | 3.23 | cmp_speed.sp |
| vn_mv | | 0.325 (first stage 0.317, T 1.14 ns, e 15.4 nV/rtHz, A1 13.9) | | | | cmp_noise.sp |

The energy row of the specification is at tt only (0.5 pJ); at ff the figure was above 0.5 pJ before this
change too (ff_cold 0.591 in the first cut).
Input capacitance (one input, ac at 1 MHz, scratch deck build/scratch/cmp/cin/run.sp, tt): 12.5 fF in reset,
46.2 fF at the end of compare (CLK held high), unchanged (the input pair is unchanged).

First cut, from the same commands (signoff run): offset 4.62 / 5.38 / 6.43 / 4.13 / 4.14 mV (tt / ss_hot /
ss_cold / ff_hot / ff_cold), noise 0.289 mV at ss_hot, decision 4.78 ns worst (ss_cold), energy 0.484 pJ at tt.
Not run: cmp_noise at corners other than ss_hot; the whole-ADC benches with this comparator; extraction.

## Notes for the benches

- Mismatch: in ngspice 45, `.param mc_mm_switch=1` placed before `.lib ... tt` does not enable mismatch,
  because the `.lib tt` section sets `MC_MM_SWITCH=0` itself and the later definition wins (checked: two
  matched devices give identical currents). It must come after the `.lib` line (or use the `tt_mm` section).
- cmp_noise: the second-stage share is an estimate, sqrt(2 kT / 10 fF) / A1, with A1 measured at T; T is taken
  from CLK rise (50%) to the latch nodes LP/LN leaving ground (10% of VDD), the conservative end of the
  integration window. Above 2/T the sinc^2 weight is replaced by its average 1/(2 (pi f T)^2). KLU is not used.
- cmp_speed prints `errors` (wrong or missing decisions of ten) and prints t_dec_ns and t_large_ns only when it
  is 0. The kickback instance has its own supply so that it stays out of e_pj.

## Cross-check of the noise method (second review, case 1)

The project row noise_method (bench `scurve`, benches/cmp_scurve.py, a command bench at ss_hot) keeps this
case in CI: the comparator alone at the corner (the kit's ss section, high resistors and capacitors, 1.55 V,
105 C), clocked at 100 MHz, with a seeded white noise of 100 nV/rtHz injected at its input (one draw every
50 ps) and the DC input stepped over seven levels, 120 decisions each. ngspice simulates no device noise in a
transient, so this checks the weighting of the noise bench (the input-referred density filtered by sinc^2 over
the measured integration time T, e^2/(2T) for white noise), not the device noise itself. The row asks for a
ratio of measured to predicted spread from 0.8 to 1.25: with 120 decisions a level the probit fit's own spread
is some 10%, and the rejected method (integrating the density from 1/T upwards) would predict 0.23 times as
much, a ratio of 4.4.

| run | T | predicted e_s/sqrt(2T) | measured (probit fit of the S-curve) | ratio |
|---|---|---|---|---|
| `signoff sim signoff/outsar.toml scurve --corner ss_hot`, 100 MHz clock, schematic | 0.983 ns | 2.255 mV | 2.158 mV | 0.957 |
| the same comparator at 50 MHz, the check's first form (a script outside signoff, 13 minutes) | 0.974 ns | 2.266 mV | 2.221 mV | 0.98 |

An earlier run, on a comparator still being changed (before the offset work), read a ratio of 1.18. CI's
figure is in the README's table of results.

Offset without mismatch, the final sizes: 0.0098 mV at tt (`signoff sim signoff/outsar.toml cmp_offset --corner
tt --samples 0`, schematic), the bisection's resolution.

## Layout

The cell is drawn by `layout/outsar_comparator.tcl` in Magic (`make build/layout/outsar_comparator.gds`), and the
picture is `doc/plots/outsar_comparator_layout.png` (`make doc/plots/outsar_comparator_layout.png`). It is
732 um2, about 27 x 27 um.

![outsar_comparator layout](plots/outsar_comparator_layout.png)

### Floorplan

From the bottom up the cell holds the input tracks, the tail MT1, the input pair in its guard ring, channel
C0, the NMOS row, channel C1, the PMOS row, channel C2 and the two latch output tracks. Every transistor
except the pair is a kit generator cell with its own guard ring (p-taps on VSS, n-taps on VDD). NMOS gates are
contacted on top and PMOS gates below, so all gates meet in C1 and every N device that shares its gate with a
P device sits directly under it, joined by one metal1 column. Sources and drains drop to C0 (NMOS) or rise to
C2 (PMOS). Metal2 runs along the channels and metal3 climbs between them. Devices of unequal width stand
0.45 um apart, because rings of unequal height that share a side give clashing contact rows (licon.2).

The cell is mirrored about its vertical axis. FN, LP, SB, OUTP and the NAND of MA1 to MA4 are on the left,
their partners on the right, and MT1 and MT2 sit on the axis. From the axis outwards the columns are the
latch (MLN/MLP), the reset and release devices (MR under MP), the skewed inverters, the CLK inverter and the
two NAND columns. The CLK inverter is drawn as two mirrored halves of W=1, so that CLKB reaches MT2 alike from
both sides. CLK comes up from the bottom track to C1 on two risers beside the CLK inverter halves, and its C1
track stops at the MP gates on each side, so it does not run beside CLKB over the middle.

### Matching

The pair is a cross-coupled quad of W=3 L=0.5 fingers in two rows that share their X strips: dummy, MIN,
MIN, MIP, MIP, dummy below and the mirror image above. Each drain strip lies between the two fingers of its
own device, and the dummies have gate, source and drain on X, so LVS drops them. The guard ring is tied to
VSS in metal1 all round, and its bottom side is shared with MT1's ring.

Symmetry matters more here than usual, because the decision bench drives the comparator with 0.3 mV. In the
extracted netlist 0.1 fF more on FN than on FP moves the threshold by 0.23 to 0.31 mV (input common mode 0.6
to 1.1 V, tt), and 0.1 fF more on LP by 0.04 to 0.2 mV (scratch runs of cmp_offset with one capacitor added
to the extracted netlist, with MR1/MR2 at W=2). Mirrored nets must still cross in three places: FN and FP in
the quad, LP and LN at the latch's cross-coupling in C1, and INP with INN below the tail. At each crossing one
net jogs in metal2 and the other bridges it in metal3. FP also gets a metal2 stub over an X strip to match
FN's jog over the X strip on the axis. The crossings still load FP and LP more, so small metal3 flags on FN
and LN over the VSS track were sized from the extracted netlist until the offset without mismatch read close
to zero:

| corner | offset at CM 0.6 V (mV) | offset at CM 1.1 V (mV) |
|---|---|---|
| tt | 0.010 | -0.029 |
| ss_hot | 0.029 | -0.010 |
| ss_cold | 0.010 | 0.029 |
| ff_hot | 0.010 | -0.029 |
| ff_cold | -0.010 | -0.049 |

These are the figures of the cell with MT1 at L=0.6 (`signoff sim signoff/outsar.toml cmp_offset --corner C
--samples 0 --at vcm=0.6` and `vcm=1.1`). The longer tail device did not need the flags to be trimmed again.
The bisection resolves 0.02 mV. With the flags the wiring is 7.52 fF on FN, 7.54 fF on FP, 7.73 fF on LP and
7.96 fF on LN. The FN and FP risers stand 1.3 um from the axis, between the latch's inner strips and the
axis, and the LP and LN risers 3.4 um out, so the two pairs of risers are 1.7 um apart (first drawing: 2.0
and 3.0 um, with 1.60 fF between FN and LP, now 1.22 fF). The runs were `signoff sim
build/scratch/cmp_layout.toml cmp_offset --corner C --samples 0 --at vcm=0.6,1.1`, with a scratch
configuration that copies signoff/outsar_comparator.toml and adds the cmp_offset and cmp_noise benches.

### Sign-off

`signoff run signoff/outsar_comparator.toml` gave SIGNOFF PASS. The configuration has the lock's tt, ss_hot
and ff_cold corners, the cmp_speed bench, one row and one planted fault.

| check | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | match (38 devices in the layout: the pair's eight fingers, four dummies that LVS drops, the CLK inverter in halves that it merges) |
| outsar_comparator.area_um2 | 731.7 |
| outsar_comparator.wiring_fF | 93.9 (capacitance only) |
| cmp_decision_drawn, cmp_speed.t_dec_ns <= 10 ns | met: 4.84 (tt), 6.35 (ss_hot), 4.06 (ff_cold) |
| fault comparator_latch_crossed | caught by lvs |

The project's benches on the extracted cell with MT1 at L=0.6 (`signoff sim signoff/outsar.toml cmp_speed
--corner C`, `cmp_noise --corner C` and `cmp_offset --corner C --samples 30`, at all five corners):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| t_dec_ns | 4.84 | 6.35 | 7.55 | 3.89 | 4.06 |
| t_large_ns | 3.10 | 4.55 | 4.47 | 2.58 | 2.33 |
| errors | 0 | 0 | 0 | 0 | 0 |
| e_pj | 0.882 | 0.664 | 0.558 | 1.289 | 1.047 |
| kick_mv | 2.65 | 2.65 | 2.17 | 3.14 | 2.66 |
| offset sigma at CM 0.8 V, 30 samples (mV) | 3.53 | 3.90 | 3.87 | 3.41 | 3.32 |
| vn_mv | 0.222 | 0.279 | 0.179 | 0.282 | 0.177 |
| T_ns, a1 (cmp_noise) | 1.92, 14.2 | 2.93, 10.5 | 2.26, 14.6 | 1.65, 12.5 | 1.33, 17.7 |

With MT1 at L=0.15 the same benches read t_dec_ns 3.01 / 3.96 / 5.77 / 2.17 / 2.68, e_pj 0.687 / 0.522 /
0.479 / 0.970 / 0.838, offset sigma 4.36 mV at ss_cold and vn_mv 0.243 / 0.297 / 0.189 / 0.312 / 0.196, in
the same order of corners. The noise_method row (`signoff sim signoff/outsar.toml scurve --corner ss_hot`,
extracted) reads a ratio of 0.959 (T 2.26 ns, predicted 1.486 mV, measured 1.425 mV).

The kickback figure comes from the deck's 8.1 pF top plates. Every internal net is labelled, so the benches'
probes such as v(xnz.fn), v(xnz.fp) and v(xtr.lp) reach the extracted netlist.

### Offset over the input common mode

The conversion drives the comparator at input common modes from 0.6 to 1.1 V, and the project's row
comparator_offset_cm holds the offset sigma (30 fixed-seed samples) at both ends at ss_cold and ff_cold. The
cmp_offset deck takes its common mode from the corner parameter vcm, so the row needs no bench of its own
(`signoff sim signoff/outsar.toml cmp_offset --corner ss_cold --samples 30 --at vcm=1.1`).

With MT1 at L=0.15 the drawn cell read 7.96 mV at ss_cold and 1.1 V, over the 6 mV limit. At that common mode
MT1, not the pair, sets the tail current, so FN and FP reach MR's threshold about four times sooner than at
0.6 V (0.6 and 2.6 ns at tt). The second stage then has little time to take over, and the latch PMOS mismatch
reaches the input with a sensitivity of 0.42 mV/mV at ss_cold, against 0.064 at 0.6 V (10 mV in series with
the MLP1 gate, no mismatch, as in Hand estimates). A longer MT1 lowers the current at high common mode and
leaves the pair-limited low end nearly alone. It also lengthens the crowbar through MT2, so it costs energy
and decision time:

| MT1 (W=0.42) | sensitivity ss_cold, 1.1 V | sigma ss_cold, 1.1 V (mV) | e_pj tt | t_dec_ns ss_cold |
|---|---|---|---|---|
| L=0.15 | 0.424 | 7.96 | 0.687 | 5.77 |
| L=0.45 | 0.227 | not run | 0.816 | 6.78 |
| L=0.6 (kept) | 0.180 | 4.82 | 0.882 | 7.55 |
| L=0.7 | 0.162 | not run | 0.924 | 8.05 |
| L=0.8 | 0.146 | 4.39 | 0.966 | 8.52 |
| L=0.6, MT2 W=1.2 | 0.146 | not run | 0.976 | 7.28 |
| L=0.15, MT2 W=1.5 | 0.270 | not run | 0.768 | 5.09 |

The sensitivities, and every figure of the rows other than L=0.15 and L=0.6, come from scratch runs of the
cmp_speed and cmp_offset decks on the extracted netlist with the device's length or width edited. The sigma
at L=0.8 used the 30 seeds of the L=0.6 run. L=0.6 keeps every row of the comparator met at the lowest
energy of these. At ss_cold and 1.1 V it stays 0.32 mV over the 4.5 mV budget. L=0.8 meets the budget
(4.39 mV) for 0.084 pJ more at tt, and MT2 at W=1.2 gives the same sensitivity for 0.094 pJ more.

| figure (30 samples) | ss_cold, CM 0.6 V | ss_cold, CM 1.1 V | ff_cold, CM 0.6 V | ff_cold, CM 1.1 V |
|---|---|---|---|---|
| offset sigma, MT1 L=0.15 (mV) | 3.32 | 7.96 | 3.25 | 4.57 |
| offset sigma, MT1 L=0.6 (mV) | 3.43 | 4.82 | 3.20 | 3.61 |

### Energy on the layout

The cmp_energy row (0.5 pJ at tt, met on the schematic with 0.479 pJ) is missed on the layout: 0.687 pJ. The
first drawing gave 0.748 pJ. Nearly all of the extra energy is the crowbar current through MT2, MLP1/MLP2 and
MR1/MR2, which flows at about 90 uA from the CLKB edge until FN and FP fall far enough to release the
latch (about 2.3 ns at tt). Extra capacitance on FN and FP lengthens that time, so wiring there costs far more
than its own charge. We split the supply current of the first drawing's extracted netlist by device (scratch
runs of the tt deck): MT2 0.32 pJ, MP1/MP2 0.25 pJ, the NAND latch 0.10 pJ, the CLK inverter 0.05 pJ and the
skewed inverters 0.04 pJ. With every wiring capacitor removed the devices alone give 0.509 pJ, so no layout
can meet the row with the present sizes. Removing only the wiring on FN and FP saves about 0.13 pJ (that run
made two wrong decisions, so the figure is rough), on LP and LN 0.09 pJ, on OUTP, OUTN and the NAND nodes
0.05 pJ and on CLKB 0.03 pJ.

Three changes were tried and measured with the commands above (runs under build/scratch/energy/att1 to att3):

| change | e_pj tt | t_dec_ns worst | offset sigma ss_cold | vn_mv ss_hot | kept |
|---|---|---|---|---|---|
| first drawing | 0.748 | 4.33 (ss_hot, three corners run) | 3.78 | 0.281 | |
| 1: LP/LN risers moved out, CLK track split, output tracks spread | 0.733 | 6.02 (ss_cold) | 3.76 | 0.283 | |
| 2: as 1, MCKN 0.84/2 (slow CLKB fall delays the crowbar), CLK inverter and NAND columns moved out | 0.677 | errors 2 at ss_cold | 4.76 | 0.280 | no |
| 3: as 1, FN/FP risers moved in, flags trimmed again, MR1/MR2 W=1.5 | 0.687 | 5.77 (ss_cold) | 4.36 | 0.297 | until 5 |
| 4: MT2 gated by a detector on FN/FP and a common-mode replica, CLK inverter W=0.42 (scratch, new devices unwired) | 0.550 to 0.569 | 3.3 (tt), wrong decisions at ss_cold in the variants run there | not run | not run | no |
| 5: as 3, MT1 L=0.15 to 0.6 for the offset at CM 1.1 V | 0.882 | 7.55 (ss_cold) | 3.87 (4.82 at CM 1.1 V) | 0.279 | yes |

The first change left 0.05 and 0.13 mV of offset without mismatch at tt (CM 0.6 and 1.1 V), which the third
trimmed away. The second change broke two 0.3 mV decisions at ss_cold and raised the offset, probably because
the slow CLKB leaves MT2 weak when the latch takes over there. Narrower MR1/MR2 release the latch earlier and
put less gate capacitance on FN and FP, but raise the latch PMOS share of the offset. At W=0.7 the energy was
0.56 pJ (flags not trimmed, two wrong decisions) and the offset sigma 6.7 mV at ss_cold (scratch runs), so
W=1.5 was taken to stay inside the 4.5 mV budget. Widths between 0.7 and 1.5 were not run. A wider MT1
(W=0.6) gave 0.687 pJ but 5.0 mV. Smaller MP1/MP2, NAND, skewed-inverter PMOS and CLK inverter PMOS together
save about 0.03 pJ more (scratch run, offset not measured). Meeting 0.5 pJ needs a change in the
circuit beyond sizes, for example a delayed clock for MT2 that does not slow its final edge.

The fourth attempt tried that change. MT2 must be on before the first of FN and FP reaches MR's threshold,
and a fixed delay cannot do it: at tt that crossing comes 2.6 ns after CLK at 0.6 V but 0.6 ns at 1.1 V. So
MT2's gate was driven from FN and FP themselves. Two PMOS (W=0.42, gates on FN and FP) charge a node that
CLKB resets, and an inverter drives MT2. Each variant was run on the extracted netlist of the third attempt
with the new devices added and 1.5 fF on each new node (scratch runs of the cmp_speed and cmp_offset decks):

| variant | e_pj tt | result |
|---|---|---|
| detector alone | 0.521 | errors 2 to 7 at every corner. At tt and 1.1 V, MT2 comes on 0.61 ns after CLK, when FN is already at 0.45 V, and the latch decides on its own |
| detector with LVT PMOS (W=1 L=0.35), which trip higher | 0.614 | errors 2 at tt, offset -1.57 mV without mismatch at 1.1 V |
| detector and a standard-Vt replica of the pair (two W=0.42 L=0.6 devices on INP and INN with their own CLK foot), which conducts strongly only at high common mode, CLK inverter W=0.42 | 0.569 | no error at tt. MT2 comes on 0.22 ns after CLK at 1.1 V and 2.0 ns at 0.6 V |
| as above with the NAND and skewed-inverter PMOS at W=1 | 0.550 | no error at tt, other corners not run |
| the replica design with MT1 L=0.45 | 0.612 | errors 2 at ss_cold |
| LVT detector with MT1 L=0.6 | 0.714 | no error at tt, ff_hot and ff_cold. Errors 2 at ss_cold, where MT2 comes on 1.23 ns after CLK at 1.1 V, as FN passes 0.6 V |

The detector removes most of the crowbar at 0.6 V (MT2's share of a decision fell from 0.40 to 0.10 pJ
there), but what remains is near 0.5 pJ by itself. In the replica design at tt, MP1 and MP2 take 0.17 pJ
(0.6 V) to 0.27 pJ (1.1 V) to precharge FN and FP, which the noise row needs. The output latch and skewed
inverters take about 0.13 pJ, CLKB 0.04 pJ, the detector and replica 0.05 pJ and MT2 0.10 to 0.14 pJ. The
best variant (0.550 pJ) still misses the row before its own wiring is drawn, and it was not made to work at
ss_cold. It was therefore not drawn.

The fifth change came from the new common-mode offset row, not from energy. MT1 at L=0.6 (see Offset over the
input common mode) slows the first stage at every common mode, and with MT2 on from the CLKB edge the
crowbar lasts longer: 0.882 pJ at tt. The first stage's capacitance is no longer a lever either. With L=0.6
the worst noise is 0.282 mV (ff_hot), so FN and FP could lose about a quarter of their capacitance before the
noise passes 0.33 mV, the level that the fine output's SNDR needs. That saves at most 0.06 pJ of precharge,
and a faster first stage raises the latch PMOS share of the offset again. The row stays unmet: 0.882 pJ at tt
for the cell that meets every other row, and 0.687 pJ for the third attempt, which misses the offset row at
ss_cold and 1.1 V.
