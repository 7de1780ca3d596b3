# ----------------------------------------------------------------------
# test_netlist.py  devices found by their terminals
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from fritone.measure import MeasureError
from fritone.netlist import drain_current, mosfets, oriented

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "netlist_rect.spice").read_text()


def test_mosfets_skip_other_elements():
    names = [name for name, *_ in mosfets(TEXT, "fritone_rect")]
    assert names == ["xslo", "xsa", "xst", "xsb"]


def test_schematic_device_by_terminals():
    assert drain_current(TEXT, "fritone_rect", "xrect", "x1", "sz", "st") == \
        "@m.xrect.xsa.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_swapped_ends_change_the_sign():
    found = oriented(TEXT, "fritone_rect_drawn", "x1", "sz", "st")
    assert found == [("x0", "sky130_fd_pr__nfet_01v8_lvt", -1), ("x1", "sky130_fd_pr__nfet_01v8_lvt", 1)]
    assert drain_current(TEXT, "fritone_rect_drawn", "xrect", "x1", "sl", "vdd") == \
        "- @m.xrect.x2.msky130_fd_pr__pfet_01v8[id]"
    assert drain_current(TEXT, "fritone_rect_drawn", "xrect", "x1", "sz", "st") == \
        "- @m.xrect.x0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrect.x1.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_gate_is_not_a_drain():
    with pytest.raises(MeasureError):
        oriented(TEXT, "fritone_rect", "sz", "x1", "st")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        mosfets(TEXT, "fritone_gm")


def test_threshold_deck_reads_the_servo_by_terminals(tmp_path):
    from fritone import threshold
    probes = threshold.servo_probes(TEXT)
    assert probes["servo_tail"] == "@m.xrect.xst.msky130_fd_pr__nfet_01v8[id]"
    assert probes["servo_out"] == "@m.xrect.xslo.msky130_fd_pr__pfet_01v8[id]"
    with pytest.raises(MeasureError):
        threshold.servo_probes(TEXT.replace("XST ST NREF", "XST ST NBIAS"))
