#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from the committed records
# ----------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fritone.records import read_record

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss_cold, 1.62 V, 0 C", "ff_hot": "ff_hot, 1.98 V, 70 C"}
SIZE = (6.4, 4.0)
DPI = 80


def column(header, rows, name, kind=float):
    index = header.index(name)
    return [kind(row[index]) for row in rows]


def ok(rows):
    return [row for row in rows if row[-1] == "ok"]


def save(figure, path, bottom=0.0):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def amplitude_axis(axis, ticks, xlabel, ylabel):
    axis.set_xscale("log")
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)


# ----------------------------------------------------------------------
# Band-pass response
# ----------------------------------------------------------------------

def plot_bandpass(records, target):
    header, rows = read_record(records / "bandpass.csv")
    summary_header, summary = read_record(records / "bandpass_summary.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        found = [row for row in summary if row[0] == corner]
        if not found or found[0][-1] != "ok":
            axis.plot([], [], label=f"{label}: failed")
            continue
        f0 = float(found[0][summary_header.index("f0_khz")])
        q = float(found[0][summary_header.index("q")])
        curve = [row for row in ok(rows) if row[0] == corner]
        frequency = np.array(column(header, curve, "frequency_hz"))
        gain = np.array(column(header, curve, "gain_ua_per_v"))
        axis.semilogx(frequency / 1e3, 20 * np.log10(gain), label=f"{label}: f0 {f0:.0f} kHz, Q {q:.2f}")
    axis.axvspan(400, 625, color="0.9", zorder=0, label="f0 window, 400 to 625 kHz")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("|d / (INP - INN)| (dB re 1 uA/V)")
    axis.set_xlim(10, 10e3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    axis.set_title("Band-pass response to the copy difference (transistors, extracted core, .ac)", fontsize=9)
    save(figure, target)


# ----------------------------------------------------------------------
# Wake latency
# ----------------------------------------------------------------------

def plot_wake(records, target):
    header, rows = read_record(records / "wake_latency.csv")
    rows = [row for row in rows if row[0] == "tt"]
    woke = [row for row in rows if row[-1] == "wake"]
    missed = [row for row in rows if row[-1].startswith("no wake")]
    failed = [row for row in rows if row[-1].startswith("failed")]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(column(header, woke, "amplitude_mv"), column(header, woke, "latency_us"), "o-", label="wake")
    if missed:
        axis.plot(column(header, missed, "amplitude_mv"), [0] * len(missed), "x", color="C3", markersize=9,
                  label="no wake within the 200 us burst")
    if failed:
        axis.plot(column(header, failed, "amplitude_mv"), [0] * len(failed), "s", color="k",
                  label="run failed")
    axis.plot([5, 6], [40, 60], "v", color="0.4", label="limits at 5 mV (tt) and 6 mV (every corner)")
    amplitude_axis(axis, [3, 4, 5, 6, 8, 12, 20], "burst amplitude, differential peak (mV)",
                   "burst start to WAKE (us)")
    axis.set_title("Wake latency at 500 kHz, tt, 1.8 V, 27 C (transistors, extracted core)", fontsize=9)
    save(figure, target)


# ----------------------------------------------------------------------
# Threshold distribution
# ----------------------------------------------------------------------

def plot_threshold(records, target):
    header, rows = read_record(records / "threshold_samples.csv")
    good = ok(rows)
    if not good:
        raise SystemExit("plot_datasheet: no threshold sample ran")
    values = np.array(column(header, good, "threshold_mv"))
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=np.arange(2.2, 3.8 + 0.05, 0.05), color="C0", edgecolor="white")
    axis.axvline(mean, color="k", linewidth=0.8)
    axis.axvspan(2.2, 3.8, color="0.93", zorder=0, label="window, 2.2 to 3.8 mV")
    axis.legend(fontsize=8, loc="upper right")
    axis.set_xlim(2.1, 3.9)
    axis.set_xlabel("detection threshold, differential peak at 500 kHz (mV)")
    axis.set_ylabel("samples")
    failed = len(rows) - len(good)
    note = f", {failed} failed" if failed else ""
    axis.set_title(f"Threshold over {len(good)} mismatch samples{note}, tt: mean {mean:.2f} mV, "
                   f"sigma {100 * sigma / mean:.1f}% (transistors, extracted core)", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, target)


# ----------------------------------------------------------------------
# Second harmonic
# ----------------------------------------------------------------------

def plot_linearity(records, target):
    header, rows = read_record(records / "linearity.csv")
    good = ok(rows)
    amplitude = column(header, good, "amplitude_mv")
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("bpp_db", "band-pass output BPP"), ("bpn_db", "band-pass output BPN"),
                        ("difference_db", "copy difference d")):
        axis.plot(amplitude, column(header, good, name), "o-", label=label)
    axis.plot([10], [40], "v", color="0.4", label="stretch goal at 10 mV, one output")
    amplitude_axis(axis, [2, 5, 10, 20], "tone amplitude at 500 kHz, differential peak (mV)",
                   "fundamental over second harmonic (dB)")
    axis.set_title("Second harmonic rejection, tt, 1.8 V, 27 C (transistors, extracted core)", fontsize=9)
    save(figure, target)


# ----------------------------------------------------------------------
# Interferer map
# ----------------------------------------------------------------------

def plot_interferers(records, target):
    header, rows = read_record(records / "interferers.csv")
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 4.2), sharey=True)
    for axis, (corner, label) in zip(axes, CORNERS.items()):
        here = [row for row in rows if row[0] == corner]
        for result, style in (("wake", dict(marker="o", color="C3", linestyle="none", markersize=4)),
                              ("no wake", dict(marker="o", color="0.6", linestyle="none", markersize=4,
                                               markerfacecolor="none")),
                              ("failed", dict(marker="x", color="k", linestyle="none", markersize=5))):
            chosen = [row for row in here if row[-1].startswith(result)]
            axis.plot(column(header, chosen, "tone_khz"), column(header, chosen, "amplitude_mv"),
                      label=result, **style)
        axis.plot([150, 1500], [4, 4], "s", color="C0", markersize=9, markerfacecolor="none",
                  label="4 mV reject cases")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_yticks([1, 2, 3, 4, 5, 6, 8, 10, 15, 20])
        axis.set_yticklabels(["1", "2", "3", "4", "5", "6", "8", "10", "15", "20"])
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel("tone frequency (kHz)")
        axis.set_title(label, fontsize=9)
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("tone amplitude, differential peak (mV)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="lower center", ncol=4)
    figure.suptitle("Wake on a tone held for 200 us (model, parameters fitted at each corner)", fontsize=10)
    save(figure, target, bottom=0.08)


PLOTS = {"bandpass": plot_bandpass, "wake_latency": plot_wake, "threshold_histogram": plot_threshold,
         "linearity": plot_linearity, "interferers": plot_interferers}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args()
    for name in args.plots:
        if name not in PLOTS:
            sys.exit(f"plot_datasheet: no plot {name}")
        PLOTS[name](Path(args.records), Path(args.out) / f"{name}.png")


if __name__ == "__main__":
    main()
