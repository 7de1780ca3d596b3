#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_wake.py  burst, integrator and WAKE of the demo run
# ----------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fritone.measure import read_wrdata


def views(netlists):
    """Source of the channel's blocks, from the netlists that the run simulated."""
    paths = sorted(Path(netlists).glob("fritone_*.spice"))
    if not paths:
        raise SystemExit(f"plot_wake.py: no block netlists in {netlists}")
    extracted = []
    for path in paths:
        with open(path) as handle:
            first = handle.readline()
        if "extracted by Magic" in first:
            extracted.append(path.name.split(".")[0])
    if not extracted:
        return "schematic"
    return "transistors, extracted " + ", ".join(extracted)


def main(source, netlists, target):
    time, (inp, inn, integrator, ready, wake) = read_wrdata(source, 5)
    time = time * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 5.5), sharex=True)
    axes[0].plot(time, (inp - inn) * 1e3, linewidth=0.5)
    axes[0].set_ylabel("INP - INN (mV)")
    axes[1].plot(time, integrator, label="integrator")
    axes[1].set_ylabel("V (V)")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].plot(time, ready, label="ready")
    axes[2].plot(time, wake, label="WAKE")
    axes[2].set_ylabel("V (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"5 mV burst at 500 kHz from 50 us, tt, 1.8 V, 27 C ({views(netlists)}, make demo)",
                    fontsize=8.5)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_wake.py DATA NETLISTS PNG")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
