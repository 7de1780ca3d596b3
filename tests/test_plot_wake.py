# ----------------------------------------------------------------------
# test_plot_wake.py  demo plot names the simulated views
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_wake  # noqa: E402


def netlist(folder, name, first):
    (folder / name).write_text(first + "\n.subckt x a b\n.ends\n")


def test_extracted_blocks_named(tmp_path):
    netlist(tmp_path, "fritone_biquad.spice", "* fritone_biquad, extracted by Magic")
    netlist(tmp_path, "fritone_rect.spice", "* fritone_rect, extracted by Magic")
    netlist(tmp_path, "fritone_gm.schematic.spice", "* fritone_gm.spice")
    assert plot_wake.views(tmp_path) == "transistors, extracted fritone_biquad, fritone_rect"


def test_schematic_only(tmp_path):
    netlist(tmp_path, "fritone_biquad.schematic.spice", "* fritone_biquad.spice")
    assert plot_wake.views(tmp_path) == "schematic"


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(SystemExit):
        plot_wake.views(tmp_path / "absent")
