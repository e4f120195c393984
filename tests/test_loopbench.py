# ----------------------------------------------------------------------------
# test_loopbench.py  settled-state reading of the loop bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rivclamp import loopbench
from rivclamp.trimbench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_last_row_node_voltages():
    voltages = loopbench.node_voltages(CASES / "final_state.dat")

    # time and branch currents are left out, the last row is taken
    assert voltages == {"vrec": pytest.approx(2.02356), "xcore.vref": pytest.approx(0.77371)}


def test_nodeset_lines():
    lines = loopbench.nodeset_lines({"vrec": 2.02356, "xcore.vref": 0.77371}).splitlines()

    assert lines == [".nodeset v(vrec)=2.02356", ".nodeset v(xcore.vref)=0.77371"]


@pytest.mark.parametrize("name, message", [
    ("final_state_short.dat", "values in the last row"),
    ("empty.dat", "no data rows"),
])
def test_bad_state_file(name, message):
    with pytest.raises(BenchError, match=message):
        loopbench.node_voltages(CASES / name)
