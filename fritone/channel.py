# ----------------------------------------------------------------------
# channel.py  analog path instances for the command benches
# ----------------------------------------------------------------------
"""The channel's analog blocks as the command benches instantiate them.

The rectifier's output (RO) and threshold sink (ITH) pins are named apart so that a
bench can hold them at a voltage and read their currents; joined to vint they make the
channel's integrator node, as in spice/fritone.spice.
"""
import math
import re
import subprocess

from fritone.measure import MeasureError

BLOCKS = """Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xbiquad vdd 0 tp tn {bpp} {bpn} ib_bq                        fritone_biquad
Xrect   vdd 0 bpp bpn ready {ro} {ith} vint ib_rect      fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp
"""

PRINTED = re.compile(r"(\w+) = (\S+)$")


def blocks(ro="ro", ith="ith", copies=("bpp", "bpn")):
    """The blocks, with the copies' drains on their own nets when a bench reads their currents."""
    return BLOCKS.format(ro=ro, ith=ith, bpp=copies[0], bpn=copies[1])


def reference_current(temp):
    """IREF at temp (C): 500 nA at 27 C, proportional to absolute temperature."""
    return 500e-9 * (temp + 273.15) / 300.15


def simulate(folder, name, text):
    """Write a deck into the run folder, run ngspice on it, keep its log and return stdout."""
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}, see {path.with_suffix('.log').name}")
    return result.stdout


def printed(log):
    """Values that a deck echoed as `name = number`, one to a line."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def required(values, names):
    """The named values, in order, failing on any that is missing or not finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing from the ngspice log")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MeasureError(f"{', '.join(bad)} not finite in the ngspice log")
    return [values[name] for name in names]
