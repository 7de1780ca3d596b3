# ----------------------------------------------------------------------
# flow.py  slacks and violations of the routed sequencer
# ----------------------------------------------------------------------
"""Run the sequencer's stock flow script, then read the per-corner timing reports and
the detailed router's report, and print the slacks and the violation count."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from fritone.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
TIMEOUT_S = 900

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANTENNA = re.compile(r"^antenna nets (\S+)\s*$")
LIBRARY = re.compile(r"^corner library (\S+)\s*$")
PROCESS = {"slow": "__ss_", "fast": "__ff_"}
ERROR = re.compile(r"^(\[ERROR|Error:)")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text}, no constrained path")
    return value


def read_timing(path, corner):
    """Return (setup_ns, hold_ns, antenna_nets) from one corner's timing report, which
    must have been timed with that corner's Liberty file alone."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    libraries = [match.group(1) for match in map(LIBRARY.match, text.splitlines()) if match]
    if len(libraries) != 1 or PROCESS[corner] not in libraries[0]:
        raise MeasureError(f"{path}: timed with {libraries or 'no library'}, "
                           f"expected one {corner} Liberty file")
    slacks = {}
    antennas = None
    for line in text.splitlines():
        if ERROR.match(line):
            raise MeasureError(f"{path}: {line.strip()}")
        match = SLACK.match(line)
        if match:
            kind = match.group(1)
            if kind in slacks:
                raise MeasureError(f"{path}: worst {kind} slack reported twice")
            slacks[kind] = number(match.group(2), f"{path}: worst {kind} slack")
            continue
        match = ANTENNA.match(line)
        if match:
            if antennas is not None:
                raise MeasureError(f"{path}: antenna count reported twice")
            count = number(match.group(1), f"{path}: antenna nets")
            if count < 0 or count != int(count):
                raise MeasureError(f"{path}: antenna nets {match.group(1)}")
            antennas = int(count)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"{path}: no worst {kind} slack")
    if antennas is None:
        raise MeasureError(f"{path}: no antenna count")
    return slacks["max"], slacks["min"], antennas


def count_route_violations(path):
    """Count the entries of the detailed router's violation report; an empty report has none."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise MeasureError(f"{path}: {len(lines)} lines and no violation entry")
    return count


def figures(work):
    """Figures of a finished run in `work`, as (name, value) pairs."""
    out = []
    antennas = set()
    for corner in CORNERS:
        setup, hold, antenna_nets = read_timing(work / f"timing_{corner}.rpt", corner)
        out += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
        antennas.add(antenna_nets)
    if len(antennas) != 1:
        raise MeasureError(f"the corners count different antenna nets: {sorted(antennas)}")
    out.append(("violations", count_route_violations(work / "route_drc.rpt") + antennas.pop()))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    work = folder / "flow"
    try:
        try:
            done = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True,
                                  text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(str(error)) from None
        if done.returncode != 0:
            sys.stderr.write(done.stdout + done.stderr)
            raise MeasureError(f"{SCRIPT.relative_to(ROOT)} exited {done.returncode}")
        results = figures(work)
    except MeasureError as error:
        sys.exit(f"flow: {error}")
    for name, value in results:
        print(f"{name} = {value:.4f}" if name != "violations" else f"{name} = {value}")


if __name__ == "__main__":
    main()
