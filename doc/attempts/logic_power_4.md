# logic_power, attempt 4: narrow output arithmetic, OR gates for every group (kept)

Row: logic_power, the routed SAR logic's power at tt, at most 25 uW (aim 15).

Change from attempt 3, in two steps with D, DF, the ports and the cycle table unchanged.

1. Output arithmetic (commit a1e9023). The signed product of GAIN_C and m2, 28 bits wide, gave way to one
   unsigned 19-bit difference, 30 2^13 + GAIN_C middle - GAIN_C c, whose top six bits give both rounding
   terms as shifts. D and DF are then c (or 2 c) plus a constant plus a term under 16 (the SAR logic notes,
   Output code and G). The product is now of the 10-bit code alone, and no carry chain runs through sign
   bits.
2. Clock gates (commit df1deda). The two dlclkp gates of the rising-edge groups (sequence and D/DF) became
   OR gates like the others. Their enables come from rising-edge registers, so the OR passes the rise that
   starts the cycle after the enabled one, as the dlclkp did, and needs no latch.

Runs: `signoff sim signoff/outsar.toml logic` (failures 0, reset_unknowns 0 after each step), `make flow`
then `signoff sim signoff/outsar.toml flow`, and `signoff sim signoff/outsar.toml power --corner tt`.
`verilator --lint-only -Wall` is clean, `make cosim` builds, and the three fault patches on the logic apply
with `patch -p1 --dry-run`. The fault benches themselves were not run.

| step | logic_uw | sequential | combinational | clock | setup slow (ns) | hold fast (ns) |
|---|---|---|---|---|---|---|
| attempt 3 (earlier workers' run) | 39.8 | 10.3 | 20.9 | 8.6 | | |
| 1, narrow arithmetic | 32.8 | 10.5 | 13.7 | 8.6 | 0.41 | 0.19 |
| 2, OR gates for every group | 32.1 | 10.5 | 14.3 | 7.3 | 0.44 | 0.24 |

Route violations were 0 in both flows. After step 2 the gating slacks are 19.75 ns (setup) and 1.38 ns
(hold) at ss_100C_1v60 and 23.09 ns and 0.25 ns at ff_n40C_1v95, and hold at ss_100C_1v60 is 0.96 ns.

Why it helped. Most of the glitch power was in the product's carry chains, which switched through all 28
bits on every sign change of m2. The narrow form takes 7.0 uW off, all of it combinational. An OR gate's
clock input costs about 0.15 uW against about 0.65 uW for a dlclkp, and the two swaps took another 0.7 uW
off (the clock group fell by 1.3 uW, and the new placement gave some of it back in the logic).

Where the 32.1 uW sits now, from OpenSTA's per-instance report on the same activity: the clock tree on CLK
(three clkbuf_2) 4.8 uW, flops 8.2 uW (the Gray counter 3.1 and the synchroniser 1.3, which OpenSTA counts
as clocked every cycle although its clock is stopped), gates 2.1 uW, 25 hold buffers 1.9 uW (most on the
counter bits and their decodes, which toggle every cycle) and the rest of the logic 15.1 uW, including the
DAC output drivers and the buffered CMPP fanout. The row is still missed by 7.1 uW. The next levers are the
counter (a gate for bits 3 and 2 and one for bit 1 would clock them in 4 of 16 cycles) and the hold
buffers on the counter, but a counter gate's enable depends on the bits it clocks, which the flow's gating
checks would first have to time as they do the synchroniser's gate. Neither was tried here.
