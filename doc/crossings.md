# Crossings

The five signed-off corners move process, supply and temperature together. Before we call the corners closed,
each block's shortest bench is run once more at the combinations that the specification's ranges also allow
but the five corners do not reach. `make crossings` runs them from crossings/outsar_crossings.toml, which is
kept outside signoff/ so that CI does not run it, and writes the generated table doc/crossings_table.md.

| corner | transistors | VDD | temperature | resistors and MIM |
|---|---|---|---|---|
| ff_hot_1v55 | ff | 1.55 V | 105 C | low |
| ff_cold_1v55 | ff | 1.55 V | -40 C | low |
| sf_1v55_hot | sf | 1.55 V | 105 C | typical |
| sf_1v98_cold | sf | 1.98 V | -40 C | typical |
| fs_1v55_hot | fs | 1.55 V | 105 C | typical |
| fs_1v98_cold | fs | 1.98 V | -40 C | typical |
| ss_rc_low | ss | 1.55 V | 105 C | low (passives against transistors) |
| ff_rc_high | ff | 1.98 V | -40 C | high (passives against transistors) |

The benches are `switch`, `cmp_speed`, `driver` and `cp`, with the comparator and the switch extracted from
their layouts, and the rows are the block rows of signoff/outsar.toml (switch_ron, switch_vgs, switch_off,
switch_leakage, switch_kick, cmp_decision, cmp_large_inputs, driver_tau, gain_spread, reach).

## What the crossings found

Every block row holds at every crossing in the last run. Two crossings needed a mend on the way, and both are
kept in signoff/outsar.toml (doc/failures.md has the details):

- Gain spread, passives against transistors (review of release 1, F2). With the core extracted, ss transistors
  with low MIM left alpha 3.4 LSB from the tt-derived G with the 6.15 pF array. The array went to 8.0 pF and G
  to the middle of the extracted alphas; the worst crossing was then 1.12 LSB (ss_rc_low and ff_rc_high, limit
  1.2). In the model release the cp bench's alpha gained the factor 1024/1025 of the shift unit and G moved to
  32489/32768 (doc/failures.md). The cp bench alone was run again at the eight crossings
  (`signoff sim crossings/outsar_crossings.toml cp --corner NAME`): gain_error_lsb 0.008 (fs_1v98_cold) to
  1.131 LSB (ff_rc_high), 1.112 LSB at ss_rc_low, reach 784.6 LSB at least. The table below is from the run
  before that change. A process crossing cannot be a row of signoff/outsar.toml (its corners are the lock's), so it is held
  here; the five corners keep the row gain_spread.
- Switch Vgs with fast transistors at 1.55 V and 105 C. The drawn switch read 1.388 V (0.895 VDD) against
  1.395 V. CB grew to 25 um and CBB shrank to 9 um; 1.415 V now, kept as the row switch_vgs_low_supply
  (ff_hot at 1.55 V).

The comparator decides within 5.4 ns at every crossing (fs at 1.98 V and -40 C is the slowest), the driver's
tau stays under 2.21 ns, and the search reaches at least 785.4 LSB.

## Results

The figures of the last `make crossings` run are in [crossings_table.md](crossings_table.md), which names
its commit and date.
