# cmp_energy, attempt 2: a slow CLKB fall to delay the crowbar

Row: cmp_energy, cmp_speed.e_pj at most 0.5 pJ at tt, on the comparator extracted from its layout.

Change from attempt 1: MCKN 0.84/2, so that CLKB falls slowly and MT2 turns on later; the CLK inverter and the
NAND columns moved out.

Run: `signoff sim signoff/outsar.toml cmp_speed` at the five corners (release 2, scratch runs under
build/scratch/energy/att2). 0.677 pJ at tt, but two wrong 0.3 mV decisions at ss_cold and an offset sigma of
4.76 mV there (budget 4.5 mV): the slow CLKB leaves MT2 weak when the latch takes over. Rejected.
