#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fritone_biquad.py  layout of the fritone_biquad core
# ----------------------------------------------------------------------
import argparse
from pathlib import Path

from devices import (CAP_CLEAR, DNW_MARGIN, DNW_SPACE, HOLE_MARGIN, LVT_GAP, PITCH, TAP, TRUNK,
                     TRUNK_PITCH, WELL_GAP, Layout, Row, spread, write_gds)

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------

# Sizes in um. Counts are per half except the IB diode, which is shared.
# Fingers share one diffusion; the feed's are split over the two PMOS rows.
#           kind        W      L     count  fingers
DEVICES = {
    "PB":  ("pfet",     2.0,   4.0,  8,     1),      # IB diode units
    "P2":  ("pfet",     2.0,   4.0,  2,     1),      # I2 source
    "PF":  ("pfet",    60.0,   1.0,  1,    30),      # feed of m
    "SU":  ("nfet_lvt", 2.0,   2.0,  1,     1),      # start-up helper, in an M2 well
    "M1":  ("nfet",    12.0,   3.0,  1,     1),      # follower
    "M3":  ("nfet_lvt", 2.0,   4.0,  4,     1),      # loop resistor, even count
    "M2":  ("nfet",     2.0,   1.0,  2,     1),      # M2 and its copy each, 2a units
}

#          w      l
MIMS = {
    "C1":  (22.5,  22.5),
    "C2":  (23.2,  23.2),
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def unit(key, s, g, d, gap=0.0, fingers=None):
    kind, w, l, _, all_fingers = DEVICES[key]
    return [{"kind": kind, "w": w / all_fingers, "l": l, "nf": fingers or all_fingers,
             "s": s, "g": g, "d": d, "gap": gap}]


def units(key, number, s, g, d):
    return sum((unit(key, s, g, d) for _ in range(number)), [])


def count(key):
    return DEVICES[key][3]


# Split tracks carry one half's net left of the axis and the other's right of it.
SPLIT = ("N", "M", "BP")


def resolve(lay, first, left, right):
    """Name the halves' nets on the split tracks of the buses drawn since first."""
    for i in range(first, len(lay.buses)):
        net, y, x0, x1 = lay.buses[i]
        if net in SPLIT:
            lay.buses[i] = (net + (left if x0 + x1 < 0 else right), y, x0, x1)


def draw():
    lay = Layout("fritone_biquad")
    cell = lay.cell

    # row C: followers and the M3 common-centroid row, in the substrate
    m3 = []
    for _ in range(count("M3") // 2):
        for half in "PNNP":
            m3 += unit("M3", "VSS", f"T{half}", f"T{half}")
    dummy = unit("M3", "VSS", "VSS", "VSS")
    first = len(lay.buses)
    row_c = Row(lay, [{"units": unit("M1", "TP", "N", "M")},
                      {"units": dummy + m3 + dummy, "gap": 1.0},
                      {"units": unit("M1", "TN", "N", "M"), "gap": 1.0}],
                ["VSS", "TP", "TN", "M"], ["N", "TP", "TN", "VSS"], 0.0,
                tap=("p", "VSS"))
    resolve(lay, first, "P", "N")
    row_c.implants("nsdm")

    # row B: M2 and copies in four isolated p-wells. The upper row is the lower
    # one turned by 180 degrees, so M2 and copy of each half share a centroid.
    # The helper sits at the outer end of one well, a shorted dummy in the other.
    def well(half, order, helper, split):
        def net(name):
            return name if split else name + half
        well_units = []
        for i, kind in enumerate(order):
            gap = LVT_GAP if i and "X" in order[i - 1:i + 1] else 0.0
            if kind == "A":
                well_units += unit("M2", net("M"), net("N"), net("N"), gap)
            elif kind == "B":
                well_units += unit("M2", net("M"), net("N"), net("BP"), gap)
            elif helper:
                well_units += unit("SU", net("N"), net("M"), net("M"), gap)
            else:
                well_units += unit("SU", net("M"), net("M"), net("M"), gap)
        return well_units

    pairs = ("ABBA" * count("M2"))[:count("M2")]
    upper = {"P": "X" + pairs, "N": pairs[::-1] + "X"}
    lower = {"P": upper["P"][::-1], "N": upper["N"][::-1]}

    holes = []

    def well_row(y0, left, right, orders, helper, sd_nets, gate_nets, split):
        first = len(lay.buses)
        tap_left, tap_right = ("M", "M") if split else (f"M{left}", f"M{right}")
        row = Row(lay, [{"units": well(left, orders[left], helper, split), "tap": ("p", tap_left)},
                        {"units": well(right, orders[right], helper, split), "tap": ("p", tap_right),
                         "gap": WELL_GAP}],
                  sd_nets, gate_nets, y0)
        resolve(lay, first, left, right)
        row.implants("nsdm")
        for group in row.groups:
            x0, x1 = group["span"]
            top = max(d[3] for d in row.diffs)
            holes.append((x0 - 0.6 - HOLE_MARGIN, row.tap_y[0] - HOLE_MARGIN,
                          x1 + 0.6 + HOLE_MARGIN, top + 0.6))
        return row

    # The lower row's wells sit on the far side of their halves' trunks, so its
    # buses run the whole width. Each stack reads the same turned end for end
    # with the halves swapped, so both halves see the same neighbours.
    bottom = well_row(row_c.top + 2.0, "N", "P", lower, False,
                      ["MP", "BPP", "NP", "VDD", "NN", "BPN", "MN"], ["NP", "MN", "MP", "NN"], False)
    top = well_row(bottom.top + 0.5, "P", "N", upper, True,
                   ["N", "VDD", "BP", "M"], ["N", "M"], True)

    hx0 = min(h[0] for h in holes)
    hy0 = min(h[1] for h in holes)
    hx1 = max(h[2] for h in holes)
    hy1 = max(h[3] for h in holes)
    dnw = (hx0 - DNW_MARGIN, hy0 - DNW_MARGIN, hx1 + DNW_MARGIN, hy1 + DNW_MARGIN)
    cell.rect("dnwell", *dnw)
    outer = (dnw[0] - 0.4, dnw[1] - 0.4, dnw[2] + 0.4, dnw[3] + 0.4)
    mid_x0, mid_x1 = holes[0][2], holes[1][0]
    mid_y0, mid_y1 = holes[0][3], holes[2][1]
    cell.rect("nwell", outer[0], outer[1], hx0, outer[3])
    cell.rect("nwell", hx1, outer[1], outer[2], outer[3])
    cell.rect("nwell", outer[0], outer[1], outer[2], hy0)
    cell.rect("nwell", outer[0], hy1, outer[2], outer[3])
    cell.rect("nwell", mid_x0, outer[1], mid_x1, outer[3])
    cell.rect("nwell", outer[0], mid_y0, outer[2], mid_y1)

    # ring taps, tied to VDD
    def ring_tap(y, bus_y):
        x0, x1 = outer[0] + 0.6, outer[2] - 0.6
        cell.rect("tap", x0, y, x1, y + TAP)
        cell.rect("nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
        middle = y + TAP / 2
        for cx in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
            cell.square("licon", cx, middle, 0.17)
        cell.rect("li", x0 + 0.04, middle - 0.085, x1 - 0.04, middle + 0.085)
        for end in (x0 + 0.3, x1 - 0.3):
            cell.square("mcon", end, middle, 0.17)
            lay.stub(end, middle - 0.145 if bus_y > middle else middle + 0.145, bus_y, "VDD")

    ring_tap(hy0 - DNW_MARGIN + 0.4, bottom.bus_y[("sd", "VDD")])
    ring_tap(hy1 + DNW_MARGIN - 0.4 - TAP, top.bus_y[("sd", "VDD")])

    # rows A1 and A2: PMOS mirrors in one n-well at VDD, the feeds split over both
    def pmos(upper):
        def share(number):
            return number // 2 if upper else number - number // 2
        feed = share(DEVICES["PF"][4])
        row_units = []
        if feed:
            row_units += unit("PF", "VDD", "IB", "M", fingers=feed)
        row_units += (units("P2", share(count("P2")), "VDD", "IB", "N")
                      + units("PB", share(count("PB")), "VDD", "IB", "IB")
                      + units("P2", share(count("P2")), "VDD", "IB", "N"))
        if feed:
            row_units += unit("PF", "VDD", "IB", "M", fingers=feed)
        return row_units

    # IB stays within these rows. Its diode bus spans the middle only, where
    # no split track reaches, and the gate bus of the lower row faces the
    # upper row's VDD track.
    sd_a1 = ["N", "VDD", "IB", "M"]
    sd_a2 = ["VDD", "N", "IB", "M"]
    nwell_below_y0 = 0.3 + len(sd_a1) * PITCH + 0.2 - 0.4
    y_a = max(outer[3] + 0.5, top.top + 0.5, dnw[3] + DNW_SPACE - nwell_below_y0)
    first = len(lay.buses)
    row_a1 = Row(lay, [{"units": pmos(False)}], sd_a1, ["IB"], y_a, tap=("n", "VDD"))
    row_a2 = Row(lay, [{"units": pmos(True)}], sd_a2, ["IB"], row_a1.top + 0.3, tap=("n", "VDD"))
    resolve(lay, first, "P", "N")
    row_a1.implants("psdm")
    implant_top = row_a2.implants("psdm")[3]
    cell.rect("nwell", min(row_a1.x_range[0], row_a2.x_range[0]) - 0.4, row_a1.tap_y[0] - 0.4,
              max(row_a1.x_range[1], row_a2.x_range[1]) + 0.4, implant_top + 0.6)

    # Every row owns the band from its lowest bus to its highest, and no two
    # bands may meet, because a bus of one row would short a bus of another.
    rows = [row_a2, row_a1, top, bottom, row_c]
    for upper_row, lower_row in zip(rows, rows[1:]):
        assert upper_row.y0 > lower_row.top, "rows overlap"

    # low-threshold implant
    for row in rows:
        for x0, y0, x1, y1, kind in row.diffs:
            if kind.endswith("_lvt"):
                cell.rect("lvtn", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # ------------------------------------------------------------------
    # Channels, trunks and capacitors
    # ------------------------------------------------------------------
    x_low = min(min(r.x_range[0] for r in rows), outer[0]) - 1.0
    x_high = max(max(r.x_range[1] for r in rows), outer[2]) + 1.0
    y_low = -0.5
    y_high = row_a2.top + 0.5

    # Each half's trunks on its own side, in mirrored order, VDD on both
    trunk_x = {}
    for side, edge, half in ((-1, x_low, "P"), (1, x_high, "N")):
        for i, net in enumerate([f"M{half}", f"BP{half}", f"T{half}", "VDD", f"N{half}"]):
            trunk_x.setdefault(net, []).append(edge + side * (TRUNK / 2 + i * TRUNK_PITCH))
    left_edge = min(min(xs) for xs in trunk_x.values()) - TRUNK / 2
    right_edge = max(max(xs) for xs in trunk_x.values()) + TRUNK / 2

    # capacitors: C1 above C2, half p on the left, half n on the right
    (c1w, c1l), (c2w, c2l) = MIMS["C1"], MIMS["C2"]
    centre_y = (y_low + y_high) / 2
    cap_w = max(c1w, c2w)
    straps = []
    landings = []
    for side, half in ((-1, "P"), (1, "N")):
        inner = left_edge - CAP_CLEAR if side < 0 else right_edge + CAP_CLEAR
        caps = [(f"N{half}", c1w, c1l, centre_y + 0.42, centre_y + 0.42 + c1l),
                (f"M{half}", c2w, c2l, centre_y - 0.42 - c2l, centre_y - 0.42)]
        for net, w, l, y0, y1 in caps:
            x0, x1 = sorted((inner, inner + side * w))
            cell.rect("capm", x0, y0, x1, y1)
            via_x = inner + side * 0.29
            for vy in spread(y0 + 0.5, y1 - 0.5, 0.2, 0.6):
                cell.square("via3", via_x, vy, 0.2)
            cell.rect("met4", via_x - 0.2, y0 + 0.3, via_x + 0.2, y1 - 0.3)
            strap_y = (y0 + y1) / 2
            trunk = trunk_x[net][0]
            cell.rect("met4", via_x, strap_y - 0.5, trunk - side * 0.3, strap_y + 0.5)
            cell.square("via3", trunk, strap_y, 0.2)
            straps.append((net, trunk, strap_y))

        # shared bottom plate at VSS, with a strip that takes the VSS buses
        plate_y0 = caps[1][3] - 0.14
        plate_y1 = caps[0][4] + 0.14
        plate_inner = inner - side * (0.14 + 1.0)
        plate_outer = inner + side * (cap_w + 0.14)
        cell.rect("met3", plate_inner, plate_y0, plate_outer, plate_y1)
        cell.rect("met3", plate_inner, min(plate_y0, y_low),
                  plate_inner + side * 0.7, max(plate_y1, y_high))
        landings.append(plate_inner + side * 0.35)

    # buses, extended to their trunks, to the plates for VSS and to the axis for IB
    spans = {}
    for net, y, x0, x1 in lay.buses:
        key = (net, round(y, 3))
        old = spans.get(key, (x0, x1))
        spans[key] = (min(old[0], x0), max(old[1], x1))
    hits = {(net, x): [y] for net, x, y in straps}
    for (net, y), (x0, x1) in spans.items():
        ends = {"VSS": landings, "IB": [0.0]}.get(net) or trunk_x[net]
        x0 = min([x0] + ends) - 0.2
        x1 = max([x1] + ends) + 0.2
        cell.rect("met2", x0, y - 0.16, x1, y + 0.16)
        for x in ends:
            cell.square("via2", x, y, 0.2)
            if net != "VSS":
                hits.setdefault((net, x), []).append(y)

    # trunks, the ports of the bottom edge with them; IB leaves at the top
    ports = {"BPP", "TP", "BPN", "TN", "VDD"}
    labelled = set()
    for (net, x), ys in hits.items():
        if net == "IB":
            ys = ys + [y_high]
        elif net in ports:
            ys = ys + [y_low]
        cell.rect("met3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
        if net in ports | {"IB"} and net not in labelled:
            cell.label(net, x, y_high if net == "IB" else y_low)
            labelled.add(net)
    cell.label("VSS", landings[0], y_low)
    return cell.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the fritone_biquad core.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/fritone_biquad.gds"))
    args = parser.parse_args()
    write_gds(draw(), args.out)

if __name__ == "__main__":
    main()
