#!/usr/bin/env python3
"""Outsar ramp bench, run by signoff as a command bench at one corner.

1. Runs the comparator noise bench (benches/cmp_noise.sp) at this corner and reads vn_mv, the comparator's
   input-referred rms noise.
2. Runs the ramp transient (benches/ramp.sp) with that rms on the ADC's seeded comparator noise source.
Both decks include the corner's header and cell netlists that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST). Prints the ramp's figures (residue_mv, tpre_pct) and the noise it used (noise_mv).
Exits non-zero when either simulation fails or a figure is missing.
"""
import os
import re
import sys

from ngspice_run import RUN, run

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def write_deck(source, name, replace=None):
    """Copy a bench deck into the run folder with the corner's header and cells, absolute includes and $ROOT."""
    lines = open(os.path.join(ROOT, source)).read().splitlines()
    out = [lines[0], f".include {HEADER}", f".include {NETLIST}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            text = open(os.path.join(ROOT, m.group(1))).read().replace("$ROOT", ROOT)
            copy = os.path.join(RUN, os.path.basename(m.group(1)))
            open(copy, "w").write(text)
            line = f".include {copy}"
        for old, new in (replace or {}).items():
            line = line.replace(old, new)
        out.append(line.replace("$ROOT", ROOT))
    path = os.path.join(RUN, name)
    open(path, "w").write("\n".join(out) + "\n")
    return path


def simulate(deck, log):
    text = run(deck, log, "ramp")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


noise = simulate(write_deck("benches/cmp_noise.sp", "noise.sp"), "noise.log")
if "vn_mv" not in noise:
    sys.exit("ramp: the noise run printed no vn_mv")
vn = noise["vn_mv"] * 1e-3
ramp = simulate(write_deck("benches/ramp.sp", "ramp.sp", {"VN_CMP_FROM_NOISE_RUN": f"{vn:.6e}"}), "ramp.log")
for name in ("residue_mv", "tpre_pct"):
    if name not in ramp:
        sys.exit(f"ramp: the ramp run printed no {name}")
print(f"noise_mv = {vn * 1e3:.4f}")
for line in open(os.path.join(RUN, "ramp.log")).read().splitlines():
    if line.startswith("slot "):
        print(line)
print(f"residue_mv = {ramp['residue_mv']:.3f}")
print(f"tpre_pct = {ramp['tpre_pct']:.3f}")
