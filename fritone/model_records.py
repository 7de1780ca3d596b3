# ----------------------------------------------------------------------
# model_records.py  interferer, blocker and linearity records on the model
# ----------------------------------------------------------------------
"""Interferer and blocker records on the Verilog-A model, with the parameters fitted at each corner.

Each point is one short ngspice run of the model alone, driven like the channel's
benches through 50 kOhm per side. A run that fails is written as failed.
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritone.measure import MeasureError, read_wrdata, rising_edges
from fritone.model import checked
from fritone.records import LOGIC_HIGH, write_record

DECK = """Fritone model, {title}
.include {card}

VDD     vdd     0  {vdd}
Venv1   env1    0  pwl({envelope1})
Vcar1   car1    0  sin(0 1 {frequency1})
Venv2   env2    0  pwl({envelope2})
Vcar2   car2    0  sin(0 1 {frequency2})
Bp      srcp    0  v = 0.3 + 0.5*({amplitude1}*v(env1)*v(car1) + {amplitude2}*v(env2)*v(car2))
Bn      srcn    0  v = 0.3 - 0.5*({amplitude1}*v(env1)*v(car1) + {amplitude2}*v(env2)*v(car2))
Rp      srcp    inp  50k
Rn      srcn    inn  50k

N1      inp inn bp vint cmp vdd 0  {model}
Vbp     bp      0  0

.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {output} {vectors}
.endc
.end
"""

EDGE = 1e-6


def envelope(start, length):
    """PWL points of a burst with 1 us edges, or of nothing for a zero length."""
    if length <= 0:
        return "0 0 1 0"
    return f"0 0 {start:.6g} 0 {start + EDGE:.6g} 1 {start + length - EDGE:.6g} 1 {start + length:.6g} 0"


def deck(card, model, vdd, title, output, stop, tones, vectors="v(cmp)"):
    """A deck of up to two bursts, each (amplitude, frequency, start, length)."""
    tones = list(tones) + [(0.0, 500e3, 0.0, 0.0)] * (2 - len(tones))
    (a1, f1, s1, l1), (a2, f2, s2, l2) = tones
    highest = max(f1 if a1 else 0, f2 if a2 else 0, 500e3)
    step = min(20e-9, 1 / (40 * highest))
    return DECK.format(title=title, card=card, model=model, vdd=vdd, output=output, vectors=vectors,
                       envelope1=envelope(s1, l1), frequency1=f"{f1:.6g}", amplitude1=f"{a1:.6g}",
                       envelope2=envelope(s2, l2), frequency2=f"{f2:.6g}", amplitude2=f"{a2:.6g}",
                       step=f"{step:.3g}", stop=f"{stop:.6g}")


def simulate(folder, name, text, osdi):
    """Run one deck in its own folder and return the folder."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"osdi {Path(osdi).resolve()}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{folder}: ngspice exited {result.returncode}, see run.log")
    checked(result.stdout + result.stderr, str(folder))
    return folder


def first_flag(path, vdd, after, stop):
    """Time of the first rising edge of cmp after `after`, None if none before stop."""
    time, (flag,) = read_wrdata(path, 1)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:g} us")
    level = LOGIC_HIGH * vdd
    edges = rising_edges(time, flag, level, start=after)
    if np.interp(after, time, flag) > level:
        return after
    return edges[0] if edges and edges[0] <= stop else None


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

TONE_START = 10e-6
TONE_LENGTH = 200e-6
BURST_START = 110e-6
BURST_LENGTH = 100e-6

# The reject benches' two tones join the log-spaced grid.
TONES = sorted({float(f"{f:.3g}") for f in np.logspace(np.log10(50e3), np.log10(5e6), 21)} | {150e3, 1.5e6})
TONE_AMPLITUDES = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 8e-3, 10e-3, 12e-3, 15e-3, 20e-3]

# The burst alone, then each tone alone and under the burst; no tone is written as 0 kHz.
BLOCKERS = [(0.0, 0.0, 5e-3)] + [(f, 20e-3, b) for f in (150e3, 1.5e6) for b in (0.0, 5e-3)]


def interferer_point(corner, card, model, osdi, vdd, folder, frequency, amplitude):
    name = f"tone_{frequency:.4g}_{amplitude * 1e3:.4g}mV"
    stop = TONE_START + TONE_LENGTH + 5e-6
    text = deck(card, model, vdd, f"{amplitude * 1e3:g} mV tone at {frequency:g} Hz", "cmp.txt", stop,
                [(amplitude, frequency, TONE_START, TONE_LENGTH)])
    row = [corner, f"{frequency / 1e3:.4g}", f"{amplitude * 1e3:.4g}"]
    try:
        run = simulate(folder, name, text, osdi)
        flag = first_flag(run / "cmp.txt", vdd, TONE_START, stop)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        return row + ["", f"failed: {error}"]
    if flag is None:
        return row + ["", "no wake"]
    return row + [f"{(flag - TONE_START) * 1e6:.2f}", "wake"]


def blocker_point(corner, card, model, osdi, vdd, folder, frequency, tone, burst):
    """A burst at 500 kHz under a tone that runs from TONE_START to the end of the run."""
    stop = BURST_START + BURST_LENGTH + 5e-6
    tones = [(tone, frequency, TONE_START, stop), (burst, 500e3, BURST_START, BURST_LENGTH)]
    label = f"{burst * 1e3:g} mV burst under {tone * 1e3:g} mV at {frequency:g} Hz"
    name = f"blocker_{frequency:.4g}_{tone * 1e3:.4g}mV_{burst * 1e3:.4g}mV"
    row = [corner, f"{frequency / 1e3:.4g}", f"{tone * 1e3:.4g}", f"{burst * 1e3:.4g}"]
    try:
        run = simulate(folder, name, deck(card, model, vdd, label, "cmp.txt", stop, tones), osdi)
        early = first_flag(run / "cmp.txt", vdd, TONE_START, BURST_START if burst else stop)
        flag = first_flag(run / "cmp.txt", vdd, BURST_START, stop)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        return row + ["", f"failed: {error}"]
    if early is not None:
        return row + ["", f"woke on the tone alone, {(early - TONE_START) * 1e6:.1f} us after it started"]
    if flag is None:
        return row + ["", "no wake"]
    return row + [f"{(flag - BURST_START) * 1e6:.2f}", "wake"]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def corner_card(runs, corner, card_name):
    card = Path(runs) / corner / card_name
    if not card.exists():
        raise MeasureError(f"{card}: missing; run the model bench at {corner} first")
    return card.resolve()


def sweep(points, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda point: point[0](*point[1:]), points))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["interferers", "blockers"])
    parser.add_argument("--comment", required=True)
    parser.add_argument("--runs", required=True, help="the model bench's folder, one folder a corner")
    parser.add_argument("--card", required=True, help="name of the fitted card in each corner's folder")
    parser.add_argument("--model", default="fritone_fit", help="name of the .model in the card")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--vdd", nargs="+", type=float, required=True, help="supply of each corner")
    parser.add_argument("--work", required=True, help="folder for the runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if len(args.vdd) != len(args.corners):
        sys.exit("model_records: one supply for each corner")

    points = []
    for corner, vdd in zip(args.corners, args.vdd):
        folder = Path(args.work) / corner
        try:
            card = corner_card(args.runs, corner, args.card)
        except MeasureError as error:
            sys.exit(f"model_records: {error}")
        common = (corner, card, args.model, args.osdi, vdd, folder)
        if args.record == "interferers":
            points += [(interferer_point, *common, f, a) for f in TONES for a in TONE_AMPLITUDES]
            header = ["corner", "tone_khz", "amplitude_mv", "latency_us", "result"]
        else:
            points += [(blocker_point, *common, *case) for case in BLOCKERS]
            header = ["corner", "tone_khz", "tone_mv", "burst_mv", "latency_us", "result"]
    rows = sweep(points, args.jobs)
    write_record(args.out, args.comment, header, rows)
    failed = sum(1 for row in rows if row[-1].startswith("failed"))
    if failed:
        sys.exit(f"model_records: {failed} failed runs, written to the record")


if __name__ == "__main__":
    main()
