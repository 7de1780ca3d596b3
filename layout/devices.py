# ----------------------------------------------------------------------
# devices.py  device, row and strap drawing shared by the layouts
# ----------------------------------------------------------------------
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met3_label": (70, 5),
}

GRID = 0.005
END = 0.29          # diffusion beyond the gate, holds one contact column
COLUMN = 0.145      # contact column centre from the gate edge
SHARED = 0.29       # diffusion between two fingers
HEAD = 0.40         # gate contact centre above the diffusion
TAP = 0.41          # tap strip height
TAP_GAP = 0.45      # tap strip to device diffusion
PITCH = 0.5         # metal2 bus pitch
UNIT_GAP = 0.30
LVT_GAP = 1.0
WELL_GAP = 3.0      # diffusion to diffusion across the nwell between two p-wells
HOLE_MARGIN = 0.4   # p-well edge beyond its tap strip
DNW_MARGIN = 1.5    # deep n-well beyond the p-wells (nwell.6 asks 1.03)
TRUNK = 0.5
TRUNK_PITCH = 0.9
CAP_CLEAR = 1.6     # capm to the nearest unrelated metal3 (capm.11 asks 1.34)
DNW_SPACE = 4.6     # deep n-well to the PMOS n-well (nwell.7 asks 4.5)


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        number, texttype = LAYER["met3_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def spread(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [low, high]."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    middle = (low + high) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


# ----------------------------------------------------------------------
# Device drawing
# ----------------------------------------------------------------------

class Row:
    """Units side by side over a tap strip, metal2 buses below and above.

    Sources and drains run down on metal1 to the buses below, gates run up
    to the buses above, so no two stubs of one unit cross.
    """

    def __init__(self, lay, groups, sd_nets, gate_nets, y0, tap=None):
        self.lay = lay
        self.stubs = []
        self.bus_y = {}
        for i, net in enumerate(sd_nets):
            self.bus_y[("sd", net)] = y0 + 0.3 + i * PITCH
        tap_bottom = y0 + 0.3 + len(sd_nets) * PITCH + 0.2
        self.y0 = y0
        self.tap_y = (tap_bottom, tap_bottom + TAP)
        self.diff_y = tap_bottom + TAP + TAP_GAP

        # unit positions
        x = 0.0
        placed = []
        for group in groups:
            x += group.get("gap", 0.0)
            first = x
            for unit in group["units"]:
                x += unit.get("gap", 0.0)
                placed.append((x + END, unit))
                x += unit["nf"] * (unit["l"] + SHARED) - SHARED + 2 * END + UNIT_GAP
            group["span"] = (first, x - UNIT_GAP)
        width = x - UNIT_GAP
        shift = -width / 2

        top = self.diff_y
        self.diffs = []
        for gate_x, unit in placed:
            top = max(top, self.unit(gate_x + shift, unit))
        self.groups = groups
        for group in groups:
            low, high = group["span"]
            group["span"] = (low + shift, high + shift)
            if group.get("tap"):
                self.tap(low + shift - 0.6, high + shift + 0.6, group["tap"])
        if tap:
            self.tap(shift - 0.6, shift + width + 0.6, tap)
        for i, net in enumerate(gate_nets):
            self.bus_y[("gate", net)] = top + 0.6 + i * PITCH
        self.top = top + 0.6 + len(gate_nets) * PITCH
        self.x_range = (shift - 0.6, shift + width + 0.6)

        for direction, net, x, y in self.stubs:
            bus = self.bus_y[(direction, net)]
            self.lay.stub(x, y, bus, net)

    def unit(self, x, unit):
        lay = self.lay.cell
        w, l, fingers = unit["w"], unit["l"], unit["nf"]
        pitch = l + SHARED
        y = self.diff_y
        right = x + fingers * pitch - SHARED
        lay.rect("diff", x - END, y, right + END, y + w)
        self.diffs.append((x - END, y, right + END, y + w, unit["kind"]))

        # gates with their contact heads
        head = y + w + HEAD
        for i in range(fingers):
            gate = x + i * pitch
            centre = gate + l / 2
            lay.rect("poly", gate, y - 0.13, gate + l, head + 0.165)
            if l < 0.33:
                lay.rect("poly", centre - 0.165, head - 0.165, centre + 0.165, head + 0.165)
            lay.square("licon", centre, head, 0.17)
            lay.square("npc", centre, head, 0.37)
            lay.rect("li", centre - 0.085, head - 0.175, centre + 0.085, head + 0.175)
            lay.square("mcon", centre, head, 0.17)
            self.stubs.append(("gate", unit["g"], centre, head - 0.145))

        # source and drain columns, alternating
        columns = [x - COLUMN] + [x + j * pitch - SHARED / 2 for j in range(1, fingers)]
        columns.append(right + COLUMN)
        for j, column in enumerate(columns):
            net = unit["s"] if j % 2 == 0 else unit["d"]
            cuts = spread(y + 0.06, y + w - 0.06, 0.17, 0.34)
            for cy in cuts:
                lay.square("licon", column, cy, 0.17)
            low, high = cuts[0] - 0.165, cuts[-1] + 0.165
            lay.rect("li", column - 0.085, low, column + 0.085, high)
            vias = spread(low + 0.08, high - 0.08, 0.17, 0.36)
            for cy in vias:
                lay.square("mcon", column, cy, 0.17)
            self.stubs.append(("sd", net, column, vias[-1] + 0.145))
        return head + 0.165

    def tap(self, x0, x1, spec):
        kind, net = spec
        lay = self.lay.cell
        y0, y1 = self.tap_y
        middle = (y0 + y1) / 2
        lay.rect("tap", x0, y0, x1, y1)
        lay.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for cx in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
            lay.square("licon", cx, middle, 0.17)
        lay.rect("li", x0 + 0.04, middle - 0.085, x1 - 0.04, middle + 0.085)
        for end in (x0 + 0.3, x1 - 0.3):
            lay.square("mcon", end, middle, 0.17)
            self.stubs.append(("sd", net, end, middle + 0.145))

    def implants(self, layer, margin=0.125):
        x0 = min(d[0] for d in self.diffs) - margin
        x1 = max(d[2] for d in self.diffs) + margin
        y0 = min(d[1] for d in self.diffs) - margin
        y1 = max(d[3] for d in self.diffs) + margin
        self.lay.cell.rect(layer, x0, y0, x1, y1)
        return x0, y0, x1, y1


class Layout:
    def __init__(self, name):
        self.cell = Cell(name)
        self.buses = []       # (net, y, x0, x1)

    def stub(self, x, y_end, y_bus, net):
        """Metal1 from the end of a contact's cover to a metal2 bus, with its via."""
        if y_bus > y_end:
            self.cell.rect("met1", x - 0.13, y_end, x + 0.13, y_bus + 0.16)
        else:
            self.cell.rect("met1", x - 0.13, y_bus - 0.16, x + 0.13, y_end)
        self.cell.square("via1", x, y_bus, 0.15)
        self.buses.append((net, y_bus, x - 0.2, x + 0.2))


def write_gds(cell, out):
    """One top cell to a GDS file, with its size printed."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
