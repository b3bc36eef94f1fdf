# outsar_sar: SAR logic notes

Sources: `rtl/outsar_sar.sv` (the logic, synthesisable SystemVerilog), `rtl/outsar_sar_cosim.v` (d_cosim
wrapper for Verilator), `rtl/Makefile.inc` (builds `build/cosim/outsar_sar.so` with `ngspice -b vlnggen`).

## Ports

`CLK RST_N COMP_EN CMPP CMPN` in; `SMP CMPCLK DP[9:0] DPU DN[9:0] DNU D[10:0] VALID` out. DAC words are
bottom-plate levels BP/BN (1 = VREFP) inside the logic; the drivers invert, so the outputs are DP = ~BP,
DN = ~BN (review R1). Bit order a side: [9] MSBH 256u, [8] MSBL 256u, [7:0] 256u, 128u, ..., 2u. DPU and DNU
drive the 1u shift unit of each side, which moves only with the pre-set. CMPN is not used (the SR latch
gives it as the complement of CMPP).

## Cycle table as built

16 CLK cycles (62.5 ns) a conversion, k = 0..15. "rise" and "fall" are the CLK edges of cycle k.

| k | edge | SMP | CMPCLK | DAC (BP / BN, bits 9,8 and the rest) | other |
|---|---|---|---|---|---|
| 0..3 | rise of 0 | 1 from the rise of cycle 0 | 0 (cycles 0..2) | both (1,0), lower bits 0 | |
| 3 | rise | 1 | high for the high half: polarity comparison of the tracking top plates | | |
| 3 | fall | 1 | falls | p = 1: BP = (1,1), BP[4:3] = 11, BPU = 1, BN = (0,0); p = 0: BP = (0,0), BN = (1,1), BN[4:3] = 11, BNU = 1 | p = CMPP captured |
| 4 | rise | 0 (end of sampling) | 0 | pre-set held | |
| 4 | fall | 0 | 0 | both back to (1,0), bits 4, 3 and the units 0: held input shifted by -280.5 LSB (p = 1) or +280.5 LSB (p = 0) | |
| 5 | fall | 0 | high half | decision 1 = CMPP: 1: BP = (0,0), BN = (1,1); 0: BP = (1,1), BN = (0,0) | c[9] |
| 6..13 | fall | 0 | high half | decision 2..9 = CMPP sets bit 13-k (7 down to 0): of BN if 1, of BP if 0 | c[14-k] |
| 14 | fall | 0 | high half | nothing switched | c[0] (decision 10) |
| 15 | rise | 0 | 0 | | D and VALID change |
| 15 | fall | 0 | 0 | both back to (1,0), lower bits 0 | |

The decisions c are not a register of their own. A positive decision raises the N side, so c[9] and
c[8:1] are read from BN[9] and BN[7:0], which hold them until the DAC resets in cycle 15, and only c[0]
(decision 10, which switches nothing) has a flop. CMPCLK is high for 11 half-cycles a conversion (k = 3, 5..14). Decisions and the DAC are captured and
switched on the falling edge that ends CMPCLK; the comparator's SR latch holds the decision through its
reset, so this is safe (R8). Between the pre-set (3 fall) and the end of sampling (4 rise) there is half a
cycle, 31.25 ns.

## How CMPCLK is made

`CMPCLK = CLK & cmp_en & rst_n`, where `cmp_en` is a falling-edge flop set in the low half of cycle k-1
when cycle k needs a comparison (k = 3 and 5..14). `cmp_en` changes only while CLK is low, so the AND gives
whole high half-cycles with no glitch, and CMPCLK rises with CLK (its delay is one gate). It is plain
synthesisable logic: yosys finds no latch, and the flow can time it as a clock gate (clock-gating check on
the AND). A kit integrated clock gate (sky130_fd_sc_hd__dlclkp) would do the same with a latch inside a
cell, but needs a cell instance in the RTL and the Icarus/Verilator models of that cell; the falling-edge
flop gives the same waveform in generic RTL. rst_n is in the AND only so that CMPCLK is 0 from the moment
RST_N is low; it rises only while cmp_en is 0, so it adds no edge.

## Range shift

The pre-set moves the MSB half (256u), bits 4 and 3 (32u and 16u) and the 1u unit on one side, and the reset
after sampling moves them back, so the held input is shifted by 256 + 24.5 = 280.5 LSB towards zero
(SHIFT2 = 561 half LSBs in the RTL). The extra 24.5 LSB exist for two reasons.

- Reach. Every DAC step and the shift are scaled by alpha = C_T/(C_T + Cp), so with an exact Vref/2 shift the
  search reaches only +-768 alpha LSB (+-0.892 V at tt) and the last 8 mV of the range read up to 7 LSB wrong
  (review of release 1, F1). With the extra shift the reach is alpha (768 + 24.5) LSB, 786.6 LSB at tt; the
  cp bench prints it at every corner (row reach, at least 776 LSB, 1% beyond 0.9 V).
- Mid-scale. The unit makes the shift end in half a LSB, so the comparison thresholds sit at
  alpha (k + 1/2) LSB and none at zero. With G < 1 some output codes are twice as wide (below); with a
  threshold at zero one of them was 768, where a biopotential signal spends its time (P4).

## Output code and G

c = the 10 decisions as a binary number, decision 1 the MSB (0..1023). The held input lies in
[c - 512 + (2p - 1) 280.5, that + 1) LSB/alpha, whose middle is an integer,

    m = c - 231 (p = 1),   m = c - 792 (p = 0),   -792..792
    D = 768 + G m, rounded half up, offset binary, clipped to 0..1535

Derivation of G. The top plates are sampled; a parasitic Cp to fixed nodes in the hold state makes every
bottom-plate step reach the top plate scaled by alpha = C_T/(C_T + Cp). The input is not scaled (it is
sampled on the top plate directly), so to quantisation m = Vin/(alpha LSB): the raw code is too large by
1/alpha, and G = alpha corrects it (second review, correction 1; the plan's G = 1/alpha was wrong).

In the RTL: `GAIN_Q = 32489`, G = 0.991486. A LSB step is 2 units of the 1024-unit binary array, while the
top plate also carries the 1u shift unit and Cp, so the gain of the search is alpha = C_B/(C_T + Cp) with
C_B = 1024 units and C_T = 1025 units. The top-plate bench (benches/cp.sp) with the drawn core extracted reads
Cp = 57 to 62 fF (switch and comparator as drawn, the 20 fF wire estimate of the undrawn array) against
C_T = 8.04 pF at tt, 6.67 pF with low MIM and 9.58 pF with high MIM. alpha is 0.99174 at tt, 0.99001 at its
lowest (ss transistors with low MIM, a crossing) and 0.99297 at its highest (ff transistors with high MIM).
G sits in the middle of that spread, so every corner and crossing stays within 1.12 LSB at +-0.88 V (project
row gain_spread, 1.2 LSB). Release 2 centred G on C_T/(C_T + Cp) and left out the unit, which put every
corner 0.1% (0.73 LSB at full scale) off; the model bench's per-bit weights showed it (doc/failures.md).

The RTL works in half LSBs (m2 = 2 m, below) and forms G m2 / 2 + 1/2 as (2^15 m2 - GAIN_C m2 + 2^15) / 2^16
with GAIN_C = 2^15 - GAIN_Q = 279, so only a small multiplier is needed.

## Expected DNL pattern

Each raw bin m is alpha LSB wide and maps to one output code, so with G = alpha < 1 roughly one code in
1/(1 - G) = 117 receives two raw bins. Code n is doubled when floor(G m + 1/2) = floor(G (m + 1) + 1/2) = n - 768
for some m. For GAIN_Q = 32489 the doubled codes are

    11, 128, 244, 360, 477, 593, 710, 826, 943, 1059, 1176, 1292, 1408, 1525

(768 -+ 58, 175, 291, 408, 524, 640, 757), each 2 G LSB wide (DNL +0.983); every other code from 1 to 1534 is
G LSB wide (DNL -0.0085), for a DAC whose alpha equals G. No code is missing. Codes 0 and 1535 also hold every input beyond the range.
The list follows from GAIN_Q alone and changes with it.

In x1 the doubled codes are

    360, 477, 593, 710, 826, 943, 1059, 1176

and the x1 ends are D = 261 at c = 0 and D = 1276 at c = 1023.

## Compensation disabled (COMP_EN low)

COMP_EN is tied high in the top. The model's x1 mode drives it low, and the later range pin will reuse it.
It is sampled once a conversion, at the rising edge that starts cycle 0, so a change takes effect at the
next conversion. With it low, cycle 3 has no polarity comparison (CMPCLK pulses 10 times a conversion), no
pre-set is applied and there is no shift. The converter is then a plain x1 SAR over +-Vref (+-512 LSB):

    m2 = 2 c - 1023 (half LSBs),   D = 768 + floor(G m2 / 2 + 1/2)

With the compensation on, m2 = 2 c - 1023 + (2p - 1) 561 = 2 m, which is the rule above. Saturation is then
c = 0 alone (D = 256) and c = 1023 alone (D = 1279), the ends of the x1 range in the same code scale, so a
signal reads the same code in both modes. Without the extra reach of the shift the search covers only
+-508 LSB at alpha = 0.992, so codes 257 to 260 and 1276 to 1278 never occur in x1 mode.

## Saturation rule

Detected before scaling: D = 0 when p = 0 and c = 0, D = 1535 when p = 1 and c = 1023; otherwise the scaled
value clipped to 0..1535. With the 280.5 LSB shift the scaled ends are 768 -+ 786, beyond the output range, so
the clip alone would already reach 0 and 1535; the rule is kept so that saturation never depends on G. Every
code from 0 to 1535 occurs; the static bench converts -763 and +763 LSB (codes 5 and 1531), where a search
that falls short of +-0.9 V would read 4 to 5 LSB wrong.

## Reset behaviour

RST_N asserts asynchronously and releases synchronously: a two-flop synchroniser on the rising edge of CLK
(cleared by RST_N) gives rst_n = sync & RST_N, which clears every flop asynchronously. While rst_n is low:
SMP = 0, CMPCLK = 0, VALID = 0, D = 0, DAC at its reset state (BP = BN = (1,0), lower bits 0, so
DP = DN = 0111111111). These outputs are also forced by rst_n combinationally, so they are defined (not X)
from the moment RST_N is low, even in a simulation that starts with RST_N low and no edge; the flops take
their reset values at the first CLK edge in reset.

After release, the synchroniser takes two rising edges; the third rising edge starts cycle 0 (SMP rises).
The first conversion after reset is not flagged: VALID stays low and D keeps its value (R6: the track may
start with empty boost capacitors). Every later conversion raises VALID for exactly cycle 15, and D changes
at the rising edge that starts cycle 15 and holds until the next valid cycle 15 (D stays 0 until the
second conversion). A reset in mid-conversion stops it at once; the DAC returns to its reset state.

## Checks run

The logic is held by the `logic` bench in CI (rows logic_bench and logic_reset). Its Verilator testbench
(tests/logic/outsar_logic_tb.sv) runs the logic inside the real-number model with ideal weights, once with
alpha = G and once with alpha = 1. It checks every raw bin from -800 to 800 on both polarities, every
decision both ways, both saturations in both modes, every boundary from code 760 to 776, the doubled codes
710 and 826 (found by bisection, twice as wide as their neighbours), COMP_EN switched between and within
conversions, every output in every half cycle against the cycle table, and resets asserted with CMPCLK, SMP
and VALID high. It reads GAIN_Q and the doubled-code list from this document and fails if they disagree with
the RTL. The Icarus test (tests/logic/outsar_reset_tb.sv) holds RST_N low from time 0 with no clock edge and
again in mid-conversion, and counts every output bit that is X or Z and every one of SMP, CMPCLK and VALID
that is not 0. The planted fault preset_unit_wrong_side (the N side's shift unit pre-set on the P side) must
make the bench fail.

Other checks, run by hand on this release's RTL: `verilator --lint-only -Wall` is clean, and a scratch script
compared the output formula for every p and c with the release 2 form and listed the doubled codes above.

The flow (`make flow`, flow/) synthesises and routes the logic on sky130hd. Reading the decisions from the N
side's DAC word instead of a register of their own, and showing them to the arithmetic only in cycle 14, took
its power from 90 to 76 uW at tt (doc/failures.md).

## d_cosim notes

- Output vectors wider than 32 bits do not work with the shim of ngspice 45 (int shift `1 << i`): the
  wrapper has one 5-bit input and two 18-bit outputs. Node order in the instance: CLK RST_N COMP_EN CMPP CMPN, then
  SMP CMPCLK DP9..DP0 DPU DN9..DN0 DNU D10..D0 VALID, first node = MSB.
- d_cosim's own `delay` defaults to 1 ns, like the bridges: set it.
- A library that fails to load is a warning only; ngspice runs on with the outputs at 0 and exits 0.
