# Design review: findings and the test or run that answers each

The plan's design review (Outsar plan: design review, findings R1 to R13) and a second review of the plan and
the specification (cases 1 to 3). Each row names the test or run that answers it and its status in this
release (release 1: the whole circuit at tt, every transistor bench). "Planned" rows name the release that
brings them. Figures quoted here name their run in the README's table of results.

## First review, R1 to R13

| id | finding, in short | test or run that answers it | status |
|---|---|---|---|
| R1 | the pre-set table was in logic levels; the drivers invert | rtl/outsar_sar.sv drives DP = ~BP (cycle table in bottom-plate levels); `static` converts inputs of both polarities and both sides of +-Vref/2 | built; `static` at five corners |
| R2 | no termination can cancel Cp; fixed digital gain | G in rtl/outsar_sar.sv from the tt schematic Cp/C_T (derivation beside it); G = alpha, not 1/alpha (second review, case 3); `static` at five corners | built; alpha at every corner printed by the model bench: planned, release 3 |
| R3 | pre-set settling has two poles: driver and switch | `driver` (MSB-half tau, every corner, row driver_tau); `switch` (Ron and the kick test with a 100 ohm source); `ramp` and `static` at ss_hot and ss_cold | built |
| R4 | a ramp that stops at +-0.3 V caps the residue at 0.6 V | `ramp`: full slope from 100 ns before the polarity comparison to 30 ns after sampling, crossings before, at and after the decision, largest abs(TOPP-TOPN) | built; the planted fault that reverses the shift or delays sampling: planned with the other faults |
| R5 | .noise at a DC point sees the wrong state | `cmp_noise`: first stage held at mid-integration, tail in saturation | built; the S-curve check of the method (bench `scurve`, ss_hot, injected white noise) is the project row noise_method |
| R6 | first conversion after reset valid with empty boost capacitors | reset state hold, VALID low for the first conversion (rtl/outsar_sar.sv); `startup` from VDD at 0 with empty capacitors, rows at tt, ss_hot, ss_cold | built; the Icarus reset test: planned, release 3 |
| R7 | Ron at ss_hot, not ss_cold | `switch`: Ron over VIN at every corner (largest printed) | built |
| R8 | capture on the comparator's resetting edge | SR latch at the comparator output (xschem/outsar_comparator.sch); the flow's SDC on the comparator loop | latch built; SDC: planned, release 3 |
| R9 | bootstrap stress at the start of track | `stress` at ff_hot and ff_cold, full-scale steps and 10% over-range | bench built; the row is not met (signoff/pending, with its figure and three recorded attempts in doc/failures.md) |
| R10 | driver PMOS near threshold at ss_cold | low-threshold devices, PMOS n-well on VREFP and NMOS body on VREFN in an isolated p-well (xschem/outsar_dac_driver.sch, reasons beside the devices); `driver` at every corner | built |
| R11 | offset and input capacitance budgets; the voff slope | pair sized from both slopes (doc/comparator.md: the kit's combined models draw only the vth0 term, the voff share is a hand estimate); `cmp_offset`, 30 samples at five corners | built; within the 4.5 mV budget at every corner |
| R12 | CI time of the offset search and of many transients | offset bisected inside one run; static inputs in one transient; CI's total time in the README | built |
| R13 | the noise formula's swing is VDD - Vthn | `cmp_noise` against the hand estimate in doc/comparator.md | built |

## Second review, cases 1 to 3

The second review read the plan and the specification; nothing was simulated. Each case below was checked
against the plan and held for it.

| case | what it found, in our words | what was done | status |
|---|---|---|---|
| 1 | Integrating .noise output from 1/T upwards reads the noise of an integration over T about 4.4 times low (e^2/(4 pi^2 T) against e^2/(2T)), and the model and ramp would inherit it. | `cmp_noise` takes the input-referred density from .noise at mid-integration and weights it with the integration's sinc^2 over the measured T (e^2/(2T) for white noise), and adds the second stage's share (doc/comparator.md). The ramp bench takes its noise from the same deck. The project row noise_method (bench `scurve`, ss_hot) compares the decisions' spread under an injected white noise with this weighting's prediction (doc/comparator.md). | fixed |
| 2 | The pre-set kick (150 mV a side, 29 ns before sampling ends) settles through the source resistance too; no source limit was stated. | The datasheet states a largest source resistance of 100 ohm a side; every whole-ADC bench drives through 100 ohm; the switch was sized for Ron at most 240 ohm so that (100 ohm + Ron) x 6.2 pF settles the kick; `switch` prints the kick residue with the 100 ohm source. | fixed |
| 3 | G = 1/alpha doubles the gain error: the raw code is already too large by 1/alpha, so G = alpha; and with G < 1, codes 0 and 1535 become unreachable unless saturation is detected before scaling. | rtl/outsar_sar.sv: G = alpha; output 0 when p = 0 and c = 0, 1535 when p = 1 and c = 1023, else the scaled value clipped. `static` converts -1.0 V and +1.0 V (project row overrange, every corner). The model will use the same rule (release 3). | fixed |
