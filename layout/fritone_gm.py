#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fritone_gm.py  layout of the fritone_gm transconductor
# ----------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from devices import TAP, TRUNK, TRUNK_PITCH, Layout, Row, snap, spread, write_gds

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------

# Sizes in um. Fingers share one diffusion within a unit.
#           kind    W       L     count  fingers
DEVICES = {
    "IN":  ("pfet", 320.0,  0.5,  2,     16),     # input pair, Xinp and Xinn
    "TL":  ("pfet",  76.0,  4.0,  2,     19),     # split tails
    "PB":  ("pfet",   4.0,  4.0,  1,      1),     # IB diode
}

# degeneration resistor, res_high_po_0p35
RES_W = 0.35
RES_L = 0.51
RES_HEAD = 2.08       # poly beyond the body, holds the 2 um contact slot
RES_PITCH = 0.83      # stripe pitch, poly to poly 0.48
RES_LAYERS = {"polyres": (66, 13), "rpm": (86, 20)}

# Fingers per unit: the pair in units of two, the tails one by one
PAIR_FINGERS = 2
TAIL_FINGERS = 1

# Tail rows, A for Xtailp, B for Xtailn, P for the IB diode. Turned by 180
# degrees with A and B exchanged the three rows are unchanged, so the two
# tails share a centroid.
TAIL_ROWS = ["ABBAABBAABBAA", "ABBAABPABBAAB", "BBAABBAABBAAB"]

# Input pair, A for Xinp and B for Xinn. Turned end for end with A and B
# exchanged the order is unchanged, so both halves see the same neighbours.
PAIR_ORDER = "ABBABAAB" * 2
INPUT_CLEAR = 2.0     # outer input bus to the tail rows' buses

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def unit(key, s, g, d, fingers=None):
    kind, w, l, _, all_fingers = DEVICES[key]
    return [{"kind": kind, "w": w / all_fingers, "l": l, "nf": fingers or all_fingers,
             "s": s, "g": g, "d": d}]


def marker(cell, layer, x0, y0, x1, y1):
    number, datatype = RES_LAYERS[layer]
    cell.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                  layer=number, datatype=datatype))


def resistor(lay, y):
    """Body and two dummy stripes across x = 0, heads strapped below."""
    cell = lay.cell
    end = RES_L / 2 + RES_HEAD
    half = RES_W / 2
    stripes = [y - RES_PITCH, y, y + RES_PITCH]
    bar = end + 0.4
    # stripes with their contact heads
    for centre in stripes:
        active = centre == y
        cell.rect("poly", -end, centre - half, end, centre + half)
        marker(cell, "polyres", -RES_L / 2, centre - half, RES_L / 2, centre + half)
        cell.rect("npc", -end - 0.095, centre - half - 0.095, end + 0.095, centre + half + 0.095)
        for side in (-1, 1):
            inner = RES_L / 2
            cell.rect("licon", side * inner, centre - 0.095, side * (inner + 2.0), centre + 0.095)
            outer = end if active else bar + 0.17
            cell.rect("li", side * (inner - 0.08), centre - half, side * outer, centre + half)
            if active:
                for cx in spread(inner + 0.01, end - 0.1, 0.17, 0.36):
                    cell.square("mcon", side * cx, centre, 0.17)
                cell.rect("met1", side * (inner - 0.055), centre - 0.125, side * (end - 0.03),
                          centre + 0.125)

    # implant and resistor marker over all three
    cell.rect("psdm", -end - 0.11, stripes[0] - half - 0.11, end + 0.11, stripes[2] + half + 0.11)
    marker(cell, "rpm", -end - 0.2, stripes[0] - half - 0.46, end + 0.2, stripes[2] + half + 0.46)

    # substrate tap under the stripes, tied to the dummies
    tap_top = stripes[0] - half - 0.6
    tap_bottom = tap_top - TAP
    middle = (tap_top + tap_bottom) / 2
    cell.rect("tap", -bar - 0.3, tap_bottom, bar + 0.3, tap_top)
    cell.rect("psdm", -bar - 0.425, tap_bottom - 0.125, bar + 0.425, stripes[0] - half)
    for cx in spread(-bar - 0.18, bar + 0.18, 0.17, 0.34):
        cell.square("licon", cx, middle, 0.17)
    cell.rect("li", -bar - 0.26, middle - 0.085, bar + 0.26, middle + 0.085)
    for side in (-1, 1):
        cell.rect("li", side * bar, middle - 0.085, side * (bar + 0.17), stripes[2] + half)
    cell.square("mcon", 0.0, middle, 0.17)

    # straps down to the source and VSS buses
    buses = {"SRC_P": tap_bottom - 0.5, "SRC_N": tap_bottom - 0.5, "VSS": tap_bottom - 1.0}
    strap_x = RES_L / 2 + 1.0
    lay.stub(-strap_x, y, buses["SRC_P"], "SRC_P")
    lay.stub(strap_x, y, buses["SRC_N"], "SRC_N")
    lay.stub(0.0, middle + 0.145, buses["VSS"], "VSS")
    return stripes[2] + half + 0.46, buses["VSS"] - 0.16


def draw():
    lay = Layout("fritone_gm")
    cell = lay.cell
    resistor_top, y_low = resistor(lay, 0.0)

    # input pair, common centroid, a dummy unit at each end
    fingers = PAIR_FINGERS
    assert len(PAIR_ORDER) * fingers == 2 * DEVICES["IN"][4]
    dummy = unit("IN", "VDD", "VDD", "VDD", fingers)
    pair = []
    for side in PAIR_ORDER:
        if side == "A":
            pair += unit("IN", "SRC_P", "INP", "TN", fingers)
        else:
            pair += unit("IN", "SRC_N", "INN", "TP", fingers)
    row_pair = Row(lay, [{"units": dummy + pair + dummy}],
                   ["TN", "SRC_P", "VDD", "SRC_N", "TP"], ["INP", "VDD", "INN"],
                   resistor_top + 0.5, tap=("n", "VDD"))
    row_pair.implants("psdm")

    # tails and the IB diode, interleaved over three rows
    rows = [row_pair]
    nets = {"A": ("VDD", "IB", "SRC_P"), "B": ("VDD", "IB", "SRC_N")}
    for pattern in TAIL_ROWS:
        tail_dummy = unit("PB", "VDD", "VDD", "VDD")
        units = []
        for letter in pattern:
            if letter == "P":
                units += unit("PB", "VDD", "IB", "IB")
            else:
                units += unit("TL", *nets[letter], fingers=TAIL_FINGERS)
        gap = 0.3 if len(rows) > 1 else INPUT_CLEAR
        row = Row(lay, [{"units": tail_dummy + units + tail_dummy}],
                  ["IB", "SRC_P", "VDD", "SRC_N"], ["IB", "VDD"], rows[-1].top + gap,
                  tap=("n", "VDD"))
        row.implants("psdm")
        rows.append(row)

    for lower, upper in zip(rows, rows[1:]):
        assert upper.y0 > lower.top, "rows overlap"
    implant_top = max(d[3] for d in rows[-1].diffs) + 0.125
    x0 = min(r.x_range[0] for r in rows) - 0.4
    x1 = max(r.x_range[1] for r in rows) + 0.4
    cell.rect("nwell", x0, row_pair.tap_y[0] - 0.4, x1, implant_top + 0.6)

    # ------------------------------------------------------------------
    # Trunks and buses
    # ------------------------------------------------------------------
    # The trunks on the two sides are mirror images, and the shared lines
    # have one on each side, so every bus of VDD, VSS and IB crosses the
    # trunks of both halves alike.
    left_nets = ["SRC_P", "TN", "INP", "IB", "VDD", "VSS"]
    right_nets = ["SRC_N", "TP", "INN", "IB", "VDD", "VSS"]
    trunks = []
    for i, net in enumerate(left_nets):
        trunks.append((net, x0 - 1.0 - TRUNK / 2 - i * TRUNK_PITCH))
    for i, net in enumerate(right_nets):
        trunks.append((net, x1 + 1.0 + TRUNK / 2 + i * TRUNK_PITCH))

    spans = {}
    for net, y, bus_x0, bus_x1 in lay.buses:
        key = (net, round(y, 3))
        old = spans.get(key, (bus_x0, bus_x1))
        spans[key] = (min(old[0], bus_x0), max(old[1], bus_x1))
    hits = {trunk: [] for trunk in trunks}
    for (net, y), (bus_x0, bus_x1) in spans.items():
        ends = [x for trunk_net, x in trunks if trunk_net == net]
        cell.rect("met2", min([bus_x0] + ends) - 0.2, y - 0.16, max([bus_x1] + ends) + 0.2, y + 0.16)
        for x in ends:
            cell.square("via2", x, y, 0.2)
            hits[(net, x)].append(y)

    # ports, a shared line labelled on its left trunk
    ports = {"VDD", "VSS", "INP", "INN", "TP", "TN", "IB"}
    labelled = set()
    for net, x in trunks:
        ys = hits[(net, x)] + ([y_low] if net in ports else [])
        cell.rect("met3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
        if net in ports and net not in labelled:
            cell.label(net, x, y_low)
            labelled.add(net)
    return cell.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the fritone_gm transconductor.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/fritone_gm.gds"))
    args = parser.parse_args()
    write_gds(draw(), args.out)

if __name__ == "__main__":
    main()
