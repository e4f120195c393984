# ----------------------------------------------------------------------------
# test_trim.py  trim routine against sweeps with known answers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from rivclamp import trim

CASES = Path(__file__).resolve().parent / "cases"


# ============================================================================
# Known curves
# ============================================================================

@pytest.mark.parametrize("name", ["known_curve.dat", "known_curve_reversed.dat"])
def test_known_curve(name):
    vlim, code = trim.code_from_sweep(CASES / name)

    # 100 uA at 1.940 V; 60 mV low rounds to two steps of 25 mV up
    assert vlim == pytest.approx(1.940, abs=0.5e-3)
    assert code == 10


def test_known_curve_source_resistance():
    sweep = trim.read_sweep(CASES / "known_curve.dat")
    rsource = trim.value_at_current(sweep["vrec"], sweep["ishunt"], sweep["rsource"])

    # 1.940 V is the 29th point, where the table holds 1e5/29 ohm
    assert rsource == pytest.approx(1e5 / 29, rel=2e-3)


@pytest.mark.parametrize("name", ["double_crossing.dat", "double_crossing_reversed.dat"])
def test_lowest_crossing(name):
    sweep = trim.read_sweep(CASES / name)

    assert trim.limit_voltage(sweep["vrec"], sweep["ishunt"]) == pytest.approx(1.930, abs=1e-6)


def test_linear_interpolation_exact():
    assert trim.limit_voltage([1.9, 2.0], [0.0, 200e-6]) == pytest.approx(1.95, abs=1e-12)
    assert trim.limit_voltage([2.0, 1.9], [200e-6, 0.0]) == pytest.approx(1.95, abs=1e-12)


# ============================================================================
# Code arithmetic
# ============================================================================

@pytest.mark.parametrize("vlim, code", [
    (2.000, 8),
    (1.940, 10),
    (2.060, 6),
    (1.9874, 9),
    (1.9876, 8),
    (2.0126, 7),
    (1.825, 15),
    (1.800, 15),
    (1.700, 15),
    (2.200, 0),
    (2.400, 0),
])
def test_pick_code(vlim, code):
    assert trim.pick_code(vlim) == code


def test_pick_code_step_and_sign():
    # a factor of 2 in the step or a swapped sign moves the code
    assert trim.pick_code(1.940) == 10
    assert trim.pick_code(1.940, step=2 * trim.STEP_VOLTS) == 9
    assert trim.pick_code(1.940, step=trim.STEP_VOLTS / 2) == 13
    assert trim.pick_code(1.940, step=-trim.STEP_VOLTS) == 6


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "not a number"),
    ("short_row.dat", "fields"),
    ("no_ishunt.dat", "no column ishunt"),
    ("empty.dat", "empty"),
    ("missing.dat", "no such sweep file"),
])
def test_bad_sweep_file(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.code_from_sweep(CASES / name)


def test_curve_that_never_reaches_the_limit():
    with pytest.raises(trim.TrimError, match="never reaches"):
        trim.limit_voltage([1.8, 1.9, 2.0], [1e-6, 5e-6, 20e-6])


def test_curve_above_the_limit_from_its_start():
    with pytest.raises(trim.TrimError, match="already"):
        trim.limit_voltage([1.8, 1.9, 2.0], [150e-6, 200e-6, 400e-6])
