# ----------------------------------------------------------------------
# noise_wakes.py  wake flags from the channel's own noise
# ----------------------------------------------------------------------
"""Noise-wake bench: an estimate, since ngspice's transient devices make no noise.

The noise current at the rectifier's input is found by .noise on the analog blocks, as in
the idle-noise bench, and injected at the same node of the whole channel (the fritone top
level with its sequencer) as a seeded Gaussian source. The channel then idles after ready
with no input, and every WAKE pulse is counted.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from fritone.channel import blocks, reference_current, simulate
from fritone.measure import MeasureError, read_wrdata, rising_edges
from fritone.noise import HOLD, NODE, SPECTRUM, noise_current

IDLE_AFTER_READY = 300e-6
READY_BY = 75e-6
LOGIC_HIGH = 0.5

DECK = """Fritone idle with injected noise, whole channel
.include {header}
.include {netlist}
.include {stimulus}

{top}
{load}
VDD     vdd     0  {vdd}
Vinp    inp_s   0  0.3
Vinn    inn_s   0  0.3
Rp      inp_s   inp  50k
Rn      inn_s   inn  50k
Xdrv    en clk iref vdd 0 fritone_drive ten=1u tclk=10u
Xdut    inp inn iref en clk wake vdd 0 fritone
Xload   wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1

* A unit Gaussian voltage through a transconductance of sigma, since a
* trrandom current source does not give the asked deviation.
Vnoise  unit    0  dc 0 trrandom(2 {step} 0 1 0)
Gnoise  0  xdut.{node}  unit 0  {sigma}

.tran {step} {stop} 0 {step}
.control
save v(wake) v(xdut.ready) v(xdut.vint)
run
wrdata idle.txt v(wake) v(xdut.ready) v(xdut.vint)
.endc
.end
"""


def top_level(text):
    """The fritone subcircuit of the channel netlist, without its includes of the blocks."""
    match = re.search(r"^\.subckt fritone\s.*?^\.ends fritone\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("no fritone subcircuit in the channel netlist")
    return match.group(0)


def kit_cell(text, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{name} is not in the kit's cell library")
    return match.group(0)


def count_wakes(time, wake, ready, integrator, vdd, idle=IDLE_AFTER_READY):
    """WAKE pulses after ready, the idle time after ready that the run covered and the
    integrator's highest level in it."""
    level = LOGIC_HIGH * vdd
    ready_edges = rising_edges(time, ready, level)
    if not ready_edges:
        raise MeasureError("ready never rose")
    covered = time[-1] - ready_edges[0]
    if covered < idle * (1 - 1e-6):
        raise MeasureError(f"the run covers {covered * 1e6:.4g} us after ready, under {idle * 1e6:g} us")
    after = np.asarray(time) >= ready_edges[0]
    peak = float(np.max(np.asarray(integrator)[after]))
    return len(rising_edges(time, wake, level, start=ready_edges[0])), covered, peak


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        simulate(folder, "spectrum.sp", SPECTRUM.format(
            header=header, netlist=netlist, vdd=vdd, enable=vdd, iref=f"{reference_current(temp):.5g}",
            hold=HOLD, node=NODE, blocks=blocks()))
        frequency, (onoise,) = read_wrdata(folder / "noise.txt", 1)
        sigma, _, bandwidth = noise_current(frequency, onoise)

        if not library.exists():
            raise MeasureError(f"{library}: missing")
        step = 1.0 / (2.0 * bandwidth)
        simulate(folder, "idle.sp", DECK.format(
            header=header, netlist=netlist, stimulus=Path("benches/stimulus.spice").resolve(),
            top=top_level(Path("spice/fritone.spice").read_text()),
            load=kit_cell(library.read_text(), "sky130_fd_sc_hd__buf_1"), vdd=vdd, node=NODE,
            step=f"{step:.4g}", sigma=f"{sigma:.4g}", stop=f"{READY_BY + IDLE_AFTER_READY:.4g}"))
        time, (wake, ready, integrator) = read_wrdata(folder / "idle.txt", 3)
        wakes, covered, peak = count_wakes(time, wake, ready, integrator, vdd)
    except MeasureError as error:
        sys.exit(f"noise_wakes: {error}")

    print(f"note: {sigma * 1e9:.3g} nA rms injected over {bandwidth / 1e6:.3g} MHz, an estimate")
    print(f"idle_after_ready_us = {covered * 1e6:.4g}")
    print(f"integrator_peak_mv = {peak * 1e3:.4g}")
    print(f"wakes = {wakes}")


if __name__ == "__main__":
    main()
