# cmp_energy, attempt 5: MT1 at L=0.6, the trade against offset and noise (kept)

Row: cmp_energy, cmp_speed.e_pj at most 0.5 pJ at tt, on the comparator extracted from its layout.

Change from attempt 3: MT1 L 0.15 to 0.6, so that the offset holds at 1.1 V input common mode (sigma 7.96 to
4.82 mV at ss_cold). The slower first stage lengthens the crowbar through MT2 while FN and FP fall.

Runs: `signoff sim signoff/outsar.toml cmp_speed|cmp_noise --corner C` and `cmp_offset --corner C --samples 30`
(with `--at vcm=0.6` and `--at vcm=1.1` at ss_cold and ff_cold), extracted. 0.882 pJ at tt; t_dec 7.55 ns worst
(ss_cold); offset sigma 3.32 to 3.90 mV at 0.8 V and 4.82 mV worst at 1.1 V; noise 0.177 to 0.282 mV. The noise
margin is not a lever: the fine output word's SNDR row needs the noise at or below about 0.33 mV at every corner,
so FN and FP could lose about a quarter of their capacitance, which saves at most 0.06 pJ and raises the offset
again. Kept: the cell that meets every other comparator row.
