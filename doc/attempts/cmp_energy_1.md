# cmp_energy, attempt 1: wiring moved off FN and FP

Row: cmp_energy, cmp_speed.e_pj at most 0.5 pJ at tt, on the comparator extracted from its layout.

Change from the first drawing (0.748 pJ): LP/LN risers moved away from FN/FP, the CLK track split and the output
tracks spread, so less wiring capacitance loads FN and FP while the crowbar through MT2, the latch PMOS and
MR1/MR2 flows.

Run: `signoff sim signoff/outsar.toml cmp_speed --corner tt` and the other corners (release 2, scratch runs under
build/scratch/energy/att1). 0.733 pJ at tt; t_dec 6.02 ns worst (ss_cold); offset sigma 3.76 mV at ss_cold;
noise 0.283 mV at ss_hot. Every other row met, energy not.
