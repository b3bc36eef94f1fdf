# outsar_sar: SAR logic notes

The logic runs one conversion every 16 CLK cycles. It tracks for four cycles while a shift is pre-set on
one side of the DAC, resets that shift after sampling, makes ten comparisons and then outputs two codes, D
(to a LSB) and DF (to half a LSB), both the raw code scaled by a fixed digital gain G. In x1.5 the shift is
the MSB half and a little more, on the side that a polarity comparison picks. In x1 it is the P side's unit
alone, half a LSB. Every register group except the cycle counter is clocked through a gate only in the
cycles where one of its bits can change. CAL starts a foreground calibration of the array's six largest steps,
whose words the output arithmetic adds once a conversion.

Sources: `rtl/outsar_sar.sv` (the logic and its clock gate, synthesisable SystemVerilog),
`rtl/outsar_sar_cosim.v` (d_cosim wrapper for Verilator), `rtl/Makefile.inc` (builds
`build/cosim/outsar_sar.so` with `ngspice -b vlnggen`, with outsar_sar's own 1024 calibration repeats, and
copies with fewer repeats for the calibration benches on transistors).

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | 16 MHz clock |
| RST_N | in | active-low reset, asynchronous assert, synchronous release |
| COMP_EN | in | range: high for x1.5, low for x1; the top's RANGE pin drives it |
| CAL | in | starts a foreground calibration (Foreground calibration, below) |
| CMPP, CMPN | in | comparator decision (CMPN is its complement and is not used) |
| SMP | out | sampling switch on while high |
| CMPCLK | out | comparator clock |
| DP[9:0], DPU, DPQ | out | P side's DAC drivers, DP = ~BP, DPU = ~BPU, DPQ = ~BPQ |
| DN[9:0], DNU | out | N side's DAC drivers, DN = ~BN, DNU = ~BNU |
| D[10:0] | out | output code, offset binary, 0 to 1535 |
| DF[11:0] | out | fine output code in half LSBs, 0 to 3070 |
| VALID | out | high for cycle 15 of every conversion but the first after reset and those of a calibration |
| BUSY | out | high while a calibration runs |

Inside the logic the DAC words are bottom-plate levels BP and BN (1 = VREFP). The drivers invert, so the
outputs are their complements. Bit order on a side: [9] MSBH 256u, [8] MSBL 256u, [7:0] 256u, 128u, ...,
2u. DPU and DNU drive the 1u shift unit of each side, which moves only with the pre-set. DPQ drives the P
side's 0.5u quarter cell, which moves only in calibration; the N side's quarter cell is held at VREFN in
the top.

## Cycle table as built

Cycle k = 0..15 of a conversion is 62.5 ns. "rise" and "fall" are the CLK edges of cycle k.

| k | edge | SMP | CMPCLK | DAC (BP / BN, bits 9,8 and the rest) | other |
|---|---|---|---|---|---|
| 0..3 | rise of 0 | 1 from the rise of cycle 0 | 0 (cycles 0..2) | both (1,0), lower bits 0 | range latched at the rise of cycle 0 |
| 3 | rise | 1 | x1.5: high for the high half (polarity comparison of the tracking top plates); x1: 0 | | |
| 3 | fall | 1 | falls | x1.5, p = 1: BP = (1,1), BP[4:3] = 11, BPU = 1, BN = (0,0). x1.5, p = 0: BP = (0,0), BN = (1,1), BN[4:3] = 11, BNU = 1. x1: BPU = 1 alone | p = CMPP captured (0 in x1) |
| 4 | rise | 0 (end of sampling) | 0 | pre-set held | |
| 4 | fall | 0 | 0 | both back to (1,0), bits 4, 3 and the units 0 | |
| 5 | fall | 0 | high half | decision 1 = CMPP: 1: BP = (0,0), BN = (1,1); 0: BP = (1,1), BN = (0,0) | c[9] |
| 6..13 | fall | 0 | high half | decision 2..9 = CMPP sets bit 13-k (7 down to 0): of BN if 1, of BP if 0 | c[14-k] |
| 14 | fall | 0 | high half | nothing switched | c[0] (decision 10); decisions, p and range copied for the arithmetic |
| 15 | rise | 0 | 0 | | D, DF and VALID change |
| 15 | fall | 0 | 0 | both back to (1,0), lower bits 0 | |

CMPCLK is high for 11 half-cycles a conversion in x1.5 (k = 3, 5..14) and 10 in x1. Decisions and the DAC
are captured and switched on the falling edge that ends CMPCLK. The comparator's SR latch holds the
decision through its reset, so this is safe (R8). Between the pre-set (3 fall) and the end of sampling
(4 rise) there is half a cycle, 31.25 ns.

A positive decision raises the N side, so decisions 1 to 9 are read from BN[9] and BN[7:0], which hold
them until the DAC resets in cycle 15. At the falling edge of cycle 14 a copy register takes them with
decision 10, p and the range. The arithmetic is fed from this copy alone, so it switches once a conversion.

## How CMPCLK is made

`CMPCLK = CLK & cmp_en & rst_n`, where `cmp_en` is a falling-edge flop set in the low half of cycle k-1
when cycle k needs a comparison (k = 3 in x1.5, and 5..14). `cmp_en` changes only while CLK is low, so the
AND gives whole high half-cycles with no glitch, and CMPCLK rises with CLK (its delay is one gate). The
flow times the AND as a clock gate. rst_n is in the AND only so that CMPCLK is 0 from the moment RST_N is
low. It rises only while cmp_en is 0, so it adds no edge.

## Clock gating

Release 3 clocked every flop in every cycle and its logic drew 76 uW at tt (flops 33, combinational 26,
clock tree 17). Most of its bits change once or twice a conversion, so we now clock each group only at the
edges where it can change. The gate is the module `outsar_clock_gate` at the end of `rtl/outsar_sar.sv`.

Every gate is sky130_fd_sc_hd__or2_1 with CLK on A and the inverted enable (`stop`) on B. It idles high,
and in a cycle whose enable is high it passes the falling edge of that cycle and the rising edge that starts
the next one, which serves the falling-edge and the rising-edge registers alike (H9). The enable is decoded
from rising-edge registers (the counter, the latched range and `first`), so it settles while CLK is high,
where the OR's output is held high, and is steady while CLK is low. The OR therefore needs no latch. An AND
gate with the same enable would be one cycle late for the falling-edge registers, and the pre-set would be
lost.

Synthesis (where `SYNTHESIS` is defined) instantiates the kit cell, so that each gate stays one cell and
is not merged into the decode. Verilator and Icarus read the same function in plain RTL.

| gate cell | kit cell | registers | edge | enabled in cycles |
|---|---|---|---|---|
| gate_sync.gate | or2_1 | rst_sync[1:0] | rise | while rst_sync[1] is 0 (from RST_N low until two edges after release) |
| gate_sequence.gate | or2_1 | smp_q, valid_q, first, comp, cal_seen, busy | rise | 3, 14, 15 |
| gate_code.gate | or2_1 | d_q[10:0], df_q[11:0] | rise | 14 (not in the first conversion) |
| gate_cmp_en.gate | or2_1 | cmp_en | fall | 2, 3, 4, 14; 7 in calibration |
| gate_msb.gate | or2_1 | BP[9:8], BN[9:8] | fall | 3 and 4 in x1.5, 5, 15; in calibration 0, 4 and 15 |
| bit_pair[i].gate.gate (i = 7..0) | or2_1 | BP[i], BN[i] | fall | 13 - i (not for i = 7, 6 in calibration), 15, for i = 4, 3 also 3 and 4 in x1.5; in calibration also 0 and 4 |
| gate_unit.gate | or2_1 | BPU, BNU, BPQ, p | fall | 3, 4; in calibration 0 and 4 |
| gate_copy.gate | or2_1 | copy_c[9:0] | fall | 14 |
| gate_head.gate | or2_1 | head_d[2:0], head_p, head_comp | rise | 7 |
| gate_cal.gate | or2_1 | acc, cal_count | rise | 14 in calibration |
| cal_word[k].gate.gate (k = 0..5) | or2_1 | one word | rise | 14 of the last conversion of step k |

"Enabled in cycle k" means the enable is high in cycle k, so that the gate passes the falling edge of cycle
k and the rising edge that starts cycle k+1. The counter k[3:0] is the only register on CLK itself. It
counts in Gray code, so that one bit changes a cycle and the decodes `at[n]` that every enable is built
from switch about half as often as from a binary count. The reset synchroniser stops its own clock once it
has run, and RST_N starts it again by clearing rst_sync asynchronously. rst_sync[1] rises only just after a rising edge, while CLK is high, so the OR cuts
no edge short.

Each OR gate needs the usual inferred gating checks: `stop` must settle before CLK falls and stay
unchanged until CLK has risen. The gated clocks reach registers, so OpenSTA can infer these checks.

### Power estimate by group

We estimated each group before gating it, from the kit's tt Liberty. A flop's clock pin costs about
0.047 pJ a clocked edge (0.041 pJ internal and 1.8 fF charged), 0.75 uW at 16 MHz. An OR gate's input on
CLK costs about 0.1 uW and a dlclkp's clock pin 0.6 uW. The figures are for 1 MS/s in x1.5.

| group | flops | clocked edges a conversion | flops (uW) | gate (uW) |
|---|---|---|---|---|
| counter | 4 | 16 | 3.0 | none |
| synchroniser | 2 | 0 | 0 | 0.1 |
| sequence | 4 | 3 | 0.6 | 0.6 |
| cmp_en | 1 | 4 | 0.2 | 0.1 |
| MSB halves | 4 | 4 | 0.8 | 0.1 |
| bits 7..5 and 2..0 | 12 | 2 | 1.1 | 0.6 |
| bits 4 and 3 | 4 | 4 | 0.8 | 0.2 |
| units and p | 3 | 2 | 0.3 | 0.1 |
| copy | 12 | 1 | 0.6 | 0.1 |
| D and DF | 23 | 1 | 1.1 | 0.6 |
| total | 69 | | 8.5 | 2.5 |

The clock tree now drives 19 pins (four flops and fifteen gates) instead of release 3's 46 flops. Scaled
from release 3's 17 uW at 0.37 uW a pin, it comes to about 7 uW, provided the gated clocks need no
buffers of their own. The combinational share should fall from 26 uW to about 10 uW, because the
arithmetic switches once a conversion and each DAC bit's next value depends only on CMPP and one cycle
decode, with no hold term. About 3 uW of that charges the 60 fF that the flow's constraints hang on each
DAC output. The estimate is about 28 uW in all, against the specification's 25 uW (aim 15).

### What the routed netlist reads so far

These figures come from OpenSTA at tt on the routed netlist of `make flow`, with the activity of release
3's zero-delay gate-level run (40 conversions in x1.5, random decisions), not from the power bench.

| flow | total (uW) | clock tree | flops | gates | output and input buffers | other logic |
|---|---|---|---|---|---|---|
| clock tree options of release 3 | 71.6 | 39.6 | 8.3 | 2.6 | 6.7 | 14.4 |
| no insertion-delay balancing, gated clocks left to their gates | 37.3 | 6.2 | 8.1 | 3.4 | 6.4 | 13.2 |

The second netlist reads 33.7 uW in x1. With a binary counter it read 39.2 uW, 3.2 uW more in the
counter's flops and 0.8 uW less in the logic. Timed in OpenSTA with the flow's constraints and DF[11:0]
added to the code outputs, the first netlist misses setup at ss_100C_1v60 by 0.81 ns on the DAC outputs,
because the delay buffers add to the gated clocks' latency. The second meets it with 0.018 ns (hold
0.92 ns; at ff_n40C_1v95 setup 1.95 ns, hold 0.25 ns). Bit 9 of each MSB half is held inverted so that
no DAC flop has a set, which is slower to its output: with the set flop the second flow missed by 0.10 ns.

With release 3's clock tree options the tree builder treats the fifteen gates as macros, balances their
latency against the counter with delay buffers on CLK (15.3 uW) and builds a tree of three buffers for
every gated clock, even one with two flops (23.5 uW in all). Left to their gates, the gated clocks need no
buffers, and the tree on CLK is three buffers. The second row was run with `-no_insertion_delay` and
`set_cts_config -skip_nets` on the gated nets, which the flow's configuration would have to take over.
OpenSTA counts the synchroniser's two flops (1.3 uW) as if they were clocked in every cycle, although the
run stops their clock.

The power bench reads its own activity, a gate-level run of the routed netlist with its SDF at tt, and
splits the total as OpenSTA does.

| logic | logic_uw | sequential | combinational | clock |
|---|---|---|---|---|
| Gray counter, a gate a DAC bit pair, signed 28-bit product | 39.8 | 10.3 | 20.9 | 8.6 |
| the same with the narrow unsigned arithmetic (Output code and G) | 32.8 | 10.5 | 13.7 | 8.6 |
| the same with OR gates for the rising-edge groups too | 32.1 | 10.5 | 14.3 | 7.3 |

Without delays the first read 30.3 uW, and its arithmetic's cone 6.8 uW against 16.1 uW with them, so most
of its glitch power was in the product's carry chains. The narrow form takes 7.0 uW off, all of it
combinational. Two dlclkp gates on CLK cost about 0.65 uW each, so the rising-edge groups now have OR gates
as well, which takes another 0.7 uW off. With both the flow meets timing (setup slack 0.44 ns at
ss_100C_1v60, hold 0.24 ns at ff_n40C_1v95, gating hold 0.25 ns).

## Range shift (x1.5)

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

## x1 range

With COMP_EN low there is no polarity comparison in cycle 3 (CMPCLK pulses 10 times a conversion) and no
Vref/2 shift. Without a half-LSB shift the raw middles would fall on half codes and c = 511 and 512 would
both give 768, which would then be two LSB wide (H6). So the P side's unit alone is pre-set at the fall of
cycle 3, with 31 ns to settle before sampling ends, and reset at the fall of cycle 4. The held input moves
down by half a LSB and the arithmetic adds it back (SHIFT2_X1 = 1). We took the P side because the
thresholds then sit symmetrically at +-alpha 510.5 LSB (+-0.593 V at tt). The unit's kick is 1/1025 of a
side's array, so it settles long before the MSB half's kick does.

The search cannot leave c = 0 to 1023, and the x1 ends are simply the arithmetic's values there, with no
saturation codes of their own (G6, H7). The range is the search's reach, +-alpha 510.5 LSB, and inputs
beyond it read the end codes with no wrap.

## Output code and G

c = the 10 decisions as a binary number, decision 1 the MSB (0..1023). The held input lies in a raw bin
alpha LSB wide, whose middle m is an integer in both ranges:

    x1.5:  m = c - 231 (p = 1),  m = c - 792 (p = 0),  -792..792
    x1:    m = c - 511,  -511..512
    D  = 768 + G m, rounded half up, clipped to 0..1535
    DF = 1536 + 2 G m, rounded half up, clipped to 0..3070

DF counts half LSBs, so DF/2 is on D's scale with levels on whole and half codes. It is the same scaled
value as D, rounded once to half a LSB. A single extra bit telling which half of D's bin the value lies in
would not do, because near mid-scale the scaled middles fall on whole codes and D -+ 1/4 would sit a
quarter LSB off them (H1). DF is not rounded through D, and D - DF/2 is 0 or +-1/2. Both are registered
together at the rise of cycle 15.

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
corner 0.1% (0.73 LSB at full scale) off; the model bench's per-bit weights showed it.

The RTL works from m2 = 2 m = 2 c - 1023 + shift in half LSBs, with shift = +-561 in x1.5 and +1 in x1,
and the calibration's correction corr in 1/256 LSB (zero until a calibration has run). It rounds one scaled
value twice: D = 768 + floor(G x + 1/2) and DF = 1536 + floor(2 G x + 1/2), with x = m2/2 + corr/256. With
GAIN_C = 2^15 - GAIN_Q = 279 and G = 1 - GAIN_C/2^15 this is

    D  = 768 + c + floor((T - 2^8 GAIN_C c) / 2^23),   T  = 2^7 GAIN_Q (shift - 1023) + GAIN_Q corr + 2^22
    DF = 1536 + 2 c + floor((T' - 2^8 GAIN_C c) / 2^22),  T' = T - 2^21

T depends only on the range, the polarity, decisions 1 to 3 and the words. A head register takes those at the
rise that starts cycle 8, so T's product has seven cycles to settle and switches once a conversion. The
range's share of T is one of three constants. T's top bits add to c directly, and its bits from 2^8 up meet
GAIN_C c, the only product formed after decision 10 (on the 10-bit code), in a difference whose top six bits
are the rounding term. That difference is as narrow as release 4's, so the half cycle from decision 10 to
the output register still closes at the slow corner. With the words at zero the codes are exactly release
4's. An earlier form multiplied the whole 21-bit x by GAIN_Q after decision 10; it missed setup at the slow
corner by 3.7 ns and drew 75.8 uW of logic power at tt (doc/failures.md).

## Expected DNL pattern

Each raw bin m is alpha LSB wide and maps to one output code, so with G = alpha < 1 roughly one code in
1/(1 - G) = 117 receives two raw bins. Code n is doubled when floor(G m + 1/2) = floor(G (m + 1) + 1/2) = n - 768
for some m. For GAIN_Q = 32489 the doubled codes are

    11, 128, 244, 360, 477, 593, 710, 826, 943, 1059, 1176, 1292, 1408, 1525

(768 -+ 58, 175, 291, 408, 524, 640, 757), each 2 G LSB wide (DNL +0.983); every other code from 1 to 1534 is
G LSB wide (DNL -0.0085), for a DAC whose alpha equals G. No code is missing. Codes 0 and 1535 also hold every input beyond the range.
The list follows from GAIN_Q alone and changes with it.

x1 maps the same whole middles m through the same rule, so its doubled codes are the ones above that lie
inside its range. In x1 the doubled codes are

    360, 477, 593, 710, 826, 943, 1059, 1176

and the x1 ends are D = 261 at c = 0 and D = 1276 at c = 1023 (DF = 523 and 2551). Code 768 is one raw bin
wide, as is every code from 262 to 1275 that is not in the list. The ends also hold every input beyond the
x1 range, and codes below 261 and above 1276 never occur in x1.

DF has no doubled levels. From one raw bin to the next it moves by 2 (one LSB), and by 1 at 28 places over
the x1.5 range, so no DF level holds two raw bins. DF never falls as the input rises, including at its clips.

## Range pin

COMP_EN (the top's RANGE) is latched once a conversion, at the rising edge that starts cycle 0, so a change
takes effect from the next track and never touches the conversion in flight. The first conversion after a
change is valid and right for its new range. The latched range travels with the conversion into the copy
register, so the arithmetic uses the range that the conversion was made in.

## Saturation and clipping

In x1.5, D = 0 and DF = 0 when p = 0 and c = 0, and D = 1535 and DF = 3070 when p = 1 and c = 1023, detected
before scaling. Otherwise the scaled value is clipped, D to 0..1535 and DF to 0..3070. With the 280.5 LSB
shift the scaled ends are 768 -+ 786, beyond the output range, so the clip alone would already reach the ends;
the rule is kept so that saturation never depends on G. Every code from 0 to 1535 occurs. The static bench
converts -763 and +763 LSB (codes 5 and 1531), where a search that falls short of +-0.9 V would read 4 to 5 LSB
wrong. DF clips at 3070 rather than 3071 so that DF/2 never passes 1535 and stays monotonic into the top
clip (H8). In x1 neither D nor DF reaches a clip.

## Foreground calibration

The array's MIM mismatch puts the large steps a few tenths of a LSB off their nominal values, which costs
SFDR (review of releases 2 and 3, G1). A foreground calibration measures six of them with the DAC's own low
bits and the output arithmetic adds the errors back once a conversion. The method is the classic capacitor
self-calibration (Lee, Hodges and Gray, "A self-calibrating 15 bit CMOS A/D converter", IEEE JSSC 19(6),
1984): a capacitor is switched one way and the smaller capacitors that nominally equal it the other way, and
the small residue is resolved by the bits below them. The design below is the one revised after its review
(doc/design_review.rst, C1 to C9).

### What is calibrated

A step is the change of TOPP - TOPN that a decision makes, in LSB (a LSB is the step of a 2u bit, so every
figure below already carries alpha). Bits 5 to 0 and the units are taken as exact and are the reference of
the whole scale. Their mismatch is small but not nil: bit 5 (32 cells) is off by about 0.06 LSB at one sigma,
and the sum of bits 5 to 0 by about 0.08 LSB.

| word | step it corrects | measured against |
|---|---|---|
| e_P6, e_N6 | bit 6 (128u) of one side, 64 LSB | bits 5 to 0 of the same side (126u), nominal difference 1 LSB |
| e_P7, e_N7 | bit 7 (256u) of one side, 128 LSB | bit 6 and bits 5 to 0 of the same side (254u), nominal difference 1 LSB |
| E1p | decision 1 positive: P's MSBH down and N's MSBL up, 256 LSB | P's bit 7 down and N's bit 7 up, nominal difference 0 |
| E1n | decision 1 negative: P's MSBL up and N's MSBH down, 256 LSB | P's bit 7 down and N's bit 7 up, nominal difference 0 |

The range shift of x1.5 uses the same MSB halves as decision 1. With p = 1 the shift moves P's MSBL and N's
MSBH (the capacitors of decision 1 negative) plus bits 4, 3 and the unit, and with p = 0 it moves P's MSBH
and N's MSBL. So the shift's error is E1n for p = 1 and E1p for p = 0, and the six words cover the eight
steps that the study of release 4 named (decision 1 and the shift, each of both polarities, and bits 7 and 6
of each side).

### Measurement

Every calibration conversion is a normal 16-cycle conversion of VINP = VINN (the system holds both near VCM
from CAL's rise until BUSY falls) with three changes:

1. At the fall of cycle 0 the DAC goes to a configuration A, three cycles before sampling ends, so that its
   kick has long settled (C5). There is no polarity comparison and no pre-set.
2. At the fall of cycle 4, where a normal conversion resets the shift, the DAC goes to a configuration B.
   Bits 5 to 0, the units and the quarter cell are 0 on both sides in every B.
3. Decisions 1 to 3 are skipped (no CMPCLK in cycles 5 to 7, bits 9 to 6 keep their B values). Decisions 4
   to 10 run as usual on bits 5 to 0, so the held residue r is resolved to c7 = {BN[5:0], decision 10},
   0 to 127, and r is about c7 - 63.5 LSB.

The held residue is r = v + (B - A), where v is the sampled input plus the comparator's offset and B - A is
the top-plate step of the change from A to B. A measurement conversion X of a step has B - A equal to the
step less its equivalents, and the reference conversion R keeps the reset state, so c7(X) - c7(R) is the
step's difference with v taken out. Both keep each side's top plate within a LSB of where it was sampled,
so X and R see the same comparator common mode and so the same offset. Levels are bottom-plate levels;
everything not listed is at the reset state (MSBH 1, MSBL 0, other bits 0, units 0).

| step | A (from the fall of cycle 0) | B (from the fall of cycle 4) | sign s | ruler side |
|---|---|---|---|---|
| P6 | BP[5:0] = 1 | BP[6] = 1 | +1 | N |
| N6 | BN[5:0] = 1 | BN[6] = 1 | -1 | P |
| P7 | BP[6:0] = 1 | BP[7] = 1 | +1 | N |
| N7 | BN[6:0] = 1 | BN[7] = 1 | -1 | P |
| D1P | BP[9] = 0, BN[8] = 1, BP[7] = 1 | BN[7] = 1 | +1 | N |
| D1N | BP[7] = 1 | BP[8] = 1, BN[9] = 0, BN[7] = 1 | +1 | N |
| R | reset state | reset state | | as its step |

For an N-side bit the step raises TOPN and so lowers TOPP - TOPN, hence s = -1. For D1P, B - A is
(w_P9 + w_N8) - (w_P7 + w_N7): the P side moves MSBH up and bit 7 down, the N side MSBL down and bit 7 up.
D1N is the same with P's MSBL and N's MSBH.

Two things bias an average of c7 where the noise is small, and both are taken out by what X and R of a pair
share in A (set at the fall of cycle 0, cleared in B), so that they cancel in c7(X) - c7(R):

- The pull towards the nearest code. With 0.15 to 0.24 LSB of comparator noise an average of c7 is pulled
  towards the nearest code by up to 0.14 LSB, depending on where r falls within a LSB, whatever the count
  (H4). Half of the pairs set the P side's unit (r moves down by half a LSB), which cancels the first
  harmonic of the pull, and half set the P side's quarter cell (0.5u, a quarter of a LSB, taken out of the
  2u termination), which cancels the second (C2). The four dither phases are 0, 1/4, 1/2 and 3/4 LSB; the
  unit's and the quarter cell's actual values cancel within each pair, which is how their nominal values
  are subtracted.
- The ruler's uneven code widths. Bits 5 to 0 are not exact, so the codes where r lands can be 1.1 LSB
  wide or more (C1). Each pair also sets k LSB on bits 4 to 0 of the ruler side, the side not being
  measured, with k stepping from 0 to 31 over the pairs, so each step's difference averages over 32 codes.
  The ruler side is N for the P-side bits and for decision 1 (clearing N's bits in B raises r by k) and P
  for the N-side bits (r falls by k).

The residue stays inside the search's +-63.5 LSB: the offset (about 4 LSB at one sigma), the step (within
2 LSB), k (0 to 31) and the dither (under 1 LSB) add up to at most about 50 LSB either way.

### Sequence and count

A step takes REPEAT pairs, each an X conversion followed by an R conversion. The pair's index i sets the
dither: the unit in pairs with i[0] = 1, the quarter cell with i[1] = 1, and k = i[6:2]. The steps run in the
order P6, N6, P7, N7, D1P, D1N, because each word uses the ones before it. REPEAT is the RTL parameter
`CAL_REPEAT_LOG2` (REPEAT = 2^CAL_REPEAT_LOG2, 1024 by default; at least 128 for the whole dither
pattern), so a calibration takes 12 REPEAT conversions, 12 288 conversions or 12.3 ms at 1 MS/s. At 1024
the noise leaves each measured difference at about 0.015 LSB rms and E1p and E1n at about 0.035 LSB rms.

The accumulator (CAL_REPEAT_LOG2 + 9 bits, 19 at 1024) sums c7(X) - c7(R) over a step's pairs, so the
step's measured difference is d = s acc / REPEAT LSB. At the end of the step its word is written, in 1/256
LSB, rounded half up from the accumulator once:

    e_P6 = d(P6) - 1              e_N6 = d(N6) - 1
    e_P7 = d(P7) - 1 + e_P6       e_N7 = d(N7) - 1 + e_N6
    E1p  = d(D1P) + e_P7 + e_N7   E1n  = d(D1N) + e_P7 + e_N7

Words are signed, 12 bits in 1/256 LSB (-8 to +7.996 LSB), and saturate. Typical values are a few tenths of
a LSB.

### Arithmetic

The correction of a conversion, in LSB, follows its decisions d1 to d3 (1 = positive) and its polarity p:

    corr = (d1 ? E1p : -E1n) + (d2 ? e_N7 : -e_P7) + (d3 ? e_N6 : -e_P6) + (x1.5 ? (p ? E1n : -E1p) : 0)

A positive decision 1 takes the step of D1P off the residue, so its error is added back; a positive decision
2 or 3 raises the N side's bit. With p = 1 and d1 = 0 the shift's term and decision 1's cancel exactly, as
the capacitors do. The output is then

    x256 = 128 m2 + corr (in 1/256 LSB),  scaled = GAIN_Q x256
    D  = 768 + floor((scaled + 2^22) / 2^23)
    DF = 1536 + floor((scaled + 2^21) / 2^22)

which is D = 768 + floor(G x + 1/2) and DF = 1536 + floor(2 G x + 1/2) with x = m + corr, rounded once
each. With the words at zero it gives exactly release 4's codes. The saturation of x1.5 is still detected on
c and p before scaling, and D and DF are clipped as before. In x1 the ends remain the arithmetic's own
values at c = 0 and 1023, now with the words included, and the shift's term is left out (H7).

### Control

| event | what happens |
|---|---|
| CAL high at a conversion boundary (the rising edge that starts cycle 0) and low at the boundary before, from the second conversion after reset on | calibration starts with that conversion; BUSY rises at that edge |
| CAL rising in mid-conversion | the conversion finishes with its VALID and codes; calibration starts at the next boundary |
| CAL held high | one calibration; another needs CAL low at a boundary first |
| CAL held high through RST_N | its history flop is 0 after reset and loads from the second conversion on, so one calibration starts there |
| CAL low and high again during a calibration | ignored |
| calibration running | VALID low; D and DF hold their last values; RANGE is latched at every boundary as usual but not used |
| last calibration conversion ends | BUSY falls at the boundary that starts the next normal conversion, which is flagged VALID and uses the RANGE latched at its start |
| RST_N low | calibration stops at once, BUSY 0, every word 0 (nominal weights) |

CAL must stay high for at least 16 CLK cycles to be seen, and the inputs must be held together from CAL's
rise: the first X is sampled in the first conversion of BUSY (C6). The words, the accumulator and the
counters are clocked only during calibration, through clock gates like the rest of the logic; each word's
gate opens once, at the end of its own step.

## Reset behaviour

RST_N asserts asynchronously and releases synchronously: a two-flop synchroniser on the rising edge of CLK
(cleared by RST_N) gives rst_n = sync & RST_N, which clears every flop asynchronously. While rst_n is low:
SMP = 0, CMPCLK = 0, VALID = 0, D = 0, DF = 0, DAC at its reset state (BP = BN = (1,0), lower bits 0, so
DP = DN = 0111111111, DPU = DNU = 1). These outputs are also forced by rst_n combinationally, so they are
defined (not X) from the moment RST_N is low, even in a simulation that starts with RST_N low and no edge;
the flops take their reset values at the first CLK edge in reset.

After release, the synchroniser takes two rising edges; the third rising edge starts cycle 0 (SMP rises).
The first conversion after reset is not flagged: VALID stays low and D and DF keep their values (R6: the
track may start with empty boost capacitors). Every later conversion raises VALID for exactly cycle 15, and
D and DF change at the rising edge that starts cycle 15 and hold until the next valid cycle 15 (both stay 0
until the second conversion). A reset in mid-conversion stops it at once; the DAC returns to its reset state.

## Checks run

The logic is held by the `logic` bench in CI (rows logic_bench and logic_reset). Its Verilator testbench
(tests/logic/outsar_logic_tb.sv) runs the logic with its gates inside the real-number model with ideal
weights, once with alpha = G and once with alpha = 1, about 6,700 conversions a pass. It checks:

- every output, DF included, in every half cycle against the cycle table, in both ranges, and that each
  changes only at its own CLK edge;
- every raw bin from -800 to 800 in x1.5 and every raw code in x1, every decision both ways on both
  polarities, and the decisions, p and range in the copy and head registers;
- both saturations in x1.5 and the x1 ends beyond +-0.6 V;
- every boundary from code 760 to 776, the doubled codes nearest mid-scale in both ranges (found by
  bisection, twice as wide as their neighbours), and code 768 one raw bin wide in x1;
- DF against the middle of the held input's raw bin (within a quarter LSB of G m) and never falling, on
  slow ramps of 0.1 LSB steps over +-40 LSB in both ranges, through both DF clips in x1.5 and across both
  x1 ends;
- RANGE switched between conversions (200 random conversions) and within them (in cycles 0, 2, 3, 4, 8 and
  14), where only the next conversion may follow it;
- resets asserted with CMPCLK, SMP and VALID high.

A third pass at alpha = G covers the foreground calibration with the model's 128 pairs a step (the bench
reads CAL_REPEAT_LOG2 from the logic). The bench keeps its own copy of the control table and of the
configuration table, so the half-cycle check above also covers BUSY and DPQ, and in every calibration
conversion A with the pair's dither from the fall of cycle 0, B from the fall of cycle 4, CMPCLK in cycles
8 to 14 only, VALID low and D and DF held. It checks:

- five calibrations with BUSY high for exactly 12 REPEAT conversions: one with ideal weights, two with step
  errors in whole quarter LSB (and the unit and quarter cell slightly off), one with arbitrary step errors
  and one whose errors drive e_P6 and E1p to +2047 and e_N6 and E1n to -2048;
- c7 of every calibration conversion against the code that the model's weights give, and the six words after
  every conversion against the formulas under "Sequence and count" applied to those codes, so a word may
  change only at the end of its own step;
- the words against the step errors of the weights, exact for ideal weights and quarter-LSB errors and
  otherwise within a quarter LSB for each difference in the word's chain. Without noise the codes of a pair
  do not change with k, so the four dither phases resolve a difference to a quarter LSB and no finer;
- D and DF against 768 + floor(G x + 1/2) and 1536 + floor(2 G x + 1/2) after each calibration, and with
  the words forced to -2048, +2047 and mixed values over every raw bin of x1.5 and every raw code of x1.
  With the words at -2048 the x1.5 saturation decides 24 codes whose scaled value lies inside the range;
- CAL raised in mid-conversion, low at two boundaries and high again during a calibration, held high after
  it and then through a reset; RANGE changed at random during the calibrations, some of the changes in
  mid-conversion; and a reset in step P7, after which BUSY and every word are 0, the next conversions are
  normal and the next calibration runs whole.

Without noise s acc 256 / REPEAT is always a whole number, so the rounding of the words is never used. A
second logic at the RTL's default of 1024 pairs therefore runs alongside, with 0.2 LSB of comparator noise
and the arbitrary step errors. It is checked for the BUSY length and for its words at every step end, as
above (four steps are rounded, one of them exactly half way), and its words must lie within four times the
rms error given under "Sequence and count" of the step errors.

The testbench reads GAIN_Q, both doubled-code lists and the x1 ends from this document and fails if they
disagree with the RTL. The Icarus test (tests/logic/outsar_reset_tb.sv) holds RST_N low from time 0 with no
clock edge and again in mid-conversion and in a calibration, and counts every output bit, DF, DPQ and BUSY
included, that is X or Z and every one of SMP, CMPCLK, VALID and BUSY that is not 0. The planted faults
preset_unit_wrong_side (the N side's shift unit pre-set on the P side) and range_applied_at_once (COMP_EN read
directly instead of the latched range) both make this bench fail.

Other checks, run by hand: `verilator --lint-only -Wall` is clean on this release's RTL. On release 4's RTL,
copies with the MSB halves' gate made an AND gate (the H9 mistake), with the units' gate a cycle late, with
bit 6's reset left out of its gate and with DF rounded wrongly each failed the bench. 24 copies with a
calibration fault each, made on the calibration's RTL before its output arithmetic took the head register,
failed it too (among them the ruler on the wrong side, the quarter cell on the unit's bit, A set a cycle late,
decision 1 not skipped, VALID or D changing in a calibration, the words' rounding, saturation or reset left
out, a word built on the wrong one, and the shift's term kept in x1). In release 4 a d_cosim smoke test in
ngspice read D = 1276 and DF = 2551 off the 48 output nodes (50 since the quarter cell and BUSY) for an x1
conversion with every decision positive, which showed the node order.

## d_cosim notes

- Output vectors wider than 32 bits do not work with the shim of ngspice 45 (int shift `1 << i`): the
  wrapper has one 6-bit input and five 10-bit outputs; its header gives the node order of the instance.
- d_cosim's own `delay` defaults to 1 ns, like the bridges: set it.
- A library that fails to load is a warning only; ngspice runs on with the outputs at 0 and exits 0.
