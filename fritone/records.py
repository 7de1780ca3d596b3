# ----------------------------------------------------------------------
# records.py  datasheet records from signoff run folders
# ----------------------------------------------------------------------
"""Gather the runs of one records target into a CSV file.

Every run that was asked for gets a row. A run that left no usable output is written
as failed, with the reason, so that a gap in a curve is always explained in its record.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from fritone.channel import printed, required
from fritone.measure import MeasureError, bandpass, harmonic_rejection, read_wrdata, rising_edges

LOGIC_HIGH = 0.5


# ----------------------------------------------------------------------
# Single runs
# ----------------------------------------------------------------------

def bandpass_curve(path):
    """Frequency, magnitude and phase (degrees) of the copy difference from biquad.txt."""
    frequency, (real, imaginary) = read_wrdata(path, 2)
    return frequency, np.hypot(real, imaginary), np.degrees(np.arctan2(imaginary, real))


def wake_latency(path, start, stop, vdd):
    """First WAKE edge after start, in seconds from start, or None for no wake.

    WAKE already high at start is an error rather than a latency, and so is a run that
    ends before stop, because it cannot show that the burst never woke the channel.
    """
    time, (flag,) = read_wrdata(path, 1)
    level = LOGIC_HIGH * vdd
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:g} us")
    if np.interp(start, time, flag) > level:
        raise MeasureError(f"{path}: WAKE is high at the burst's start")
    edges = rising_edges(time, flag, level, start=start)
    if not edges or edges[0] > stop:
        return None
    return edges[0] - start


def copy_rejections(path, settle, frequency=500e3):
    """Second harmonic rejection (dB) of each copy current and of their difference."""
    time, (positive, negative) = read_wrdata(path, 2)
    keep = time >= settle
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: nothing after {settle * 1e6:g} us")
    signals = (positive[keep], negative[keep], positive[keep] - negative[keep])
    return [harmonic_rejection(time[keep], signal, frequency) for signal in signals]


def sample_figures(path, names):
    """Named figures that a command bench printed in one run's log."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    try:
        found = required(printed(path.read_text()), names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return dict(zip(names, found))


def spice_number(text):
    """A SPICE value such as 3.5m or 20u as a float."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.strip().lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise MeasureError(f"{text!r} is not a number") from None


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def bandpass_records(folder, corners, thin=4):
    """Curve rows and summary rows, from each corner's folder of a biquad_ac run."""
    curve, summary = [], []
    for corner in corners:
        try:
            frequency, magnitude, phase = bandpass_curve(Path(folder) / corner / "biquad.txt")
            result = bandpass(frequency, magnitude)
        except MeasureError as error:
            curve.append([corner, "", "", "", f"failed: {error}"])
            summary.append([corner, "", "", "", f"failed: {error}"])
            continue
        for k in range(0, len(frequency), thin):
            curve.append([corner, f"{frequency[k]:.5g}", f"{magnitude[k] * 1e6:.5g}", f"{phase[k]:.2f}", "ok"])
        summary.append([corner, f"{result['f0'] / 1e3:.1f}", f"{result['q']:.3f}",
                        f"{result['peak'] * 1e6:.4g}", "ok"])
    return curve, summary


def wake_records(folder, corners, amplitudes, start, stop, supplies):
    if len(supplies) != len(corners):
        raise MeasureError("one supply for each corner")
    rows = []
    for corner, vdd in zip(corners, supplies):
        for amplitude in amplitudes:
            run = Path(folder) / f"{corner}_amp_{amplitude}" / "wake.txt"
            millivolts = f"{spice_number(amplitude) * 1e3:g}"
            try:
                latency = wake_latency(run, start, stop, vdd)
            except MeasureError as error:
                rows.append([corner, millivolts, "", f"failed: {error}"])
                continue
            if latency is None:
                rows.append([corner, millivolts, "", f"no wake within {(stop - start) * 1e6:g} us"])
            else:
                rows.append([corner, millivolts, f"{latency * 1e6:.2f}", "wake"])
    return rows


def linearity_records(folder, corner, amplitudes, settle):
    rows = []
    for amplitude in amplitudes:
        run = Path(folder) / f"{corner}_amp_{amplitude}" / "hd2.txt"
        millivolts = f"{spice_number(amplitude) * 1e3:g}"
        try:
            rejections = copy_rejections(run, settle)
        except MeasureError as error:
            rows.append([millivolts, "", "", "", f"failed: {error}"])
            continue
        rows.append([millivolts] + [f"{value:.1f}" for value in rejections] + ["ok"])
    return rows


THRESHOLD_FIGURES = ["threshold_mv", "threshold_stepped_mv", "bandpass_gain_ua_per_v", "ith_na",
                     "idle_rect_na", "servo_na"]


def threshold_records(folder, corner, samples):
    rows = []
    for sample in range(1, samples + 1):
        log = Path(folder) / f"{corner}_sample_{sample}" / "command.log"
        try:
            values = sample_figures(log, THRESHOLD_FIGURES)
        except MeasureError as error:
            rows.append([str(sample)] + [""] * len(THRESHOLD_FIGURES) + [f"failed: {error}"])
            continue
        rows.append([str(sample)] + [f"{values[name]:.4g}" for name in THRESHOLD_FIGURES] + ["ok"])
    return rows


def q_sample_records(folder, corner, samples):
    """f0 and Q of each mismatch sample of a biquad_ac run."""
    rows = []
    for sample in range(1, samples + 1):
        try:
            frequency, magnitude, _ = bandpass_curve(Path(folder) / f"{corner}_sample_{sample}" / "biquad.txt")
            result = bandpass(frequency, magnitude)
        except MeasureError as error:
            rows.append([str(sample), "", "", f"failed: {error}"])
            continue
        rows.append([str(sample), f"{result['f0'] / 1e3:.1f}", f"{result['q']:.3f}", "ok"])
    return rows


def f0_sample_records(folder, corners, samples):
    """f0 and Q of each mismatch sample of a biquad_ac run, corner by corner."""
    rows = []
    for corner in corners:
        for sample, f0, q, result in q_sample_records(folder, corner, samples):
            rows.append([corner, sample, f0, q, result])
    return rows


def idle_wake_records(folder, pattern, samples, start, stop, vdd):
    """WAKE edges with no input, one row for each mismatch sample.

    pattern names a sample's run folder, for example tt_sample_{sample}_amp_0.
    """
    rows = []
    for sample in range(1, samples + 1):
        run = Path(folder) / pattern.format(sample=sample) / "wake.txt"
        try:
            latency = wake_latency(run, start, stop, vdd)
        except MeasureError as error:
            rows.append([str(sample), "", f"failed: {error}"])
            continue
        if latency is None:
            rows.append([str(sample), "", f"no wake within {(stop - start) * 1e6:g} us"])
        else:
            rows.append([str(sample), f"{(start + latency) * 1e6:.2f}", "wake"])
    return rows


def write_record(path, comment, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def read_record(path):
    """Header and rows of a record, after its comment lines."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no header")
    table = list(csv.reader(lines))
    header, rows = table[0], table[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(row)} fields, expected {len(header)}")
    return header, rows


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def failures(rows):
    return sum(1 for row in rows if row[-1].startswith("failed"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--comment", required=True, help="first line of the record: command and source")
    commands = parser.add_subparsers(dest="record", required=True)

    command = commands.add_parser("bandpass")
    command.add_argument("folder")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--summary", required=True)

    command = commands.add_parser("wake")
    command.add_argument("folder")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--amplitudes", nargs="+", required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--vdd", type=float, nargs="+", required=True, help="supply of each corner")
    command.add_argument("--out", required=True)

    command = commands.add_parser("linearity")
    command.add_argument("folder")
    command.add_argument("--corner", default="tt")
    command.add_argument("--amplitudes", nargs="+", required=True)
    command.add_argument("--settle", type=float, required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("threshold")
    command.add_argument("folder")
    command.add_argument("--corner", default="tt")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("q_samples")
    command.add_argument("folder")
    command.add_argument("--corner", default="tt")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("f0_samples")
    command.add_argument("folder")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("idle_wakes")
    command.add_argument("folder")
    command.add_argument("--pattern", required=True, help="run folder of a sample, with {sample}")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.record == "bandpass":
            curve, summary = bandpass_records(args.folder, args.corners)
            write_record(args.out, args.comment,
                         ["corner", "frequency_hz", "gain_ua_per_v", "phase_deg", "result"], curve)
            write_record(args.summary, args.comment, ["corner", "f0_khz", "q", "peak_ua_per_v", "result"], summary)
            failed = failures(summary)
        elif args.record == "wake":
            rows = wake_records(args.folder, args.corners, args.amplitudes, args.start, args.stop, args.vdd)
            write_record(args.out, args.comment, ["corner", "amplitude_mv", "latency_us", "result"], rows)
            failed = failures(rows)
        elif args.record == "linearity":
            rows = linearity_records(args.folder, args.corner, args.amplitudes, args.settle)
            write_record(args.out, args.comment, ["amplitude_mv", "bpp_db", "bpn_db", "difference_db", "result"], rows)
            failed = failures(rows)
        elif args.record == "q_samples":
            rows = q_sample_records(args.folder, args.corner, args.samples)
            write_record(args.out, args.comment, ["sample", "f0_khz", "q", "result"], rows)
            failed = failures(rows)
        elif args.record == "f0_samples":
            rows = f0_sample_records(args.folder, args.corners, args.samples)
            write_record(args.out, args.comment, ["corner", "sample", "f0_khz", "q", "result"], rows)
            failed = failures(rows)
        elif args.record == "idle_wakes":
            rows = idle_wake_records(args.folder, args.pattern, args.samples, args.start, args.stop, args.vdd)
            write_record(args.out, args.comment, ["sample", "wake_us", "result"], rows)
            failed = failures(rows)
        else:
            rows = threshold_records(args.folder, args.corner, args.samples)
            write_record(args.out, args.comment, ["sample"] + THRESHOLD_FIGURES + ["result"], rows)
            failed = failures(rows)
    except MeasureError as error:
        sys.exit(f"records: {error}")
    if failed:
        sys.exit(f"records: {failed} failed runs, written to the record")


if __name__ == "__main__":
    main()
