# cmp_energy, attempt 3: FN/FP risers moved in, MR1/MR2 W=1.5

Row: cmp_energy, cmp_speed.e_pj at most 0.5 pJ at tt, on the comparator extracted from its layout.

Change from attempt 1: FN/FP risers moved in, offset trim flags trimmed again, MR1/MR2 W 2 to 1.5, so that the
latch is released earlier and FN/FP carry less gate capacitance.

Runs: `signoff run signoff/outsar.toml` in release 3's CI: 0.687 pJ at tt; t_dec 5.77 ns worst (ss_cold);
offset sigma 4.36 mV at ss_cold; noise 0.297 mV at ss_hot. Kept in release 3. In release 4 the new row on the
offset at 0.6 and 1.1 V input common mode read 7.96 mV at ss_cold and 1.1 V on this cell (limit 6 mV:
`signoff sim signoff/outsar.toml cmp_offset --corner ss_cold --samples 30 --at vcm=1.1`), so it was replaced by
attempt 5.
