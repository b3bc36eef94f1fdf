# switch_stress, attempt 1: NG1 from NOT(N7) gated by SMP, short M8

Row: switch_stress, stress.vmax_v at most 1.98 V at ff_hot and ff_cold (design review R9).

Change from the first cut: NG1 = NOT(N7) gated by SMP (MI5 removed), MIM capacitors on NG1 (5 x 5 um) and X
(4 x 4 um, to VDD), a PMOS capacitor on SMPB, a strong hold pull-down M6C/M6B (W=4, gates SMPB and NG1), M1 W=8,
M8 L=0.15, MC 4 x 4 um.

Run: `signoff sim signoff/outsar.toml stress --corner ff_hot` on the schematic. vmax_v 2.050 V (first cut 2.081 V),
with a junction forward bias of 0.47 V.

Why it failed: with a short M8, M3 opens before M1 holds BB, so the gate charge drags BB and X past the rails.
Not kept; M8 went back to L=1 and MC to 2 x 2 um for attempt 2.
