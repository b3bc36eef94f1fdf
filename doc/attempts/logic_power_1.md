# logic_power, attempt 1: clock-gated logic with release 3's clock tree options

Row: logic_power, the routed SAR logic's power at tt, at most 25 uW (aim 15).

Change from release 3 (76 uW, every flop clocked in every cycle): each register group clocked through a gate
only in the cycles where one of its bits can change, with the flow's clock tree options left as in release 3.

Result: 67.8 to 73.7 uW at tt over the runs of this RTL, and 71.6 uW (clock tree 39.6) in the routed
figures of the SAR logic notes, where OpenSTA read release 3's zero-delay activity. These figures come from
the earlier workers' runs as recorded there, and they were not run again for this note. The tree builder took
every gate for a macro, balanced its latency against the counter with delay buffers on CLK (15.3 uW) and built
three buffers behind every gated clock, so the clock tree ate what the gating saved in the flops. Not kept as
a flow setting.
