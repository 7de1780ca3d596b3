# ----------------------------------------------------------------------
# test_logic.py  reading the sequencer bench logs
# ----------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from fritone import logic
from fritone.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_counts_from_a_failing_log():
    text = (CASES / "logic_bench.log").read_text()
    assert logic.read_counts(text, "failures") == (20214, 2)


def test_count_of_another_bench_is_missing():
    text = (CASES / "logic_bench.log").read_text()
    with pytest.raises(MeasureError, match="no unknown_outputs"):
        logic.read_counts(text, "unknown_outputs")


def test_garbled_count_fails():
    text = (CASES / "logic_reset_garbled.log").read_text()
    with pytest.raises(MeasureError, match="unreadable"):
        logic.read_counts(text, "unknown_outputs")


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        logic.read_counts("", "failures")


def test_repeated_count_fails():
    with pytest.raises(MeasureError, match="twice"):
        logic.read_counts("checks = 4\nfailures = 0\nfailures = 1\n", "failures")


def test_bench_without_checks_fails():
    with pytest.raises(MeasureError, match="no check"):
        logic.read_counts("checks = 0\nfailures = 0\n", "failures")


@pytest.fixture
def sources(tmp_path, monkeypatch):
    rtl = tmp_path / "fritone_seq.sv"
    gates = tmp_path / "fritone_seq.v"
    rtl.write_text("module fritone_seq; endmodule\n")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "GATES", gates)
    monkeypatch.setattr(logic, "GATE_SOURCES", (rtl,))
    return rtl, gates


def test_missing_netlist_fails(sources):
    with pytest.raises(MeasureError, match="missing"):
        logic.gate_netlist()


def test_stale_netlist_fails(sources):
    rtl, gates = sources
    gates.write_text("module fritone_seq; endmodule\n")
    os.utime(gates, (1000, 1000))
    os.utime(rtl, (2000, 2000))
    with pytest.raises(MeasureError, match="older"):
        logic.gate_netlist()


def test_fresh_netlist_is_used(sources):
    rtl, gates = sources
    gates.write_text("module fritone_seq; endmodule\n")
    os.utime(rtl, (1000, 1000))
    os.utime(gates, (2000, 2000))
    assert logic.gate_netlist() == gates
