# ----------------------------------------------------------------------
# headroom.py  least saturation margin over the channel's devices
# ----------------------------------------------------------------------
"""Headroom bench: operating point of the analog blocks, Vds - Vdsat of every MOSFET.

The integrator node is held 50 mV under VTRIP, just under the comparator's falling trip, where the
integrator's current balance decides the threshold. Diode-connected devices, devices that
carry under 100 pA (off switches and the idle side of logic) and the devices listed in
TRIODE, which work below saturation by design, are left out. Every other device must be
saturated with margin, so its margin is counted.
"""
import os
import re
import sys
from pathlib import Path

from fritone.channel import blocks, printed, reference_current, simulate
from fritone.measure import MeasureError

BLOCKS = blocks("vint", "vint")

DECK = """Fritone headroom at the operating point
.include {header}
.include {netlist}

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Vready  ready   0  {vdd}
Iref    iref    0  {iref}
Vinp    inp     0  0.3
Vinn    inn     0  0.3
* VTRIP follows the poly resistor's corner, so the hold follows VTRIP
Eint    vint    below  vtrip  0  1
Vbelow  below   0      -0.05

{blocks}
.op
.control
run
{prints}
.endc
.end
"""

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.IGNORECASE)
OFF_CURRENT = 100e-12
TRIODE = {
    "xbias.xcasn2": "stack device below the cascode-bias diode, sets Vdsat of the output cascodes",
    "xrect.xwn": "READY switch of the conveyor's fast mode, closed in operation",
    "xrect.xwp": "READY switch of the conveyor's fast mode, closed in operation",
    "xcmp.xhystsw": "hysteresis switch",
    "xcmp.xmirror1": "comparator first-stage output, resting at a rail",
    "xcmp.xmirror2": "comparator first-stage output, resting at a rail",
    "xcmp.xmirror3": "comparator first-stage output, resting at a rail",
    "xcmp.xhyst1": "comparator hysteresis leg, resting at a rail",
    "xcmp.xhyst2": "comparator hysteresis leg, resting at a rail",
    "xcmp.xgain": "comparator output stage, resting at a rail",
    "xcmp.xload1": "comparator output stage load, resting at a rail",
    "xcmp.xload2": "comparator output stage load, resting at a rail",
    "xcmp.xsense": "bias detector pull-up, resting at a rail",
    "xcmp.xoutp": "output inverter",
    "xcmp.xoutn": "output inverter",
    "xrect.xip": "READY inverter",
    "xrect.xin": "READY inverter",
    "xbias.xvalp": "bias-valid current leg, pulled into triode once the bias is present",
    "xbias.xlvl1": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl2": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl3": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl4": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl5": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl6": "bias-valid supply stack, fully on in triode",
    "xbias.xlvl7": "bias-valid supply stack, fully on in triode",
    "xbias.xtripsw": "comparator reference divider switch, fully on",
}


def subcircuits(text):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            found[current].append(words)
    return found


def devices(text, instances=BLOCKS):
    """Hierarchical ngspice names and models of the MOSFETs under the bench's blocks, diodes left out."""
    library = subcircuits(text)
    result = []

    def walk(path, cell):
        if cell not in library:
            raise MeasureError(f"subcircuit {cell} is not in the netlist")
        for words in library[cell]:
            master = next((w for w in reversed(words) if "=" not in w), "").lower()
            name = f"{path}.{words[0].lower()}"
            if MOSFET.match(master):
                if words[1].lower() != words[2].lower():
                    result.append((name, master))
            elif master in library:
                walk(name, master)

    for line in instances.splitlines():
        words = line.split()
        if words:
            walk(words[0].lower(), words[-1].lower())
    if not result:
        raise MeasureError("no MOSFET found under the blocks")
    return result


def followers(text, core="fritone_biquad", instance="xbiquad"):
    """The core's followers M1: MOSFETs with the gate on a node n and the source on a node T.

    The extracted core renumbers its devices, so M1 is found by its terminals.
    """
    cell = subcircuits(text).get(core)
    if cell is None:
        raise MeasureError(f"subcircuit {core} is not in the netlist")
    found = [f"{instance}.{words[0].lower()}" for words in cell
             if len(words) > 4 and words[2].lower() in ("np", "nn") and words[3].lower() in ("tp", "tn")]
    if len(found) != 2:
        raise MeasureError(f"{len(found)} followers found in {core}, two expected")
    return found


def probe(name, master, quantity):
    return f"@m.{name}.m{master}[{quantity}]"


def deck(header, netlist, vdd, temp, found):
    prints = []
    for index, (name, master) in enumerate(found):
        for quantity in ("id", "vds", "vdsat"):
            prints.append(f"let q{index}_{quantity} = {probe(name, master, quantity)}")
            prints.append(f'echo "q{index}_{quantity} = $&q{index}_{quantity}"')
    return DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                       blocks=BLOCKS, prints="\n".join(prints))


def margins(log, found, triode=TRIODE):
    values = printed(log)
    result = []
    for index, (name, _) in enumerate(found):
        try:
            current, vds, vdsat = (values[f"q{index}_{q}"] for q in ("id", "vds", "vdsat"))
        except KeyError:
            raise MeasureError(f"operating point of {name} missing from the log") from None
        if name in triode or abs(current) < OFF_CURRENT:
            continue
        result.append((abs(vds) - abs(vdsat), name))
    if not result:
        raise MeasureError("no device carries current")
    return sorted(result)


def follower_vds(log, found, names):
    """Least Vds of the named devices."""
    values = printed(log)
    index = {name: number for number, (name, _) in enumerate(found)}
    drops = []
    for name in names:
        if name not in index or f"q{index[name]}_vds" not in values:
            raise MeasureError(f"operating point of {name} missing from the log")
        drops.append((abs(values[f"q{index[name]}_vds"]), name))
    return min(drops)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        text = Path(netlist).read_text()
        found = devices(text)
        log = simulate(folder, "headroom.sp", deck(os.environ["SIGNOFF_HEADER"], netlist,
                                                   float(os.environ["SIGNOFF_VDD"]),
                                                   float(os.environ["SIGNOFF_TEMP"]), found))
        ranked = margins(log, found)
        drop, follower = follower_vds(log, found, followers(text))
    except MeasureError as error:
        sys.exit(f"headroom: {error}")
    for margin, name in ranked[:5]:
        print(f"note: {name} has {margin * 1e3:.0f} mV over Vdsat")
    print(f"note: follower M1 ({follower}) has the least Vds of the two")
    print(f"least_margin_mv = {ranked[0][0] * 1e3:.4g}")
    print(f"devices_counted = {len(ranked)}")
    print(f"follower_vds_mv = {drop * 1e3:.4g}")


if __name__ == "__main__":
    main()
