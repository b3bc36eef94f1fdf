# switch_stress, attempt 3: hold start in a fixed order (kept)

Row: switch_stress, stress.vmax_v at most 1.98 V at ff_hot and ff_cold (design review R9).

Change from attempt 2: BB first at the hold start, with M3 held on, then G. MI5 (L=0.5, gate SMP) turns M1 on
early; M8 and M9 take their gate from SMPD, a second local inverter (MI7, MI8, CD 4 x 4 um), so X stays on BB
until BB is down; M6C's gate moves to X (M6C and M6B W=2), M6 W=1 L=0.15; M8P (PMOS, gate SMPB) lets X follow BB
above VDD - Vt in track.

Runs: `signoff sim signoff/outsar.toml stress --corner ff_hot` and `--corner ff_cold`: 1.9959 V at ff_hot and
1.9930 V at ff_cold on the schematic. Drawn and extracted (release 2 and 3 CI, `signoff run signoff/outsar.toml`):
2.000 V at ff_hot and 1.999 V at ff_cold. Every other switch row met.

What is left: separate 5 to 40 mV excursions past the rails at the SMP edges (BB at track start, NG1 and N7,
X lagging BB, SMPD and SMPB). The limit equals VDD at the fast corners, so any node resting at a rail and kicked
outward by a clock edge by a fraction of a mV fails the row. Dead ends are listed in the failure notes
(MI5 L=0.15, an NMOS from X to BB, M9 L=1, a stronger M6, an LVT M8P, MCP 2 x 2 um). Kept as the design.
