# ----------------------------------------------------------------------------
# test_ngspice.py  ngspice runner, point parser and servo source
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rivclamp import ngspice

CASES = Path(__file__).resolve().parent / "cases"

DIVIDER = """* divider with a known answer
Vin  in  0  1
R1   in  mid  1k
R2   mid 0    3k
.control
{extra}
op
echo "point vmid = $&v(mid)"
echo "point iin = $&i(vin)"
.endc
.end
"""


# ============================================================================
# Runs
# ============================================================================

def test_divider_known_answer(tmp_path):
    log = ngspice.simulate(tmp_path, "divider", DIVIDER.format(extra=""))
    values = ngspice.points(log)

    # 3/4 of the input, and 0.25 mA flowing out of the source's plus node
    assert values["vmid"] == pytest.approx(0.75, rel=1e-6)
    assert values["iin"] == pytest.approx(-0.25e-3, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_failed_measure_fails_the_run(tmp_path):
    deck = DIVIDER.format(extra="dc Vin 0 1 0.5\nmeas dc never when v(mid)=5")
    with pytest.raises(ngspice.BenchError, match="never"):
        ngspice.simulate(tmp_path, "divider", deck)


def test_listed_measure_may_fail(tmp_path):
    deck = DIVIDER.format(extra="dc Vin 0 1 0.5\nmeas dc never when v(mid)=5")
    log = ngspice.simulate(tmp_path, "divider", deck, may_fail=("never",))

    assert ngspice.points(log)["vmid"] == pytest.approx(0.75, rel=1e-6)


def test_broken_deck_fails(tmp_path):
    # ngspice only warns about the unreadable resistor and runs on
    with pytest.raises(ngspice.BenchError, match="not a valid"):
        ngspice.simulate(tmp_path, "broken", "* broken\nR1 a\n.control\nop\n.endc\n.end\n")


# ============================================================================
# Printed points
# ============================================================================

def test_points_known_log():
    log = "Circuit: x\npoint vrec = 2.0125\nnoise\npoint ishunt = 1.0e-04\npointless = 3\n"

    assert ngspice.points(log) == {"vrec": 2.0125, "ishunt": 1e-4}


@pytest.mark.parametrize("line", ["point vrec = ", "point vrec = 2.0x", "point vrec 2.0", "point  = 2.0"])
def test_points_garbled(line):
    with pytest.raises(ngspice.BenchError, match="unreadable"):
        ngspice.points(f"point ishunt = 1e-4\n{line}\n")


def test_servo_source_target():
    text = ngspice.servo_source("0 0 1u 100u")

    assert "pwl(0 0 1u 100u)" in text
    assert f".include {ngspice.RECTIFIER}" in text
    assert ngspice.RECTIFIER.is_file()


# ============================================================================
# Settled state
# ============================================================================

def test_last_row_node_voltages():
    voltages = ngspice.node_voltages(CASES / "final_state.dat")

    # time and branch currents are left out, the last row is taken
    assert voltages == {"vrec": pytest.approx(2.02356), "xcore.vref": pytest.approx(0.77371)}


@pytest.mark.parametrize("name, message", [
    ("final_state_short.dat", "values in the last row"),
    ("empty.dat", "no data rows"),
])
def test_bad_state_file(name, message):
    with pytest.raises(ngspice.BenchError, match=message):
        ngspice.node_voltages(CASES / name)
