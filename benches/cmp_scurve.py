#!/usr/bin/env python3
"""Cross-check of the comparator noise method (make scurve; recorded in docs/comparator.md, not run in CI).

The second review (case 1) asked to check the noise bench's weighting once against decision statistics from a
transient at ss_hot. ngspice simulates no device noise in a transient, so this check injects a white noise of
known density e_s at the comparator's input (a seeded TRRANDOM source, one draw every 50 ps, so flat to far
beyond 1/T) and compares the decisions' spread with the noise bench's prediction for that density,
e_s / sqrt(2 T), T being the integration time that benches/cmp_noise.sp measures the same way (clock at 50%
to the latch nodes leaving ground at 10% of VDD). A reading near 1 supports the e^2/(2T) weighting; the
method the review found wrong (integrating from 1/T upwards) would predict e_s / (2 pi sqrt(T)), 0.23 times
as much.

Steps: one ngspice run at ss_hot (1.55 V, 105 C, the kit's combined library, ss section, nominal resistors
and capacitors) of the comparator alone, clocked at 50 MHz, the differential DC input stepped by `alter`
over seven levels, 120 decisions each; then a probit fit of the fraction of ones against the level gives the
measured sigma. Prints T_ns, predicted_mv, measured_mv and their ratio. Exits non-zero if the run fails.
"""
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "scurve")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ES = 100e-9            # injected density, V/rtHz (one-sided), far above the device noise (about 12 nV/rtHz)
STEP = 50e-12          # noise draw interval
SIGMA = ES / (2 * STEP) ** 0.5   # one-sided density of a held random sequence: 2 sigma^2 STEP
PERIOD = 20e-9
N = 120                # decisions a level
LEVELS_MV = [-5.0, -2.5, -1.2, 0.0, 1.2, 2.5, 5.0]

DECK = f"""comparator S-curve with injected white noise, ss_hot
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 105
.option seed=1
.param vdd=1.55 vcm=0.8
.include {ROOT}/build/netlist/outsar_comparator.spice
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
    os.makedirs(RUN, exist_ok=True)
    body = []
    tstop = 5e-9 + N * PERIOD
    for i, lv in enumerate(LEVELS_MV):
        vp = 0.8 + lv * 1e-3
        body.append(f"alter Vdc dc = {vp}")
        body.append(f"tran 10p {tstop}")
        body.append(f"wrdata {RUN}/level{i}.txt v(clk) v(outp)")
        if i == 0:
            body.append("let lmax = (v(x2.lp) + v(x2.ln))/2 + abs(v(x2.lp) - v(x2.ln))/2")
            body.append("meas tran tck when v(clk)=0.775 rise=2")
            body.append("meas tran ttk when lmax=0.155 rise=2")
            body.append("let tint_ns = (ttk - tck)*1e9")
            body.append('echo "TINT $&tint_ns"')
    deck = DECK + "\n".join(body) + "\n.endc\n.end\n"
    path = os.path.join(RUN, "scurve.sp")
    open(path, "w").write(deck)
    with open(os.path.join(RUN, "scurve.log"), "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=RUN, stdout=f, stderr=subprocess.STDOUT).returncode
    log = open(os.path.join(RUN, "scurve.log")).read()
    m = re.search(r"^TINT\s+(\S+)", log, re.M)
    if rc != 0 or not m or "failed!" in log:
        sys.exit(f"scurve: the ngspice run failed; see {RUN}/scurve.log")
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
            if clk[k - 1] < 0.775 <= clk[k] and t[k] > 5e-9 + PERIOD:
                total += 1
                ones += outp[k - 1] > 0.775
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
