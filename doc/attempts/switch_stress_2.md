# switch_stress, attempt 2: attempt 1 with M8 L=1 and MC 2 x 2 um

Row: switch_stress, stress.vmax_v at most 1.98 V at ff_hot and ff_cold (design review R9).

Change from attempt 1: M8 back to L=1 and MC back to 2 x 2 um.

Runs: `signoff sim signoff/outsar.toml stress --corner ff_hot` and `--corner ff_cold` on the schematic. vmax_v
1.9985 V at ff_hot (first cut 2.081 V) and 2.113 V at ff_cold (first cut 2.077 V); vfwd_v 0.255 V. CN 3 x 3 um
instead of 5 x 5 um gave 2.108 V at ff_cold (scratch run).

Why it failed: at ff_cold MI3 (W=0.42), the only pull-up on NG1, barely conducts at -40 C until N7 is well
down, so M1 comes on late; G falls while BB is still at VIN and BT - G reaches 2.11 V. NS floats at -0.09 V in
hold (MI4 |Vds| 2.07 V). At ff_hot what is left is 2 to 18 mV past VDD on nodes resting at a rail (X, BB, G,
SMPB, NG1). Not kept.
