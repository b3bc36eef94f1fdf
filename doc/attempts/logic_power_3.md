# logic_power, attempt 3: a gate a DAC bit pair, Gray cycle counter, MSB bit 9 held inverted

Row: logic_power, the routed SAR logic's power at tt, at most 25 uW (aim 15).

Change from attempt 2: one OR gate for each pair of DAC bits (BP[i], BN[i]) instead of wider groups, the cycle
counter in Gray code so that one bit changes a cycle and each decode switches about half as often, and bit 9
of each MSB half held inverted so that no DAC flop needs a set (commits d2d6971, 18fbda2 and ee1f28f).

Result: 37.3 uW at tt with zero-delay activity, and 39.8 uW from the power bench with the routed SDF
(sequential 10.3, combinational 20.9, clock 8.6). Without delays the same netlist read 30.3 uW, so glitches
added about 9.5 uW, almost all of it in the output arithmetic (its cone 6.8 uW without delays and 16.1 with).
These figures come from the earlier workers' runs as recorded in the SAR logic notes and were not run again
for this note. Kept. The arithmetic was then the largest share, a signed product 28 bits wide that is
evaluated once a conversion but glitches through its whole carry chain.
