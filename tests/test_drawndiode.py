# ----------------------------------------------------------------------------
# test_drawndiode.py  reference diode set back to its drawn junction
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rivclamp import drawndiode
from rivclamp.corecompare import diode_node
from rivclamp.ngspice import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "C"))}


def test_tied_diode_gets_half_of_the_shared_diffusion_on_each_side():
    mended = lines_by_name(drawndiode.drawn_netlist((CASES / "tied_diode.spice").read_text()))
    assert mended["X2"] == ("X2 xref_diode xref_diode xref_diode VSS sky130_fd_pr__pfet_01v8 "
                            "ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5")


def test_other_devices_and_capacitors_are_kept():
    text = (CASES / "tied_diode.spice").read_text()
    before, after = lines_by_name(text), lines_by_name(drawndiode.drawn_netlist(text))
    for name in ("X0", "X1", "X3", "C0"):
        assert after[name] == before[name]


def test_netlist_without_the_diode_fails():
    text = (CASES / "tied_diode.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(BenchError):
        drawndiode.drawn_netlist(without)


def test_netlist_with_two_tied_diodes_fails():
    text = (CASES / "tied_diode.spice").read_text()
    second = next(line for line in text.splitlines() if line.startswith("X2 ")).replace("X2 ", "X9 ", 1)
    with pytest.raises(BenchError):
        drawndiode.drawn_netlist(text + second + "\n")


def test_diode_node_on_flat_and_hierarchical_netlists():
    flat = (CASES / "tied_diode.spice").read_text()
    assert diode_node(flat) == "xcore.xref_diode"
    hierarchical = (".subckt rivclamp_ref VREC VREF VBP READY VSS\n"
                    "XDD diode diode diode VSS sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58\n"
                    ".ends\n")
    assert diode_node(hierarchical) == "xcore.xref.diode"


def test_deck_body_drops_title_and_cell_includes():
    body = drawndiode.deck_body(Path(__file__).resolve().parent.parent / "benches" / "drift.sp")
    assert "cells/" not in body
    assert not body.startswith("* drift.sp")
