# ----------------------------------------------------------------------
# test_logic.py  reading the sequencer bench logs
# ----------------------------------------------------------------------
import shutil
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
def design(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl" / "fritone_seq.sv"
    rtl.parent.mkdir()
    monkeypatch.setattr(logic, "RTL", rtl)
    return rtl


def test_synthesis_gives_the_gates(design, tmp_path):
    shutil.copy(logic.ROOT / "rtl" / "fritone_seq.sv", design)
    netlist = logic.synthesise(tmp_path / "run")
    text = netlist.read_text()
    assert text.count("sky130_fd_sc_hd__dfrtp_1") == 2


def test_rtl_that_does_not_parse_fails(design, tmp_path):
    design.write_text("module fritone_seq (input logic clk32k\n")
    with pytest.raises(MeasureError, match="yosys exited"):
        logic.synthesise(tmp_path / "run")


def test_design_that_does_not_compile_fails(tmp_path):
    design = tmp_path / "fritone_seq.sv"
    design.write_text("module fritone_seq (input logic clk32k);\n  wire = ;\nendmodule\n")
    with pytest.raises(MeasureError, match="iverilog exited"):
        logic.run_bench(tmp_path, "fritone_seq_tb", design, "broken")
