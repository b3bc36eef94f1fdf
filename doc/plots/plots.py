#!/usr/bin/env python3
"""Draws the datasheet's plots (doc/plots/*.png) from the logs of the last `signoff run signoff/outsar.toml`.

Generated files: static_error.png (code error of the eight static inputs at each corner, from the static
bench's runs), offset.png (the comparator's offset over its 30 seeded samples at each corner, from the
cmp_offset runs), spectrum.png (the model's sine at the corner of the lowest SNDR, from the model bench's run
there), sndr_amplitude.png (SNDR against amplitude, x1.5 and x1, from doc/plots/sndr_sweep.tcl with that
corner's parameters) and calibration.png (SFDR of DF/2 over the 20 fixed-seed arrays before and after the
calibration at each corner, from the model_cal bench's runs). Run `make plots` after a signoff run; needs matplotlib (pip install matplotlib) and
numpy. Each PNG names the run it was drawn from.
"""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = "build/signoff/outsar/spec"
OUT = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SOURCE = "signoff run signoff/outsar.toml, comparator and switch extracted"


def static_error():
    plt.figure(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        log = os.path.join(RUN, "static", corner, "run.log")
        pts = []
        for line in open(log):
            m = re.match(r"conversion (\d+): input (\S+) mV, code (\S+), ideal (\S+)", line)
            if m and int(m.group(1)) <= 8:
                pts.append((float(m.group(2)), float(m.group(3)) - float(m.group(4))))
        if len(pts) != 8:
            sys.exit(f"plots: {log} holds {len(pts)} of the eight static codes")
        plt.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label=corner, ms=4)
    plt.axhspan(-2, 2, color="0.9", zorder=0, label="tt limit +-2 LSB")
    plt.xlabel("differential input (mV)")
    plt.ylabel("code - ideal code (LSB)")
    plt.title("Static code error, whole ADC on transistors", fontsize=10)
    plt.figtext(0.01, 0.01, SOURCE + ", bench static", fontsize=7)
    plt.legend(fontsize=7, ncol=3)
    plt.ylim(-4.5, 4.5)
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(os.path.join(OUT, "static_error.png"))


def offset():
    plt.figure(figsize=(6, 3.2), dpi=100)
    for i, corner in enumerate(CORNERS):
        vals = []
        for log in glob.glob(os.path.join(RUN, "cmp_offset", f"{corner}_sample_*", "run.log")):
            found = [float(m.group(1)) for m in
                     (re.match(r"\s*offset_mv\s*=\s*(\S+)", l) for l in open(log)) if m]
            if not found:
                sys.exit(f"plots: {log} has no offset_mv")
            vals.append(found[-1])
        if len(vals) != 30:
            sys.exit(f"plots: {len(vals)} offset samples at {corner}, not 30")
        mean = sum(vals) / len(vals)
        sigma = (sum((v - mean) ** 2 for v in vals) / (len(vals) - 1)) ** 0.5
        plt.plot([i] * len(vals), vals, "o", alpha=0.5, ms=4)
        plt.text(i, max(vals) + 1, f"{sigma:.2f}", ha="center", fontsize=8)
    plt.xticks(range(len(CORNERS)), CORNERS)
    plt.ylabel("offset (mV)")
    plt.title("Comparator offset, 30 seeded samples a corner (sigma above)", fontsize=10)
    plt.figtext(0.01, 0.01, SOURCE + ", bench cmp_offset", fontsize=7)
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(os.path.join(OUT, "offset.png"))


def worst_model_corner():
    worst = None
    for line in open(os.path.join(RUN, "values.csv")):
        fields = line.strip().split(",")
        if fields[0] == "sndr" and fields[1] in CORNERS:
            if worst is None or float(fields[2]) < worst[1]:
                worst = (fields[1], float(fields[2]))
    if worst is None:
        sys.exit("plots: values.csv holds no sndr figure")
    return worst[0]


def spectrum(corner):
    import numpy as np
    path = os.path.join(RUN, "model", corner, "sine.codes")
    codes = np.loadtxt(path)
    if len(codes) != 4096:
        sys.exit(f"plots: {path} holds {len(codes)} codes, not 4096")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (768 * 4096 / 2) ** 2
    level = 10 * np.log10(np.maximum(power[1:], 1e-20) / full_scale)
    frequency = np.arange(1, len(power)) / 4096 * 1000
    plt.figure(figsize=(6, 3.4), dpi=100)
    plt.plot(frequency, level, lw=0.6)
    plt.xlabel("frequency (kHz), fs = 1 MS/s")
    plt.ylabel("dBFS")
    plt.ylim(-130, 5)
    plt.title(f"Model spectrum at {corner}, 489.0 kHz at -0.5 dBFS of +-0.9 V, 4096 samples", fontsize=10)
    plt.figtext(0.01, 0.01, f"signoff run signoff/outsar.toml, bench model at {corner}", fontsize=7)
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(os.path.join(OUT, "spectrum.png"))


def sndr_amplitude(corner, csv):
    curves = {}
    for line in open(csv).read().split("\n")[1:]:
        if line:
            mode, _, amplitude, sndr = line.split(",")
            curves.setdefault(mode, []).append((float(amplitude), float(sndr)))
    plt.figure(figsize=(6, 3.4), dpi=100)
    for mode, points in curves.items():
        plt.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=4, label=mode)
    plt.xscale("log")
    plt.axhline(56, color="0.6", lw=0.8, ls="--", label="56 dB")
    plt.xlabel("differential input amplitude (V peak)")
    plt.ylabel("SNDR (dB)")
    plt.title(f"SNDR against amplitude, model at {corner}, 489.0 kHz", fontsize=10)
    plt.figtext(0.01, 0.01, f"doc/plots/sndr_sweep.tcl, parameters of the model bench at {corner}", fontsize=7)
    plt.legend(fontsize=8)
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(os.path.join(OUT, "sndr_amplitude.png"))


def calibration():
    plt.figure(figsize=(6, 3.4), dpi=100)
    pattern = re.compile(r"array +(\d+) (before|after): .*DF/2 (\S+) dB SNDR, (\S+) dB SFDR")
    for i, corner in enumerate(CORNERS):
        log = os.path.join(RUN, "model_cal", corner, "command.log")
        points = {"before": [], "after": []}
        for line in open(log):
            m = pattern.match(line)
            if m:
                points[m.group(2)].append(float(m.group(4)))
        if len(points["before"]) != 20 or len(points["after"]) != 20:
            sys.exit(f"plots: {log} does not hold 20 arrays before and after calibration")
        plt.plot([i - 0.12] * 20, points["before"], "o", ms=4, color="tab:red", alpha=0.6,
                 label="before" if i == 0 else None)
        plt.plot([i + 0.12] * 20, points["after"], "o", ms=4, color="tab:blue", alpha=0.6,
                 label="after" if i == 0 else None)
    plt.axhline(75, color="0.6", lw=0.8, ls="--", label="cal_sfdr 75 dB")
    plt.xticks(range(len(CORNERS)), CORNERS)
    plt.ylabel("SFDR of DF/2 (dB)")
    plt.title("SFDR over 20 fixed-seed mismatched arrays, before and after calibration", fontsize=10)
    plt.figtext(0.01, 0.01, "signoff run signoff/outsar.toml, bench model_cal (model)", fontsize=7)
    plt.legend(fontsize=8, loc="lower right")
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(os.path.join(OUT, "calibration.png"))


if sys.argv[1:] == ["--worst"]:
    print(worst_model_corner())
    sys.exit(0)
static_error()
offset()
calibration()
spectrum(worst_model_corner())
if len(sys.argv) == 3 and sys.argv[1] == "--sweep":
    sndr_amplitude(worst_model_corner(), sys.argv[2])
