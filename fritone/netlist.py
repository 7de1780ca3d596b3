# ----------------------------------------------------------------------
# netlist.py  MOSFETs of a block found by their terminals
# ----------------------------------------------------------------------
"""An extracted block renumbers its devices and may swap a device's drain and source, so
benches that read a device's operating point find it by its terminals, in the schematic and
in the extraction alike."""
import re

from fritone.measure import MeasureError

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.IGNORECASE)


def subcircuits(text):
    """Instance lines of every subcircuit, split into words."""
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


def master(words):
    return next((w for w in reversed(words) if "=" not in w), "").lower()


def mosfets(text, cell):
    """(name, drain, gate, source, master) of each MOSFET in cell, nets in lower case."""
    library = subcircuits(text)
    if cell not in library:
        raise MeasureError(f"subcircuit {cell} is not in the netlist")
    return [(words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), master(words))
            for words in library[cell] if len(words) > 5 and MOSFET.match(master(words))]


def signature(drain, gate, source):
    """Terminals that do not depend on which end the extraction calls the drain."""
    return (gate.lower(), frozenset((drain.lower(), source.lower())))


def oriented(text, cell, drain, gate, source):
    """MOSFETs of cell with these terminals, each with +1 where its drain is the one named and -1
    where the extraction swapped the ends."""
    wanted = signature(drain, gate, source)
    found = [(name, model, 1 if d == drain.lower() else -1)
             for name, d, g, s, model in mosfets(text, cell) if signature(d, g, s) == wanted]
    if not found:
        raise MeasureError(f"no MOSFET in {cell} has drain {drain}, gate {gate} and source {source}")
    return found


def summed(instance, found):
    """ngspice expression of the signed drain currents of (name, model, sign) devices."""
    terms = [f"{'+' if sign > 0 else '-'} @m.{instance}.{name}.m{model}[id]" for name, model, sign in found]
    return " ".join(terms).lstrip("+ ")


def drain_current(text, cell, instance, drain, gate, source):
    """ngspice expression of the current into the named drain, summed over the matching devices."""
    return summed(instance, oriented(text, cell, drain, gate, source))
