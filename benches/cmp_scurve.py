#!/usr/bin/env python3
"""Outsar comparator S-curve bench: a check of the noise bench's method, run by signoff as a command bench.

The second review (case 1) asked to check the noise bench's weighting against decision statistics from a
transient at ss_hot. ngspice simulates no device noise in a transient, so this bench injects a white noise of
known density e_s at the comparator's input (a seeded TRRANDOM source, one draw every 50 ps, so flat to far
beyond 1/T) and compares the decisions' spread with the noise bench's prediction for that density,
e_s / sqrt(2 T), T being the integration time that benches/cmp_noise.sp measures the same way (clock at 50%
to the latch nodes leaving ground at 10% of VDD). A ratio near 1 supports the e^2/(2T) weighting; the
method the review found wrong (integrating from 1/T upwards) would predict 0.23 times as much, a ratio of 4.4.

Steps: one ngspice run of the comparator alone (the corner's header and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), clocked at 100 MHz, the differential DC input stepped by `alter` over seven levels,
120 decisions each; then a probit fit of the fraction of ones against the level gives the measured sigma.
Prints T_ns, predicted_mv, measured_mv and ratio. Exits non-zero if the run fails or a level is short.
"""
import os
import re
import statistics
import sys

from ngspice_run import RUN, run

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
VCM = float(os.environ["SIGNOFF_VCM"])
ES = 100e-9            # injected density, V/rtHz (one-sided), far above the device noise (about 12 nV/rtHz)
STEP = 50e-12          # noise draw interval
SIGMA = ES / (2 * STEP) ** 0.5   # one-sided density of a held random sequence: 2 sigma^2 STEP
PERIOD = 10e-9         # 100 MHz: a 0.3 mV decision takes 4.2 ns at most at any corner (cmp_decision row)
N = 120                # decisions a level
LEVELS_MV = [-5.0, -2.5, -1.2, 0.0, 1.2, 2.5, 5.0]

DECK = f"""comparator S-curve with injected white noise
.include {HEADER}
.include {NETLIST}
Vdd vdd 0 {{vdd}}
* clock edges 17 ps off the 50 ps grid of the noise draws (nearly coincident breakpoints stall ngspice)
Vclk clk 0 PULSE(0 {{vdd}} {5e-9 + 17e-12} 0.1n 0.1n {PERIOD / 2 - 1e-10} {PERIOD})
Vdc dcp 0 DC {{vcm}}
Vnz nz dcp DC 0 TRRANDOM(2 {STEP} 0 {SIGMA} 0)
Rnz nz inp 100
Cnz inp 0 1f
Vinn inn 0 DC {{vcm}}
X1 inp inn clk outp outn vdd 0 outsar_comparator
Cop outp 0 10f
Con outn 0 10f
* a free-running copy without noise for T, measured as in benches/cmp_noise.sp
Vtp tp 0 DC {{vcm+0.0005}}
Vtn tn 0 DC {{vcm-0.0005}}
X2 tp tn clk top ton vdd 0 outsar_comparator
Ctp top 0 10f
Ctn ton 0 10f
.control
set num_threads=1
save v(clk) v(outp) v(x2.lp) v(x2.ln)
"""


def main():
    body = []
    tstop = 5e-9 + N * PERIOD
    for i, lv in enumerate(LEVELS_MV):
        vp = VCM + lv * 1e-3
        body.append(f"alter Vdc dc = {vp}")
        body.append(f"tran 50p {tstop}")
        body.append(f"wrdata {RUN}/level{i}.txt v(clk) v(outp)")
        if i == 0:
            body.append("let lmax = (v(x2.lp) + v(x2.ln))/2 + abs(v(x2.lp) - v(x2.ln))/2")
            body.append(f"meas tran tck when v(clk)={VDD / 2} rise=2")
            body.append(f"meas tran ttk when lmax={VDD / 10} rise=2")
            body.append("let tint_ns = (ttk - tck)*1e9")
            body.append('echo "TINT $&tint_ns"')
    deck = DECK + "\n".join(body) + "\n.endc\n.end\n"
    path = os.path.join(RUN, "scurve.sp")
    open(path, "w").write(deck)
    log = run(path, "scurve.log", "scurve")
    m = re.search(r"^TINT\s+(\S+)", log, re.M)
    if not m:
        sys.exit(f"scurve: the run printed no integration time; see {RUN}/scurve.log")
    tint = float(m.group(1)) * 1e-9
    pts = []
    for i, lv in enumerate(LEVELS_MV):
        rows = [list(map(float, l.split())) for l in open(f"{RUN}/level{i}.txt") if l.strip()]
        t = [r[0] for r in rows]
        clk = [r[1] for r in rows]
        outp = [r[3] for r in rows]
        ones = total = 0
        # read the latched decision just before each rising clock edge (the previous cycle's result)
        for k in range(1, len(t)):
            if clk[k - 1] < VDD / 2 <= clk[k] and t[k] > 5e-9 + PERIOD:
                total += 1
                ones += outp[k - 1] > VDD / 2
        if total < N - 2:
            sys.exit(f"scurve: level {lv} mV gave {total} decisions, not {N}")
        pts.append((lv, ones / total))
    nd = statistics.NormalDist()
    xs, ys = [], []
    for lv, p in pts:
        print(f"level {lv:+.1f} mV: fraction of ones {p:.3f}")
        if 0.03 < p < 0.97:
            xs.append(lv)
            ys.append(nd.inv_cdf(p))
    if len(xs) < 3:
        sys.exit("scurve: fewer than three levels inside the S-curve")
    slope = statistics.linear_regression(xs, ys).slope
    measured = 1.0 / slope
    predicted = ES / (2 * tint) ** 0.5 * 1e3
    print(f"T_ns = {tint * 1e9:.3f}")
    print(f"predicted_mv = {predicted:.3f}")
    print(f"measured_mv = {measured:.3f}")
    print(f"ratio = {measured / predicted:.3f}")


main()
