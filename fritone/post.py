# ----------------------------------------------------------------------
# post.py  figures from the benches' waveform files
# ----------------------------------------------------------------------
"""Read what a bench wrote in its run folder and print its figures as `name = value`."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fritone.measure import (MeasureError, bandpass, harmonic_rejection, mean_over, read_wrdata,
                             rising_edges)

LOGIC_HIGH = 0.5


def run_file(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def supply(args):
    return float(os.environ.get("SIGNOFF_VDD", args.vdd))


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# ----------------------------------------------------------------------
# Wake benches
# ----------------------------------------------------------------------

def wake(args):
    time, (flag,) = read_wrdata(run_file("wake.txt"), 1)
    edges = rising_edges(time, flag, LOGIC_HIGH * supply(args), start=args.start)
    if edges:
        figure("latency_us", (edges[0] - args.start) * 1e6)
    else:
        # No flag: the figure is a lower bound, the rest of the run.
        print(f"note: no wake between {args.start * 1e6:g} us and the end of the run")
        figure("latency_us", (time[-1] - args.start) * 1e6)


def reject(args):
    time, (flag, ready) = read_wrdata(run_file("wake.txt"), 2)
    level = LOGIC_HIGH * supply(args)
    ready_edges = rising_edges(time, ready, level)
    if not ready_edges:
        raise MeasureError("ready never rose")
    stop = args.start + args.length
    if time[-1] < stop:
        raise MeasureError(f"the run ends before the tone does at {stop * 1e6:g} us")
    figure("tone_after_ready_us", (stop - max(ready_edges[0], args.start)) * 1e6)
    figure("wakes", len(rising_edges(time, flag, level, start=ready_edges[0])))


def power_up(args):
    time, (flag,) = read_wrdata(run_file("burst.txt"), 1)
    level = LOGIC_HIGH * supply(args)
    edges = rising_edges(time, flag, level, start=args.enable)
    if edges:
        figure("enable_to_valid_us", (edges[0] - args.enable) * 1e6)
    else:
        print("note: WAKE never rose with the burst present; the figure is the run's length")
        figure("enable_to_valid_us", (time[-1] - args.enable) * 1e6)
    spurious = 0
    for name in ("quiet.txt", "ramp_fast.txt", "ramp_slow.txt"):
        time, (flag,) = read_wrdata(run_file(name), 1)
        flags = len(rising_edges(time, flag, level)) + int(flag[0] > level)
        print(f"note: {flags} flags in {name}")
        spurious += flags
    figure("spurious_flags", spurious)


def power(args):
    time, (current,) = read_wrdata(run_file("supply.txt"), 1)
    drawn = -mean_over(time, current, args.start, args.stop)
    if args.figure == "power_uw":
        figure("power_uw", drawn * supply(args) * 1e6)
    else:
        figure("idd_na", drawn * 1e9)


# Nodes of each self-biased loop, in the column order of the startup bench
LOOPS = {"core_p": (0, 1), "core_n": (2, 3), "servo": (4,)}
LOOP_TOLERANCE = 0.05


def stuck_loops(reference, sample, tolerance=LOOP_TOLERANCE):
    """Loops with any node further than the tolerance from its settled level."""
    if len(reference) != len(sample):
        raise MeasureError("the runs hold different node counts")
    return [name for name, columns in LOOPS.items()
            if any(abs(sample[column] - reference[column]) > tolerance for column in columns)]


def final_levels(name, columns):
    time, levels = read_wrdata(run_file(name), columns)
    return [float(level[-1]) for level in levels], time[-1]


RAMPS = {"ramp_fast.txt": 1e-6, "ramp_slow.txt": 100e-6}
AFTER_RAMP = 50e-6


def startup(args):
    columns = sum(len(nodes) for nodes in LOOPS.values())
    reference, _ = final_levels("settled.txt", columns)
    count = 0
    for name, ramp in RAMPS.items():
        levels, end = final_levels(name, columns)
        if end < ramp + AFTER_RAMP - 1e-9:
            raise MeasureError(f"{name} ends {(ramp + AFTER_RAMP - end) * 1e6:.1f} us too early")
        stuck = stuck_loops(reference, levels)
        worst = max(abs(level - settled) for level, settled in zip(levels, reference))
        print(f"note: {name} at {end * 1e6:.0f} us: {', '.join(stuck) or 'no loop'} away, "
              f"largest node error {worst * 1e3:.1f} mV")
        count += len(stuck)
    figure("stuck_loops", count)


# ----------------------------------------------------------------------
# Biquad and linearity
# ----------------------------------------------------------------------

def biquad(args):
    frequency, (real, imaginary) = read_wrdata(run_file("biquad.txt"), 2)
    result = bandpass(frequency, np.hypot(real, imaginary))
    figure("f0_khz", result["f0"] / 1e3)
    figure("q", result["q"])
    figure("peak_gain", result["peak"])


BALANCE_TOLERANCE = 1e-3


def copy_balance(frequency, positive, negative, at=500e3):
    """Gain of copy p over that of copy n at one frequency, and their phase off opposition (degrees)."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > BALANCE_TOLERANCE * at:
        raise MeasureError(f"no point within {BALANCE_TOLERANCE:.1%} of {at / 1e3:g} kHz")
    if abs(negative[index]) == 0:
        raise MeasureError("copy n carries no signal")
    ratio = positive[index] / -negative[index]
    return abs(ratio), float(np.degrees(np.angle(ratio)))


def core(args):
    biquad(args)
    frequency, (p_real, p_imag, n_real, n_imag) = read_wrdata(run_file("copies.txt"), 4)
    ratio, phase = copy_balance(frequency, p_real + 1j * p_imag, n_real + 1j * n_imag, args.frequency)
    print(f"note: copies {phase:+.2f} degrees off opposition at {args.frequency / 1e3:g} kHz")
    figure("copy_ratio", ratio)


def hd2(args):
    # Each copy's own second harmonic is common to the halves, and d cancels it
    # only as far as they match, so both figures are printed.
    time, (positive, negative) = read_wrdata(run_file("hd2.txt"), 2)
    keep = time >= args.settle
    copies = [harmonic_rejection(time[keep], copy[keep], args.frequency) for copy in (positive, negative)]
    for name, rejection in zip(("bpp", "bpn"), copies):
        print(f"note: {name} second harmonic {rejection:.1f} dB below the carrier")
    figure("hd2_common_db", min(copies))
    figure("hd2_rejection_db", harmonic_rejection(time[keep], positive[keep] - negative[keep], args.frequency))


COMMANDS = {"wake": wake, "reject": reject, "power_up": power_up, "power": power,
            "startup": startup, "biquad": biquad, "core": core, "hd2": hd2}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=0.0)
    parser.add_argument("--length", type=float, default=0.0)
    parser.add_argument("--enable", type=float, default=0.0)
    parser.add_argument("--settle", type=float, default=0.0)
    parser.add_argument("--frequency", type=float, default=500e3)
    parser.add_argument("--figure", default="power_uw", choices=["power_uw", "idd_na"])
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except MeasureError as error:
        sys.exit(f"post {args.command}: {error}")


if __name__ == "__main__":
    main()
