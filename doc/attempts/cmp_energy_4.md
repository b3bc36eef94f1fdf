# cmp_energy, attempt 4: MT2 switched on by a detector on FN and FP

Row: cmp_energy, cmp_speed.e_pj at most 0.5 pJ at tt, on the comparator extracted from its layout.

Change from attempt 3: MT2's gate driven from FN and FP themselves (two PMOS that charge a node reset by CLKB,
and an inverter), so that MT2 comes on before the first of FN and FP reaches MR's threshold (a fixed delay
cannot: that crossing comes 2.6 ns after CLK at 0.6 V common mode and 0.6 ns at 1.1 V at tt). Variants with LVT
sense devices and with a standard-Vt replica of the input pair for the high common mode.

Runs: scratch cmp_speed and cmp_offset decks on attempt 3's extracted netlist with the new devices added and
1.5 fF on each new node (build/scratch/e4). Best: 0.550 to 0.569 pJ at tt with no wrong decision at tt, but wrong
0.3 mV decisions at ss_cold in every variant run there. Even with the crowbar gone about 0.45 pJ remains: the
FN/FP precharge that the noise row needs (0.17 to 0.27 pJ), the output latch and skewed inverters (0.13 pJ),
CLKB (0.04 pJ) and the detector (0.05 pJ). Not drawn.
