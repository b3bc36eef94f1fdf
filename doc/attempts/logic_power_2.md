# logic_power, attempt 2: clock tree on CLK alone, gated clocks left to their gates

Row: logic_power, the routed SAR logic's power at tt, at most 25 uW (aim 15).

Change from attempt 1: one tree of clkbuf_2 on CLK with no insertion-delay balancing, the gated nets driven
by their own gates, no port buffers and placement that is not timing-driven (the flow configuration).

Result: 49.2 uW at tt, from 67.8 (commit 2fce1bd). The tree on CLK came to three buffers, and the gated clocks
needed none. The figure comes from the earlier workers' runs as recorded in the SAR logic notes and was not run
again for this note. Kept, but the decode and the output arithmetic still left the row 24 uW over its limit.
