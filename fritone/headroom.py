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
import sys
from pathlib import Path

from fritone.channel import blocks, printed, reference_current, simulate
from fritone.measure import MeasureError
from fritone.netlist import MOSFET, master, mosfets, signature, subcircuits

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

OFF_CURRENT = 100e-12
# Devices that work below saturation by design, by cell and terminals (drain, gate, source),
# since the extracted blocks renumber their devices
TRIODE = {
    ("fritone_bias", "nstack", "ncasc", "vss"): "stack device below the cascode-bias diode, sets Vdsat of the output cascodes",
    ("fritone_rect", "dn", "ready", "fn"): "READY switch of the conveyor's fast mode, closed in operation",
    ("fritone_rect", "fp", "ready", "dp"): "READY switch of the conveyor's fast mode, closed in operation",
    ("fritone_cmp", "stage1", "stage2", "hyst"): "hysteresis switch",
    ("fritone_cmp", "stage1", "left", "vss"): "comparator first-stage output, resting at a rail",
    ("fritone_cmp", "hyst", "left", "vss"): "comparator hysteresis leg, resting at a rail",
    ("fritone_cmp", "stage2", "stage1", "vss"): "comparator output stage, resting at a rail",
    ("fritone_cmp", "stage2", "ib", "vdd"): "comparator output stage load, resting at a rail",
    ("fritone_cmp", "alive", "ib", "vdd"): "bias detector pull-up, resting at a rail",
    ("fritone_cmp", "cmp", "stage2", "vdd"): "output inverter",
    ("fritone_cmp", "cmp", "stage2", "vss"): "output inverter",
    ("fritone_rect", "readyb", "ready", "vdd"): "READY inverter",
    ("fritone_rect", "readyb", "ready", "vss"): "READY inverter",
    ("fritone_bias", "valid_sense", "iref", "vdd"): "bias-valid current leg, pulled into triode once the bias is present",
    ("fritone_bias", "level_sense", "enable_b", "level1"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level1", "enable_b", "level2"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level2", "enable_b", "level3"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level3", "enable_b", "level4"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level4", "enable_b", "level5"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level5", "enable_b", "level6"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "level6", "enable_b", "vdd"): "bias-valid supply stack, fully on in triode",
    ("fritone_bias", "trip_top", "enable_b", "vdd"): "comparator reference divider switch, fully on",
}
TRIODE_SIGNATURES = {(cell, signature(d, g, s)) for cell, d, g, s in TRIODE}


def devices(text, instances=BLOCKS, triode=TRIODE_SIGNATURES):
    """Hierarchical ngspice names, models and triode flags of the MOSFETs under the bench's
    blocks, diodes left out."""
    library = subcircuits(text)
    result = []

    def walk(path, cell):
        if cell not in library:
            raise MeasureError(f"subcircuit {cell} is not in the netlist")
        for words in library[cell]:
            model = master(words)
            name = f"{path}.{words[0].lower()}"
            if MOSFET.match(model):
                drain, gate, source = (w.lower() for w in words[1:4])
                if drain != gate:
                    result.append((name, model, (cell, signature(drain, gate, source)) in triode))
            elif model in library:
                walk(name, model)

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
    found = [f"{instance}.{name}" for name, drain, gate, source, _ in mosfets(text, core)
             if gate in ("np", "nn") and source in ("tp", "tn")]
    if len(found) != 2:
        raise MeasureError(f"{len(found)} followers found in {core}, two expected")
    return found


def probe(name, master, quantity):
    return f"@m.{name}.m{master}[{quantity}]"


def deck(header, netlist, vdd, temp, found):
    prints = []
    for index, (name, model, _) in enumerate(found):
        for quantity in ("id", "vds", "vdsat"):
            prints.append(f"let q{index}_{quantity} = {probe(name, model, quantity)}")
            prints.append(f'echo "q{index}_{quantity} = $&q{index}_{quantity}"')
    return DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                       blocks=BLOCKS, prints="\n".join(prints))


def margins(log, found):
    values = printed(log)
    result = []
    for index, (name, _, triode) in enumerate(found):
        try:
            current, vds, vdsat = (values[f"q{index}_{q}"] for q in ("id", "vds", "vdsat"))
        except KeyError:
            raise MeasureError(f"operating point of {name} missing from the log") from None
        if triode or abs(current) < OFF_CURRENT:
            continue
        result.append((abs(vds) - abs(vdsat), name))
    if not result:
        raise MeasureError("no device carries current")
    return sorted(result)


def follower_vds(log, found, names):
    """Least Vds of the named devices."""
    values = printed(log)
    index = {name: number for number, (name, _, _) in enumerate(found)}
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
