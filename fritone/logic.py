# ----------------------------------------------------------------------
# logic.py  sequencer benches in Icarus, RTL and gates
# ----------------------------------------------------------------------
"""Run the sequencer's self-checking bench and reset test on the RTL and on the
synthesised netlist, and print the failures and unknown outputs of all four runs."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from fritone.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fritone_seq.sv"
SYNTH_SCRIPT = ROOT / "syn" / "synth.tcl"
BENCH_FOLDER = ROOT / "benches" / "logic"
MODEL = BENCH_FOLDER / "comparator_model.sv"

# Bench top and the count that it prints
BENCHES = {
    "fritone_seq_tb":       "failures",
    "fritone_seq_reset_tb": "unknown_outputs",
}

TIMEOUT_S = 300


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.exists():
            raise MeasureError(f"{model}: missing")
    return models


def synthesise(folder):
    """Synthesise the RTL with the project's Yosys script in a folder of its own and
    return the gate netlist, so that the bench never reads a netlist older than the RTL."""
    work = folder / "synth"
    shutil.rmtree(work, ignore_errors=True)
    (work / "build" / "seq").mkdir(parents=True)
    (work / "rtl").symlink_to(RTL.parent)
    command = ["yosys", "-q", "-l", "synth.log", "-c", str(SYNTH_SCRIPT)]
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"synthesis: {error}") from None
    if done.returncode != 0:
        raise MeasureError(f"synthesis: yosys exited {done.returncode}, see {work / 'synth.log'}")
    netlist = work / "build" / "seq" / "fritone_seq.v"
    if not netlist.exists():
        raise MeasureError(f"synthesis wrote no {netlist.name}")
    return netlist


def read_counts(text, name):
    """Return (checks, count) from a bench log that prints `checks = N` and `NAME = N` once each."""
    found = {}
    for line in text.splitlines():
        key, equals, value = line.partition(" = ")
        key = key.strip()
        if not equals or key not in ("checks", name):
            continue
        if key in found:
            raise MeasureError(f"{key} printed twice")
        try:
            found[key] = int(value.strip())
        except ValueError:
            raise MeasureError(f"{key}: unreadable count {value.strip()!r}") from None
        if found[key] < 0:
            raise MeasureError(f"{key}: negative count {found[key]}")
    for key in ("checks", name):
        if key not in found:
            raise MeasureError(f"no {key} line in the log")
    if found["checks"] == 0:
        raise MeasureError("the bench made no check")
    return found["checks"], found[name]


def run_bench(folder, top, design, label):
    """Compile and run one bench on one netlist; return the log's text."""
    image = folder / f"{top}_{label}.vvp"
    log = folder / f"{top}_{label}.log"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top,
                       "-o", str(image), str(BENCH_FOLDER / f"{top}.sv"), str(MODEL), str(design),
                       *map(str, cell_models())]
    for command in (compile_command, ["vvp", "-n", str(image)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"{top} on {label}: {error}") from None
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f"{top} on {label}: {command[0]} exited {done.returncode}, see {log}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = {name: 0 for name in BENCHES.values()}
    try:
        designs = {"rtl": RTL, "gates": synthesise(folder)}
        for top, name in BENCHES.items():
            for label, design in designs.items():
                text = run_bench(folder, top, design, label)
                for line in text.splitlines():
                    if line.startswith(("FAIL", "UNKNOWN")):
                        print(f"note: {label}: {line}")
                checks, count = read_counts(text, name)
                print(f"note: {top} on {label}: {checks} checks, {name} {count}")
                totals[name] += count
    except MeasureError as error:
        sys.exit(f"logic: {error}")
    for name, count in totals.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()
