# outsar_sar: SAR logic notes

Sources: `rtl/outsar_sar.sv` (the logic, synthesisable SystemVerilog), `rtl/outsar_sar_cosim.v` (d_cosim
wrapper for Verilator), `rtl/Makefile.inc` (builds `build/cosim/outsar_sar.so` with `ngspice -b vlnggen`).

## Ports

`CLK RST_N CMPP CMPN` in; `SMP CMPCLK DP[9:0] DN[9:0] D[10:0] VALID` out. DAC words are bottom-plate levels
BP/BN (1 = VREFP) inside the logic; the drivers invert, so the outputs are DP = ~BP, DN = ~BN (review R1).
Bit order a side: [9] MSBH 256u, [8] MSBL 256u, [7:0] 256u, 128u, ..., 2u. CMPN is not used (the SR latch
gives it as the complement of CMPP).

## Cycle table as built

16 CLK cycles (62.5 ns) a conversion, k = 0..15. "rise" and "fall" are the CLK edges of cycle k.

| k | edge | SMP | CMPCLK | DAC (BP / BN, bits 9,8 and the rest) | other |
|---|---|---|---|---|---|
| 0..3 | rise of 0 | 1 from the rise of cycle 0 | 0 (cycles 0..2) | both (1,0), lower bits 0 | |
| 3 | rise | 1 | high for the high half: polarity comparison of the tracking top plates | | |
| 3 | fall | 1 | falls | p = 1: BP = (1,1), BN = (0,0); p = 0: BP = (0,0), BN = (1,1) | p = CMPP captured |
| 4 | rise | 0 (end of sampling) | 0 | pre-set held | |
| 4 | fall | 0 | 0 | both back to (1,0): held input shifted by -Vref/2 (p = 1) or +Vref/2 (p = 0) | |
| 5 | fall | 0 | high half | decision 1 = CMPP: 1: BP = (0,0), BN = (1,1); 0: BP = (1,1), BN = (0,0) | c[9] |
| 6..13 | fall | 0 | high half | decision 2..9 = CMPP sets bit 13-k (7 down to 0): of BN if 1, of BP if 0 | c[14-k] |
| 14 | fall | 0 | high half | nothing switched | c[0] (decision 10) |
| 15 | rise | 0 | 0 | | D and VALID change |
| 15 | fall | 0 | 0 | both back to (1,0), lower bits 0 | |

CMPCLK is high for 11 half-cycles a conversion (k = 3, 5..14). Decisions and the DAC are captured and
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

## Output code and G

c = the 10 decisions as a binary number, decision 1 the MSB (c = 512 + held/LSB, 0..1023).

    D = 768 + G (c + 1/2 + 512 p - 768), rounded half up, offset binary, 0..1535

Derivation of G. The top plates are sampled; a parasitic Cp to fixed nodes in the hold state makes every
bottom-plate step reach the top plate scaled by alpha = C_T/(C_T + Cp). The input is not scaled (it is
sampled on the top plate directly). The held difference after the reset phase is
Vin - alpha (2p - 1) Vref/2, and the SAR thresholds are alpha (c - 512) LSB, so to quantisation
c + 512p - 768 = Vin/(alpha LSB): the raw code is too large by 1/alpha, and G = alpha corrects it
(second review, correction 1; the plan's G = 1/alpha was wrong).

In the RTL: `GAIN_Q = round(alpha * 2^15) = 32525`, from the tt schematic: the top-plate bench
(benches/cp.sp, `signoff sim signoff/outsar.toml cp --corner tt`) reads C_T = 6146.6 fF and Cp = 45.85 fF
(switch junctions, comparator input in reset, the 20 fF wire estimate), alpha = 0.992595. A localparam with
this derivation beside it; it follows the extracted Cp once the core is drawn. The same bench prints, at every
corner, how far that corner's alpha leaves G (project row gain_spread, budget 1.2 LSB at +-0.88 V).

Half a LSB. The comparator's thresholds make c a floor: the held input lies in [x, x + 1) LSB/alpha with
x = c + 512p - 768, so the logic scales the middle of that bin, x + 1/2. Scaled by G = alpha and rounded, the
code then lies within alpha/2 of Vin/LSB for an ideal DAC and comparator (scratch Icarus test: -0.99 to
+0.94 LSB against the unrounded 768 + Vin/LSB over +-0.89 V); a plain floor read -1.5 to +0.5 LSB, half a
LSB low on average. The product is built as x + floor((2^16 - (2x + 1) GAIN_C) / 2^16) with
GAIN_C = 2^15 - GAIN_Q = 243, equal to floor(((2x + 1) GAIN_Q + 2^15) / 2^16), with a small multiplier.

## Saturation rule

Detected before scaling: D = 0 when p = 0 and c = 0, D = 1535 when p = 1 and c = 1023; otherwise the scaled
value clipped to 0..1535. With G < 1 the scaled ends are 768 - 759.6 and 768 + 759.6, so without this rule
+-1.0 V could never reach 0 or 1535. Consequence: with alpha = 0.9926 the unsaturated range is
+-1.5 alpha Vref = +-0.8933 V; inputs beyond it read 0 or 1535, and the codes next to the ends (1 to about 6
and 1529 to 1534) do not occur. Comparator offset and gain error move these ends by their own size. The
static inputs at +-0.88 V are about 11 LSB inside the ends.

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

## Checks run (scratch, build/scratch/sar/, not committed)

- `yosys -p "read_slang rtl/outsar_sar.sv; synth -top outsar_sar; stat"`: passes, 604 generic cells,
  52 flip-flops (20 rising, 32 falling edge), no latch.
- `verilator --lint-only -Wall` on the wrapper and the logic: clean.
- Icarus self-test (ideal SR-latched comparator, ideal top-plate DAC with alpha): cycle table, DAC words
  every cycle, CMPCLK in both half-cycles, VALID/D timing, reset at time 0 and in mid-conversion, codes over
  -1.0..+1.0 V in 0.613 mV steps: 0 errors; +-0.9 V and +-1.0 V give 0 and 1535; codes monotonic.
- ngspice d_cosim smoke test of `build/cosim/outsar_sar.so` with CMPP from a fixed bit pattern: 53 cycles
  compared with the table (SMP and CMPCLK in both halves, all DP/DN bits, D, VALID): 0 mismatches.

## d_cosim notes

- Output vectors wider than 32 bits do not work with the shim of ngspice 45 (int shift `1 << i`): the
  wrapper has one 4-bit input and two 17-bit outputs. Node order in the instance is unchanged: CLK RST_N CMPP
  CMPN, then SMP CMPCLK DP9..DP0 DN9..DN0 D10..D0 VALID, first node = MSB.
- d_cosim's own `delay` defaults to 1 ns, like the bridges: set it.
- A library that fails to load is a warning only; ngspice runs on with the outputs at 0 and exits 0.
