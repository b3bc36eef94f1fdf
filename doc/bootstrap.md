# outsar_bootstrap: clock-boosting sampling switch

Leaf cell `xschem/outsar_bootstrap.sch`, ports `VIN VOUT SMP VDD VSS`, one a side. SMP high = track.
Status: schematic, attempt 3 on R9 (see "Attempt 3" at the end: its topology changes, sizes and figures
replace those of the first cut where they differ). Every figure below is from the schematic netlist (`make
build/netlist/outsar_bootstrap.spice`) with the kit's combined library, no mismatch, seed 1.

## Topology

This is the Abo and Gray (1999) boosted switch. The local nets are named as in the schematic.

- MS (nfet_01v8, W=16 in 2 fingers, L=0.15) is the sampling switch. VOUT sits on the shared middle drain.
  Its body is on VSS.
- CB (MIM, 1.27 pF) sits between BT and BB. In hold, M1 puts BB on VSS and M2 (PMOS, n-well on BT) charges
  BT to VDD.
- In track, M8 pulls X (M3's gate) to BB, and M3 then connects BT to G. M4 (gate G) lifts BB to VIN, so
  G = VIN + about 0.95 VDD.
- At turn-off, M6 pulls G down through M7, whose gate is on VDD. M7 keeps the boosted G off M6. SMPB comes
  from a small local inverter (MI1, MI2) with a MOS capacitor MC.

Changes from the textbook cell, all made for stress (design review R9):

1. **CBB, a 0.17 pF MIM from BB to VSS, and a weak M4 (W=0.42, L=1).** BB, and with it G, now rise more
   slowly than VOUT, which needs about 1 ns to charge 6.2 pF from the previous sample. The switch's gate
   therefore never gets more than VDD above the top plate. With a fast BB the switch saw |Vgd| = 2.75 V at
   ff_cold.
2. **M1 is driven by NG1 = NAND(SMP, N7)** (MI3 to MI6).
   - At track start M1 holds BB until G is up (N7 follows G through M7). The gate charge and X's charge
     therefore don't drag BB below VSS.
   - At hold start the NAND's SMP input (MI5, weak on purpose) turns M1 on over about 1 ns. BB and BT then
     fall after G, not before. If they fall first, G sits 0.3 to 0.5 V above BT's well and M4 sees 2.4 V.
3. **M6 is weak (W=0.42, L=0.3) and M7 is wide (W=4).** N7 stays near VDD - Vt while G falls from up to
   3.25 V, so M7's Vds stays near 2.0 V.

Sizes and reasons are written beside each device in the schematic. The main ones:

| device | size | why |
|---|---|---|
| MS | W=16 (2x8), L=0.15 | 103 ohm at ss_hot, VIN = 1.25 V (limit 240). Standard Vt for hold leakage. |
| CB | MIM 25 x 25 um, 1.27 pF | About 10x the load it lifts: MS's gate plus G, BT, M2, M3 and M7, about 0.1 pF, and the layout's wiring. 22.5 um (1.03 pF) gave 0.95 VDD on the schematic but only 0.895 VDD extracted at the crossing of ff transistors, 1.55 V, 105 C and low MIM (limit 0.9 VDD); 25 um gives 0.913 VDD there. |
| CBB | MIM 9 x 9 um, 0.17 pF | Holds BB near VSS at track start. With M4 it sets BB's rise time (tau of a few ns, vs about 1 ns for VOUT). Cut from 10 um when CB grew, because CB's bottom plate adds about 15 fF to BB, and BB's capacitance sets how soon the switch turns off (4.99 ns at ss_cold, limit 5). |
| M4 | W=0.42, L=1 | Weak: BB and G rise slower than VOUT. |
| M1 | W=4 | Holds BB against the gate charge drawn at track start. |
| M2 / M3 | W=2 / W=4 (PMOS, well on BT) | M2 recharges CB in hold. M3 lifts G in under 1 ns. |
| M7 / M6 | W=4 / W=0.42, L=0.3 | Keep M7's Vds near 2 V. toff is still 1 to 2 ns. |
| M8 / M9 | W=0.42, L=1 / W=0.42 | M8 opens M3 slowly (about 0.5 ns), so M1 can hold BB. |
| MI1..MI6, MC | minimum devices, MC 2x2 um | Local SMP inverter and the NAND that drives M1. |

The MIM model (`sky130_fd_pr__cap_mim_m3_1`) has no bottom-plate parasitic. CB's bottom plate (c1, metal3)
is on BB, the driven node, so that parasitic would not reduce the boost.

## Figures (first cut; attempt 3's are at the end)

switch.sp runs one switch behind the 100 ohm source into 6.2 pF, with SMP at 1 MS/s (250 ns track, 750 ns
hold). VDD ramps from 0 with every capacitor empty, and SMP stays low until 50 ns.

| figure | tt | ss_hot | ss_cold | ff_hot | target |
|---|---|---|---|---|---|
| ron_ohm (largest over VIN 0.35..1.25 V; at 1.25 V) | 64.8 | 103.2 | 73.4 | 71.0 | <= 240 at ss_hot/ss_cold |
| Ron x 6.2 pF, ns | 0.40 | 0.64 | 0.45 | 0.44 | <= 1.5 |
| vgs_end, V (VIN 1.25 V, end of track; lower of 1st and 11th track) | 1.719 | 1.478 | 1.482 | 1.879 | >= 1.395 at ss_hot |
| vgs_first, V (first track after power-up) | 1.723 | 1.482 | 1.486 | 1.884 | |
| toff_ns (SMP half swing to G below the lower terminal) | 1.25 | 1.94 | 1.89 | 1.03 | <= 5 |
| leak_uv (held drift, 6.2 pF, VIN at the other end of 0.35..1.25 V) | 0.1 | 1.3 | 0 | 2.0 | <= 60 at ff_hot |
| kick_mv (150 mV kick through 1.54 pF, 100 ohm source, 27 ns later) | 2e-7 | 1.3e-6 | 2.7e-7 | 4e-6 | (report) |
| power_uw (VDD, one switch, 1 MS/s) | 0.28 | 0.22 | 0.18 | 0.97 | <= 7.5 a switch at tt |

Notes on the figures:

- **leak_uv** has a resolution of about 1 uV, because ngspice stores the two measured voltages to 7 digits.
  It is the drift from 12 ns after SMP falls to the end of the hold (738 ns), scaled to 750 ns.
- **kick_mv** is simply zero to the simulator's accuracy. The kick settles with a single time constant of
  (100 + Ron) x 6.2 pF, at most 1.3 ns at ss_hot, so 27 ns is more than 20 time constants.
- **Start-up (R6):** the cell recovers from an empty CB within the 30 ns of hold between the end of the VDD
  ramp and the first track. vgs_first equals the steady value to within 5 mV.
- **Not run:** a first track that starts with no hold at all after power-up. With an empty CB, such a track
  would give G only about VDD - Vtp, so the logic must start in hold, as R6 requires.
- **Sampling pedestal (scratch run of switch.sp at tt, not a bench figure):** -4.15 mV at VIN = 1.25 V and
  -3.66 mV at 0.35 V. The common part cancels between the two sides. The slope, 0.054% (0.07% at ff_hot), is
  a gain term of about 0.4 LSB at +-0.88 V. The model bench should take it from characterisation.

stress.sp runs two switches, one driven by an ideal source and one through 100 ohm. Each has the 6.2 pF
load holding the previous sample. VIN steps full scale (0.35 <-> 1.25 V) and then 10% over range
(0.26 <-> 1.34 V) 10 ns before each track. The bench prints the largest |Vgs|, |Vgd| and |Vds| from 20 ns
on:

| figure | ff_hot | ff_cold | limit |
|---|---|---|---|
| vmax_v (all devices) | 2.081 | 2.077 | 1.98 |
| vmax_ms_v (sampling switch) | 1.968 | 1.963 | 1.98 |
| vmax_m4_v | 1.999 | 1.963 | 1.98 |
| vmax_m7_v | 1.998 | 2.029 | 1.98 |
| vmax_m3_v | 2.058 | 2.066 | 1.98 |
| vmax_m1_v / vmax_inv_v (NAND, inverter) | 2.081 | 2.077 | 1.98 |
| vfwd_v (largest junction forward bias) | 0.128 | 0.116 | 0.3 |

## Not met (first cut; attempt 3 is at the end)

**stress.sp vmax_v is 2.08 V (limit 1.98) at ff_hot and ff_cold.** The R9 stress on the sampling switch is
fixed: it is now 1.96 V, down from 2.75 V. What remains are sub-nanosecond excursions of 10 to 100 mV past
the rails at the SMP edges:

- NG1 goes to 2.08 V and to -0.09 V. The 0.2 ns SMP edge couples in through MI5's long gate and MI6.
- X goes to 2.07 V, coupled in through M8's long gate.
- BB dips to -0.07 V at track start.
- M7 reaches 2.03 V at hold start.
- G dips to -0.02 V when VIN steps. This is the switch's Cgs, and M6 is weak.

The stress the review found was on the switch itself at the start of track. What is left is on the small
control devices, at each node's own edges, and any CMOS gate driven by 0.2 ns edges at VDD = 1.98 V does the
same. It is still over the limit as written. Next steps:

- Replace the long-gate devices (MI5, M8) with short ones, using a separate delay to set their timing.
- Add a little capacitance on NG1 and X.
- Lower the boost to about 0.93 VDD. The margin at ss_hot allows it: 1.44 V against 1.395 V.

## Attempts on R9 after the first cut

Three attempts are recorded in doc/failures.md (attempts 1 to 3). Attempts 1 and 2 were not kept; attempt 3 is
the schematic now (section below). Attempt 2 (NG1 = NOT(N7) gated by SMP, with MI5 removed; MIM caps on NG1 and X; a PMOS
capacitor on SMPB; a strong, late hold pull-down M6C/M6B; M1 W=8) gave these stress.sp figures from `signoff sim`:
1.9985 V at ff_hot (was 2.081) but 2.113 V at ff_cold (was 2.077), because M1 comes on late at -40 C. Its
schematic is at build/scratch/bootstrap/attempt2.sch. The switch.sp rows were not run on it.

The limit, 1.98 V, equals VDD at ff_hot and ff_cold. A node that rests at a rail and is kicked outward by any
amount therefore fails the row: SMP itself reaches exactly 1.98 V. In attempt 2 that still happened at ff_hot
on X, BB, G and SMPB, each by 2 to 18 mV.

## Attempt 3 (the schematic now)

Start: attempt 2. Changes, each with its reason beside the device in the schematic:

1. **Hold start in a fixed order: BB first, with M3 held on, then G.** With BB and G tied through CB and M3, the
   stack (BB, BT = BB + VCB, G = BT) falls as one and no device sees more than VCB < VDD.
   - MI5 (PMOS, W=0.42, L=0.5, gate SMP) is back as a second pull-up of NG1: M1 comes on about 1 ns into hold
     without waiting for N7. In attempt 2 MI3 alone was late at -40 C (BT - G 2.11 V). L=0.15 was too early
     (BB fell before X could stay low: M4 2.5 V), L=1 too late (2.14 V).
   - M8 and M9 take their gate from SMPD, a second local inverter (MI7, MI8, W=0.42) after SMPB, with CD (MIM
     4 x 4 um) on SMPD. SMPD switches about 1 ns after SMP, with about 1 ns edges. M8 keeps X on BB (M3 on)
     while BB falls, and M9 pulls X up only afterwards. Two side effects help: M9 no longer pushes BB up through
     M8P at hold start (BB had gone 50 mV over VIN), and the 0.2 ns SMP edge no longer reaches X (X was 2.03 V).
   - M6C's gate moves from SMPB to X. The strong hold pull-down (M6C, M6B, both W=2 now, not 4) comes on only
     once X is high, after BB is down. At track start it holds G until X has fallen; X's fall couples into G
     through M3, and with the gate on SMPB, G went 22 mV below VSS.
   - M6 goes to W=1, L=0.15 (was W=0.42, L=0.3), for toff. With W=0.42 and the late M6C, toff at ss_hot was
     5.5 ns. W=2 gave 3.9 ns, but BB went 68 mV below VSS (junction forward bias 0.33 V).
2. **M8P** (PMOS, W=1.5, gate SMPB, n-well on VDD) sits in parallel with M8. An NMOS with its gate at VDD
   cannot take X above VDD - Vt (about 1.15 V at ff_cold), so in track X lagged BB (VIN up to 1.34 V) by 0.2 V
   and BT - X reached 2.08 V (M3). That was the case already in the first cut and in attempt 2.
   An NMOS with its gate on G (tried first) fed M9's pull-up into BB at hold start instead (BB 1.49 V, 2.16 V).

Sizes not named here are as in attempt 2: M1 W=8, CN 5 x 5 um, CX 4 x 4 um, MCP 4 x 4 um, MC 2 x 2 um.

### Figures of attempt 3 (signoff sim, schematic netlist, this version)

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | row |
|---|---|---|---|---|---|---|
| stress.vmax_v, V | | | | 1.9959 | 1.9930 | <= 1.98 at ff: **not met** |
| switch.ron_ohm | 65.3 | 103.4 | 72.9 | 72.3 | | <= 240 |
| switch.vgs_end, V | 1.705 | 1.476 | 1.487 | 1.816 | | >= 1.395 at ss_hot |
| switch.toff_ns | 3.04 | 4.56 | 4.71 | 2.28 | | <= 5 |
| switch.leak_uv | 0 | 1.4 | 1.0 | 1.3 | | <= 60 at ff_hot |
| switch.kick_mv | 0.0005 | 0.0025 | 0.0009 | 0.0036 | | <= 0.06 |
| power, uW a switch (ivdd x VDD) | 1.27 | 1.02 | 0.87 | 2.55 | | about 7.5 at tt |

At tt and ss_cold, signoff printed kick_mv as "not measured": the value is so small that signoff's own unit
check doubts it. The bench prints 0.00051 and 0.00094 mV.

Per device, from the scratch copy of stress.sp with the probe lines below (largest |Vgs|, |Vgd|, |Vds|; the
run sets .lib, .temp, .option seed=1 and the supply itself, so the figures differ from signoff's in the 4th
digit): ff_cold 1.9945 V (M3 1.9945, MI3/MI4 1.9918, M6B 1.9916, M1 1.9914, MI7/MI8 1.988, M9 1.983, M8P 1.982,
M6C 1.982; MS 1.884, M4 1.913); ff_hot 1.9954 V (M1 1.9954, MI3/MI4 1.9939, M6B 1.9935, M3 1.985; MS 1.849,
M4 1.875). Junction forward bias (vfwd_v) 0.26 V at ff_cold and 0.29 V at ff_hot (the first cut: 0.13 V), at
the end of the hold-start fall.

**Bench probes.** stress.sp still probes M8 and M9 with SMP as the gate, and does not probe M8P, MI7, MI8, M6C
and M6B. The lines the bench needs are in build/scratch/bootstrap/a3/probe_lines.sp (and in the report to the
lead). With them, the scratch copy of the bench gives the same vmax_v: the new devices reach 1.9916 V
(ff_cold) and 1.9935 V (ff_hot).

### What is left (R9 still not met, by 13 to 16 mV)

Nothing is now more than 16 mV past the limit. The hold-start and track-end mechanisms of attempts 1 and 2 are
gone. What remains is a handful of separate 5 to 16 mV excursions:
- BB goes 40 mV below VSS at track start (M1 |Vgd| 1.995 at ff_hot): the gate charge is drawn when M3 opens.
  M8P W=0.84 instead of 1.5 did not change it.
- NG1 goes 4 to 11 mV past the rails, and N7 a few mV below VSS, at the SMP edges (MI3, MI4, M6B).
- In track X still lags BB by about 0.1 V at ff_cold while BB ramps (M3 |Vgs| 1.9945).
- SMPD and SMPB rest at the rails and go 2 to 8 mV past them (MI7, MI8).
- toff is 4.71 ns at ss_cold (limit 5). The margin is small because G now falls only after BB.


## Layout

The cell is drawn by `layout/outsar_bootstrap.tcl` in Magic (`make build/layout/outsar_bootstrap.gds`), and the
picture is `doc/plots/outsar_bootstrap_layout.png` (`make doc/plots/outsar_bootstrap_layout.png`). It is 4225 um2.

![outsar_bootstrap layout](plots/outsar_bootstrap_layout.png)

### Floorplan

The 22 transistors stand in one row, each a kit generator cell with its own guard ring. The NMOS rings are
p-taps on VSS. Each PMOS has its own n-well and n-tap ring on its body net. M2 and M3 are the two PMOS on BT,
and their wells sit between NMOS devices, at least 1.4 um from any VDD well. Sources, drains and rings drop in
metal2 to a metal3 channel under the row. Gates rise to a second channel above it. A net has one track in each
channel it needs, no longer than its taps, and the two tracks are joined by a metal2 link in a gap between
devices. The MIM capacitors sit in a row above the upper channel. No other metal3 comes within 1.6 um of them,
because capm must keep 1.34 um from unrelated metal3.

From the left, MS is at the edge next to the VIN and VOUT tracks, followed by M4, M7, M3, M2, M1 and M8. These
are the boost loop, and CB (25 x 25 um) sits directly above them, so G and BB stay short (G carries
11 fF of wiring). MS's two fingers share VOUT on the middle drain. Their gates are contacted at opposite ends,
and a metal1 loop round the left side joins them. The cell has no matched pair, because the two switches of the
ADC are separate instances.

### What the parasitics do

The floorplan is set by the turn-off time, not by Ron. With 20 fF added to one net at a time in the schematic
netlist (scratch runs of switch.sp at ss_hot), toff rose by 36 ps/fF on SMPB, 12 ps/fF on SMPD and 6 ps/fF
on G, and by under 2 ps/fF on any other net. SMPB drives MCP and MC through the minimum inverter MI1/MI2, so
it is a slow node on purpose, and its wiring adds to that delay. We therefore keep SMPB and SMPD short:

- The devices on SMPB and SMPD hang from the top of the row, so their gates reach the upper channel directly,
  and they are packed closer where no link passes.
- Each of the two inverters (MI1 with MI2, MI8 with MI7) joins its outputs on a metal1 strap just under the
  pair and rises between them. MI2 and MI7 are drawn mirrored so that their outputs face each other.

SMPB now carries 9.6 fF of wiring and SMPD 7.6 fF. SMP runs between the VDD and VSS tracks. When it ran next to
NG1 and N7, its 0.2 ns edges lifted NG1 to 2.02 V in the stress bench at ff_hot.

### Sign-off

`signoff run signoff/outsar_bootstrap.toml` gave SIGNOFF PASS with CB at 25 um and CBB at 9 um. The
configuration has the lock's tt, ss_hot and ff_cold corners, the switch bench and one row, switch_ron_drawn.

| check | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | 27 devices and 5 ports match |
| outsar_bootstrap.area_um2 | 4418.5 |
| outsar_bootstrap.wiring_fF | 230.4 (capacitance only) |
| switch_ron_drawn, switch.ron_ohm <= 240 ohm | met: 57.6 (tt), 97.4 (ss_hot), 29.8 (ff_cold) |

The same run printed the switch bench's other figures on the extracted netlist:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vgs_end, V | 1.680 | 1.456 | 1.832 |
| toff_ns | 3.12 | 4.81 | 2.24 |
| leak_uv | 0.1 | 2.0 | 0.1 |

Most of the wiring sits on BB and BT, between CB's plates and from CB's bottom plate to the substrate. The
first adds to CB. The second loads BB, which CBB already holds down, and slows the turn-off, because BB must
fall before G does. That is why CBB was cut to 9 um when CB grew to 25 um.

Figures at the other corners come from `signoff sim signoff/outsar.toml switch` and `stress` with the drawn
switch extracted: toff at ss_cold is 4.99 ns (limit 5), stress.vmax_v is 2.000 V at ff_hot and 1.999 V at
ff_cold (limit 1.98, a row that is already pending), and Vgs at the end of tracking with ff transistors at
1.55 V and 105 C is 1.415 V (0.913 VDD; row switch_vgs_low_supply). Every internal net is labelled in the
layout, so the benches' probes such as v(xa.bb) and v(xsw.g) reach the extracted netlist.
