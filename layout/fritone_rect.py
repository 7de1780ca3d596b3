#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fritone_rect.py  layout of the fritone_rect rectifier path
# ----------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

from devices import (CAP_CLEAR, DNW_MARGIN, DNW_SPACE, END, HOLE_MARGIN, LVT_GAP, PITCH, SHARED,
                     TAP, TRUNK, TRUNK_PITCH, UNIT_GAP, WELL_GAP, Layout, Row, snap, spread)

ROOT = Path(__file__).resolve().parent.parent
HVTP = (78, 44)
WELL_SPLIT = 3.5    # between two PMOS groups on n-wells of their own

# ----------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------

# Sizes in um. A device of W is drawn as `units` parallel units of
# `fingers` fingers each, which LVS merges back into one.
#             kind        W      L     count  units  fingers  drain   gate    source
DEVICES = {
    "XPB":   ("pfet",      1.0,  10.0,  5,     1,     1,       "IB",   "IB",   "VDD"),
    "XPRF":  ("pfet",      1.0,  10.0,  5,     1,     1,       "NREF", "IB",   "VDD"),
    "XPTH":  ("pfet",      1.0,  10.0,  5,     1,     1,       "NTH",  "IB",   "VDD"),
    "XPG":   ("pfet",      1.0,  10.0,  6,     1,     1,       "GB",   "IB",   "VDD"),
    "XPX":   ("pfet",      1.0,  10.0,  6,     1,     1,       "GX",   "IB",   "VDD"),
    "XPSR":  ("pfet",      1.0,  10.0,  1,     1,     1,       "SC",   "IB",   "VDD"),
    "XPBN":  ("pfet",      1.0,  10.0,  1,     1,     1,       "VBN",  "IB",   "VDD"),
    "XPA":   ("pfet",      1.0,  20.0,  1,     1,     1,       "GN",   "IB",   "VDD"),
    "XPAD":  ("pfet",      1.0,  20.0,  1,     1,     1,       "PA",   "PA",   "VDD"),
    "XPSP":  ("pfet",      1.0,  20.0,  1,     1,     1,       "BPP",  "PA",   "VDD"),
    "XPSN":  ("pfet",      1.0,  20.0,  1,     1,     1,       "BPN",  "PA",   "VDD"),
    "XPI":   ("pfet",      1.0,  20.0,  3,     1,     1,       "X1",   "PA",   "VDD"),
    "XCAN":  ("pfet",      1.0,  20.0,  15,    1,     1,       "Y",    "PA",   "VDD"),
    "XGC":   ("pfet",      2.0,   0.5,  1,     1,     1,       "GP",   "VSS",  "GB"),
    "XSLD":  ("pfet",      1.0,   4.0,  1,     1,     1,       "SL",   "SL",   "VDD"),
    "XSLO":  ("pfet",      1.0,   4.0,  1,     1,     1,       "X1",   "SL",   "VDD"),
    "XSGP":  ("pfet",      0.42,  0.5,  1,     1,     1,       "SG",   "READY", "SC"),
    "XWX":   ("pfet",      2.0,   0.5,  1,     1,     1,       "GN",   "READY", "GX"),
    "XMND":  ("pfet",     20.0,   4.0,  1,     2,     2,       "DN",   "DN",   "VDD"),
    "XMNO":  ("pfet",     20.0,   4.0,  1,     2,     2,       "RN1",  "DN",   "VDD"),
    "XMNC":  ("pfet",      4.0,   1.0,  1,     1,     1,       "RO",   "VBP",  "RN1"),
    "XMQD":  ("pfet",     20.0,   4.0,  1,     2,     2,       "DQ",   "DQ",   "VDD"),
    "XMQO":  ("pfet",     20.0,   4.0,  1,     2,     2,       "RQ1",  "DQ",   "VDD"),
    "XMQC":  ("pfet",      4.0,   1.0,  1,     1,     1,       "RO",   "VBP",  "RQ1"),
    "XBP":   ("pfet",      0.42, 10.0,  1,     1,     1,       "VBP",  "VBP",  "VDD"),
    "XKND":  ("pfet",      0.42,  0.5,  1,     1,     1,       "KN",   "KN",   "VDD"),
    "XKNO":  ("pfet",      0.42,  2.0,  1,     1,     1,       "SZ",   "KN",   "VDD"),
    "XIP":   ("pfet",      0.42,  0.15, 1,     1,     1,       "READYB", "READY", "VDD"),
    "XCP":   ("pfet_hvt",  0.42,  6.0,  1,     1,     1,       "X1",   "VSS",  "BPP"),
    "XCN":   ("pfet_hvt",  0.42,  6.0,  1,     1,     1,       "NI",   "VSS",  "BPN"),
    "XRP":   ("pfet_lvt", 25.0,   1.0,  1,     1,     5,       "GP",   "GP",   "GM"),
    "XFP":   ("pfet_lvt",  1.0,   1.0,  5,     1,     1,       "FP",   "GP",   "Y"),
    "XKP":   ("pfet_lvt",  1.0,   1.7,  2,     1,     1,       "KP",   "GP",   "Y"),
    "XRN":   ("nfet",    400.0,   1.0,  1,     1,     40,      "GN",   "GN",   "GM"),
    "XFN":   ("nfet",      1.0,   1.0,  5,     1,     1,       "FN",   "GN",   "Y"),
    "XKN":   ("nfet",      1.0,   1.7,  2,     1,     1,       "KN",   "GN",   "Y"),
    "XREF":  ("nfet",      1.0,   8.0,  4,     1,     1,       "NREF", "NREF", "VSS"),
    "XNA":   ("nfet",      1.0,   8.0,  4,     1,     1,       "PA",   "NREF", "VSS"),
    "XST":   ("nfet",      2.0,   8.0,  1,     1,     1,       "ST",   "NREF", "VSS"),
    "XBPS":  ("nfet",      1.0,   8.0,  2,     1,     1,       "VBP",  "NREF", "VSS"),
    "XNID":  ("nfet",      0.42, 10.0,  1,     1,     1,       "NI",   "NI",   "VSS"),
    "XNIO":  ("nfet",      0.42, 10.0,  1,     1,     1,       "X1",   "NI",   "VSS"),
    "XA1":   ("nfet_lvt",  0.42,  8.0,  1,     1,     1,       "X1",   "X1",   "VSS"),
    "XA1O":  ("nfet_lvt",  0.42,  8.0,  5,     1,     1,       "Y",    "X1",   "VSS"),
    "XSA":   ("nfet_lvt",  4.0,   1.0,  1,     2,     1,       "X1",   "SZ",   "ST"),
    "XSB":   ("nfet_lvt",  4.0,   1.0,  1,     2,     1,       "SL",   "SR",   "ST"),
    "XSCD":  ("nfet_lvt", 10.0,   1.0,  1,     1,     2,       "SC",   "SC",   "SR"),
    "XKPD":  ("nfet_lvt",  2.5,   0.5,  1,     1,     1,       "KP",   "KP",   "VSS"),
    "XKPO":  ("nfet_lvt",  0.42,  5.0,  1,     1,     1,       "SZ",   "KP",   "VSS"),
    "XSR":   ("nfet",      0.5,  20.0,  1,     1,     1,       "SR",   "SR",   "VSS"),
    "XSCL":  ("nfet",      4.0,   1.0,  1,     1,     1,       "VDD",  "SG",   "SZ"),
    "XSGN":  ("nfet",      0.42,  0.5,  1,     1,     1,       "SG",   "READY", "VSS"),
    "XMPD":  ("nfet_lvt", 20.0,   4.0,  1,     2,     2,       "DP",   "DP",   "VSS"),
    "XMPO":  ("nfet_lvt", 20.0,   4.0,  1,     2,     2,       "PC",   "DP",   "VSS"),
    "XBN1":  ("nfet_lvt", 20.0,   4.0,  1,     1,     4,       "BN1",  "BN1",  "VSS"),
    "XMPC":  ("nfet",      4.0,   1.0,  1,     1,     1,       "DQ",   "VBN",  "PC"),
    "XBN2":  ("nfet",      4.0,   1.0,  1,     1,     1,       "VBN",  "VBN",  "BN1"),
    "XCA":   ("nfet",      2.0,   2.0,  1,     1,     1,       "GP",   "Y",    "VSS"),
    "XGS":   ("nfet",      1.0,   0.5,  1,     1,     1,       "GB",   "READYB", "VSS"),
    "XWN":   ("nfet",      1.0,   0.15, 1,     1,     1,       "DN",   "READY", "FN"),
    "XWP":   ("nfet",      1.0,   0.15, 1,     1,     1,       "FP",   "READY", "DP"),
    "XIN":   ("nfet",      0.42,  0.15, 1,     1,     1,       "READYB", "READY", "VSS"),
    "XRST":  ("nfet",      0.42,  0.15, 1,     1,     1,       "VINT", "READYB", "VSS"),
    "XTD":   ("nfet_lvt",  2.0,  20.0,  8,     1,     1,       "NTH",  "NTH",  "VSS"),
    "XTO":   ("nfet_lvt",  2.0,  20.0,  2,     1,     1,       "ITH",  "NTH",  "VSS"),
}

#            net     w      l
MIMS = {
    "XCINT": ("VINT", 19.8,  19.8),
    "XCS":   ("SZ",   15.0,  15.0),
}

PORTS = ["VDD", "VSS", "BPP", "BPN", "READY", "RO", "ITH", "VINT", "IB"]
PROBES = ["X1", "Y", "GP", "SZ"]

# Spare tracks beside the buses of the amplifier's input, the conveyor's
# nodes and the servo's sense nodes, whose capacitance sets the band limit
# and the loops' phase.
QUIET = ["X1", "NI", "BPP", "BPN", "Y", "GN", "GP", "KN", "KP", "SZ"]

# Trunks from the devices outwards. The rows end on the right, so the signal
# nets are trunked there, and the capacitors sit on the left, away from X1.
LEFT = ["SZ", "VINT", "READY", "IB", "PA", "NREF", "NTH", "ITH", "VBP", "VBN", "GB", "GX",
        "SR", "SC", "SG", "BN1", "READYB", "RO", "VDD"]
RIGHT = ["", "X1", "", "NI", "", "BPN", "", "BPP", "", "Y", "", "GN", "", "GP", "", "GM", "FN",
         "FP", "KN", "KP", "SL", "ST", "DN", "DP", "DQ"]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Rows from the bottom up, each ending on the right at the same place. A
# name draws the next unit of that device, a name with a leading minus a
# shorted dummy of its size.
#          units                                                         tap    dummy
THRESHOLD = [(["-XTD", "XTD", "XTD", "XTO", "XTD", "XTD", "-XTD"],       None,  "VSS")]
REFERENCE = [(["-XREF", "XREF", "XNA", "XBPS", "XREF", "XNA", "XST", "XNA", "XREF", "XBPS",
               "XNA", "XREF", "-XREF"],                                   None,  "VSS")]
CONVEYOR = [(["-XMPD", "XMPD", "XMPO", "XMPO", "XMPD", "-XMPD", "XBN1"],  None,  "VSS"),
            (["XRST", "XIN", "XGS", "XMPC", "XBN2", "XWP", "XWN", "XCA"], None,  "VSS"),
            (["XKPD", "XKPO"],                                            None,  "VSS")]
STACK = [(["XRN"],                                                        "GM",  "GM"),
         (["XFN", "XFN", "XFN", "XFN", "XFN", "XKN", "XKN"],              "Y",   "Y")]
FOLLOWERS = [(["XPA", "XWX", "XGC"],                                      "VDD", "VDD"),
             (["XRP"],                                                    "GM",  "GM"),
             (["XKP", "XFP", "XFP", "XFP", "XFP", "XFP", "XKP"],          "Y",   "Y"),
             (["XKNO", "XKND"],                                           "VDD", "VDD")]
SERVO = [(["XSCL", "XSGN", "XSR"],                                       None,  "VSS"),
         (["XSCD", "-XSA", "XSA", "XSB", "XSB", "XSA", "-XSA"],           None,  "VSS")]
AMPLIFIER = [(["-XA1O", "XA1O", "XA1O", "XA1O", "XA1", "XA1O", "XA1O", "-XA1O"], None, "VSS"),
             (["-XNID", "XNID", "XNIO", "-XNID"],                         None,  "VSS")]
PINS = [(["XPSP"],                                                        "VDD", "VDD"),
        (["-XCP", "XCP", "-XCP"],                                         "BPP", "BPP"),
        (["-XCN", "XCN", "-XCN"],                                         "BPN", "BPN"),
        (["XPSN"],                                                        "VDD", "VDD")]
SMALL = [(["XIP", "XBP", "XSGP"],                                         None,  "VDD")]
MIRRORS = [(["-XMND", "XMND", "XMNO", "XMNO", "XMND", "-XMND"],           None,  "VDD"),
           (["XMNC", "XMQC"],                                             None,  "VDD"),
           (["-XMQD", "XMQD", "XMQO", "XMQO", "XMQD", "-XMQD"],           None,  "VDD")]


def round_robin(families):
    """Units of several families, one of each in turn."""
    queue = [[key] * DEVICES[key][3] for key in families]
    order = []
    while any(queue):
        for names in queue:
            if names:
                order.append(names.pop())
    return order


def chunks(names, number):
    size = -(-len(names) // number)
    return [names[i:i + size] for i in range(0, len(names), size)]


IB_UNITS = round_robin(["XPB", "XPTH", "XPRF", "XPG", "XPX", "XPSR", "XPBN"])
CANCEL = ["XCAN", "XCAN", "XPAD", "XCAN"] + ["XCAN"] * 12
FEEDS = [[(["-XPI", "XPI", "XPI", "XPI", "-XPI"], None, "VDD"), (["XSLD", "XSLO"], None, "VDD")]] \
    + [[(["-XPI"] + names + ["-XPI"], None, "VDD")] for names in chunks(CANCEL, 4)]


def pmos(names):
    return [(names, None, "VDD")]


# polarity, well and units of every row
FLOOR = [("n", "sub", THRESHOLD), ("n", "sub", THRESHOLD), ("n", "sub", REFERENCE),
         ("p", "vdd", MIRRORS), ("n", "sub", CONVEYOR), ("n", "dnw", STACK),
         ("p", "own", FOLLOWERS), ("n", "sub", SERVO), ("n", "sub", AMPLIFIER),
         ("p", "own", PINS)] \
    + [("p", "vdd", spec) for spec in FEEDS] + [("p", "vdd", SMALL)] \
    + [("p", "vdd", pmos(["-XPB"] + names + ["-XPB"])) for names in chunks(IB_UNITS, 3)]


class Units:
    """Hands out the units of the table in order and checks that all were drawn."""

    def __init__(self):
        self.drawn = {key: 0 for key in DEVICES}

    def __call__(self, name, dummy):
        key = name.lstrip("-")
        kind, w, l, number, units, fingers, drain, gate, source = DEVICES[key]
        if name.startswith("-"):
            drain = gate = source = dummy
        else:
            self.drawn[key] += 1
        return {"kind": kind, "w": w / (units * fingers), "l": l, "nf": fingers,
                "s": source, "g": gate, "d": drain}

    def check(self):
        for key, (*_, number, units, _fingers, _d, _g, _s) in DEVICES.items():
            assert self.drawn[key] == number * units, f"{key}: {self.drawn[key]} units drawn"


def nets(groups):
    """Source-drain and gate nets of a row, in order of first use."""
    sd, gate = [], []
    for group in groups:
        for unit in group["units"]:
            for net in (unit["s"], unit["d"]):
                if net not in sd:
                    sd.append(net)
            if unit["g"] not in gate:
                gate.append(unit["g"])
        if group.get("tap") and group["tap"][1] not in sd:
            sd.append(group["tap"][1])
    return sd, gate


def width(spec, gap):
    """Length of a row's units and group gaps, as Row lays them out."""
    total = 0.0
    for i, (names, _, _) in enumerate(spec):
        total += gap if i else 0.0
        for name in names:
            _, _, l, _, _, fingers, *_ = DEVICES[name.lstrip("-")]
            total += fingers * (l + SHARED) - SHARED + 2 * END + UNIT_GAP
    return total - UNIT_GAP


def dry(spec):
    """The groups of a row without drawing or counting them."""
    take = Units()
    groups = []
    for names, tap, dummy in spec:
        group = {"units": [take(name, dummy) for name in names]}
        if tap:
            group["tap"] = ("n", tap)
        groups.append(group)
    return groups


def quiet(names):
    """Bus order with a spare track on either side of every quiet net."""
    tracks = []
    for net in names:
        if net in QUIET:
            if tracks and tracks[-1] != "":
                tracks.append("")
            tracks += [net, ""]
        else:
            tracks.append(net)
    return tracks


def build_row(lay, take, spec, y0, well, gap, span, extra_sd=(), extra_gate=(), row_tap=None):
    groups = []
    for i, (names, tap, dummy) in enumerate(spec):
        group = {"units": [take(name, dummy) for name in names],
                 "gap": gap if i else span - width(spec, gap)}
        if tap:
            group["tap"] = (well, tap)
        groups.append(group)
    sd, gate = nets(groups)
    if row_tap and row_tap[1] not in sd:
        sd.append(row_tap[1])
    sd += [net for net in extra_sd if net not in sd]
    gate += [net for net in extra_gate if net not in gate]
    return Row(lay, groups, quiet(sd), quiet(gate), y0, tap=row_tap)


def mark(cell, row):
    """Threshold implants over the low- and high-threshold units."""
    for x0, y0, x1, y1, kind in row.diffs:
        if kind.endswith("_lvt"):
            cell.rect("lvtn", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        elif kind.endswith("_hvt"):
            cell.cell.add(gdstk.rectangle((snap(x0 - 0.2), snap(y0 - 0.2)),
                                          (snap(x1 + 0.2), snap(y1 + 0.2)),
                                          layer=HVTP[0], datatype=HVTP[1]))


def isolate(lay, row):
    """Deep n-well under the row's p-wells, ringed by n-well at VDD."""
    cell = lay.cell
    holes = []
    top = max(d[3] for d in row.diffs)
    for group in row.groups:
        x0, x1 = group["span"]
        holes.append((x0 - 0.6 - HOLE_MARGIN, row.tap_y[0] - HOLE_MARGIN,
                      x1 + 0.6 + HOLE_MARGIN, top + 0.6))
    hx0, hy0 = holes[0][0], holes[0][1]
    hx1, hy1 = holes[-1][2], holes[-1][3]
    dnw = (hx0 - DNW_MARGIN, hy0 - DNW_MARGIN, hx1 + DNW_MARGIN, hy1 + DNW_MARGIN)
    cell.rect("dnwell", *dnw)
    outer = (dnw[0] - 0.4, dnw[1] - 0.4, dnw[2] + 0.4, dnw[3] + 0.4)
    cell.rect("nwell", outer[0], outer[1], hx0, outer[3])
    cell.rect("nwell", hx1, outer[1], outer[2], outer[3])
    cell.rect("nwell", outer[0], outer[1], outer[2], hy0)
    cell.rect("nwell", outer[0], hy1, outer[2], outer[3])
    for left, right in zip(holes, holes[1:]):
        cell.rect("nwell", left[2], outer[1], right[0], outer[3])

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

    ring_tap(hy0 - DNW_MARGIN + 0.4, row.bus_y[("sd", "VDD")])
    ring_tap(hy1 + DNW_MARGIN - 0.4 - TAP, row.bus_y[("gate", "VDD")])
    return dnw, outer


def draw():
    lay = Layout("fritone_rect")
    cell = lay.cell
    take = Units()
    span = max(width(spec, WELL_SPLIT if well == "own" else WELL_GAP if well == "dnw" else LVT_GAP)
               for _, well, spec in FLOOR)

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------
    rows = []
    wells = []
    nwells = []
    y = 0.0
    for polarity, well, spec in FLOOR:
        implant = "nsdm" if polarity == "n" else "psdm"
        if well == "dnw":
            row = build_row(lay, take, spec, y, "p", WELL_GAP, span, extra_sd=["VDD"],
                            extra_gate=["VDD"])
            row.implants(implant)
            dnw, outer = isolate(lay, row)
            wells.append(dnw)
            top = max(row.top, outer[3])
        elif well == "own":
            below = 0.3 + len(quiet(nets(dry(spec))[0])) * PITCH + 0.2 - 0.4
            for dnw in wells:
                y = max(y, dnw[3] + DNW_SPACE - below)
            row = build_row(lay, take, spec, y, "n", WELL_SPLIT, span)
            implant_top = row.implants(implant)[3]
            for group in row.groups:
                x0, x1 = group["span"]
                cell.rect("nwell", x0 - 1.0, row.tap_y[0] - 0.4, x1 + 1.0, implant_top + 0.6)
            nwells.append((row.tap_y[0] - 0.4, implant_top + 0.6))
            top = row.top
        else:
            tap = ("p", "VSS") if polarity == "n" else ("n", "VDD")
            row = build_row(lay, take, spec, y, polarity, LVT_GAP, span, row_tap=tap)
            implant_top = row.implants(implant)[3]
            if polarity == "p":
                cell.rect("nwell", row.x_range[0] - 0.4, row.tap_y[0] - 0.4,
                          row.x_range[1] + 0.4, implant_top + 0.6)
                nwells.append((row.tap_y[0] - 0.4, implant_top + 0.6))
            top = row.top
        rows.append(row)
        y = top + 0.5
    take.check()
    for low, high in nwells:
        for dnw in wells:
            clear = low - dnw[3] >= DNW_SPACE or dnw[1] - high >= DNW_SPACE
            assert clear, "n-well too near the deep n-well"

    # Every row owns the band from its lowest bus to its highest, and no two
    # bands may meet, because a bus of one row would short a bus of another.
    for lower_row, upper_row in zip(rows, rows[1:]):
        assert upper_row.y0 > lower_row.top, "rows overlap"
    for row in rows:
        mark(cell, row)

    # ------------------------------------------------------------------
    # Trunks and capacitors
    # ------------------------------------------------------------------
    counts = {}
    for net, y_bus, _, _ in lay.buses:
        counts.setdefault(net, set()).add(round(y_bus, 3))
    trunked = {net for net, ys in counts.items() if len(ys) > 1} | set(PORTS) | set(PROBES)
    trunked.discard("VSS")
    missing = trunked - set(LEFT) - set(RIGHT)
    assert not missing, f"no trunk for {sorted(missing)}"

    x_low = min(row.x_range[0] for row in rows) - 1.0
    x_high = max(row.x_range[1] for row in rows) + 1.0
    y_low = -0.5
    y_high = rows[-1].top + 0.5
    trunk_x = {}
    for i, net in enumerate(LEFT):
        trunk_x[net] = x_low - TRUNK / 2 - i * TRUNK_PITCH
    for i, net in enumerate(RIGHT):
        if net:
            trunk_x[net] = x_high + TRUNK / 2 + i * TRUNK_PITCH
    left_edge = trunk_x[LEFT[-1]] - TRUNK / 2

    # C_int and the servo capacitor on one VSS plate, level with the servo
    inner = left_edge - CAP_CLEAR
    placed = [spec for _, _, spec in FLOOR]
    middle = (rows[placed.index(CONVEYOR)].y0 + rows[placed.index(SERVO)].top) / 2
    caps = []
    top_y = middle + (sum(MIMS[name][2] for name in MIMS) + 0.84) / 2
    for name in ("XCINT", "XCS"):
        net, w, l = MIMS[name]
        caps.append((net, w, l, top_y - l, top_y))
        top_y -= l + 0.84
    cap_w = max(c[1] for c in caps)
    straps = []
    for net, w, l, y0, y1 in caps:
        cell.rect("capm", inner - w, y0, inner, y1)
        via_x = inner - 0.29
        for vy in spread(y0 + 0.5, y1 - 0.5, 0.2, 0.6):
            cell.square("via3", via_x, vy, 0.2)
        cell.rect("met4", via_x - 0.2, y0 + 0.3, via_x + 0.2, y1 - 0.3)
        strap_y = (y0 + y1) / 2
        cell.rect("met4", via_x, strap_y - 0.5, trunk_x[net] + 0.3, strap_y + 0.5)
        cell.square("via3", trunk_x[net], strap_y, 0.2)
        straps.append((net, strap_y))
    plate_y0 = caps[-1][3] - 0.14
    plate_y1 = caps[0][4] + 0.14
    plate_inner = inner + 0.14 + 1.0
    cell.rect("met3", inner - cap_w - 0.14, plate_y0, plate_inner, plate_y1)
    cell.rect("met3", plate_inner - 0.7, min(plate_y0, y_low), plate_inner, max(plate_y1, y_high))
    landing = plate_inner - 0.35

    # buses, extended to their trunks and to the plate for VSS
    spans = {}
    for net, y_bus, x0, x1 in lay.buses:
        key = (net, round(y_bus, 3))
        old = spans.get(key, (x0, x1))
        spans[key] = (min(old[0], x0), max(old[1], x1))
    hits = {net: [y for strap_net, y in straps if strap_net == net] for net in trunk_x}
    for (net, y_bus), (x0, x1) in spans.items():
        if net == "VSS":
            ends = [landing]
        elif net in trunked:
            ends = [trunk_x[net]]
        else:
            ends = []
        x0 = min([x0] + ends) - 0.2
        x1 = max([x1] + ends) + 0.2
        cell.rect("met2", x0, y_bus - 0.16, x1, y_bus + 0.16)
        for x in ends:
            cell.square("via2", x, y_bus, 0.2)
        if net in trunked:
            hits[net].append(y_bus)

    for net, x in trunk_x.items():
        if net not in trunked:
            continue
        ys = hits[net] + ([y_low] if net in PORTS and net not in QUIET else [])
        cell.rect("met3", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
        cell.label(net, x, min(ys))
    cell.label("VSS", landing, y_low)
    return cell.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the fritone_rect rectifier path.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/fritone_rect.gds"))
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    x0y0, x1y1 = library.cells[0].bounding_box()
    print(f"{args.out}: {x1y1[0] - x0y0[0]:.2f} x {x1y1[1] - x0y0[1]:.2f} um")


if __name__ == "__main__":
    main()
