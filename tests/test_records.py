# ----------------------------------------------------------------------------
# test_records.py  records writer against logs with known contents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from rivclamp import records

NAMES = ("vlim_code0", "vlim_code15")


def run_log(tmp_path, text, corner="tt", temperature=27):
    folder = tmp_path / "runs" / "spec" / "codes" / f"{corner}_temp_{float(temperature):.1f}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path / "runs"


# ============================================================================
# Logs
# ============================================================================

def test_figures_of_a_run(tmp_path):
    runs = run_log(tmp_path, "vlim_code0 = 1.798070\nnote: not a figure\nvlim_code15 = 2.179180\n")
    values, failure = records.run_figures(runs, "codes", "tt", 27, NAMES)

    assert failure is None
    assert values == {"vlim_code0": 1.79807, "vlim_code15": 2.17918}


def test_failed_run_is_a_recorded_miss(tmp_path):
    runs = run_log(tmp_path, "codes bench failed: code15: shunt current 9.2e-05 A misses 100 uA\n")
    values, failure = records.run_figures(runs, "codes", "tt", 27, NAMES)

    assert values is None
    assert failure.startswith("codes bench failed: code15")


@pytest.mark.parametrize("text", [
    "vlim_code0 = 1.798070\n",
    "vlim_code0 = 1.79x\nvlim_code15 = 2.179180\n",
    "",
])
def test_incomplete_run_fails(tmp_path, text):
    runs = run_log(tmp_path, text)
    with pytest.raises(records.RecordError):
        records.run_figures(runs, "codes", "tt", 27, NAMES)


def test_missing_run_fails(tmp_path):
    runs = run_log(tmp_path, "vlim_code0 = 1.8\nvlim_code15 = 2.2\n", temperature=70)
    with pytest.raises(records.RecordError, match="no such log"):
        records.run_figures(runs, "codes", "tt", -20, NAMES)


def test_printed_units_are_undone():
    printed = {"vlim": 1.9999, "step": 25.66, "slope": 56.6, "knee": 0.02, "iq": 82.3, "iq_exponent": 3.16}
    parameters = records.fitted(printed)

    assert parameters.step == pytest.approx(25.66e-3)
    assert parameters.knee == pytest.approx(20e-6)
    assert parameters.iq == pytest.approx(82.3e-9)
    assert parameters.vlim == 1.9999


# ============================================================================
# Field cells
# ============================================================================

SOURCE = np.linspace(0, 5, 501)


@pytest.mark.parametrize("vrec, ishunt, text, passed", [
    (2.010, 1e-3, "2.010", True),
    (2.100, 1e-3, "2.100 (fails)", False),
    (1.900, 1e-4, "1.900 (fails)", False),
    (2.000, 3e-3, "2.000 (beyond 2 mA)", True),
    (1.500, 1e-9, "1.500", True),
])
def test_field_cell(vrec, ishunt, text, passed):
    vrec_column = np.full(SOURCE.size, vrec)
    shunt_column = np.full(SOURCE.size, ishunt)

    assert records.field_cell(SOURCE, vrec_column, shunt_column, 3.0) == (text, passed)


def test_field_cell_needs_the_point():
    with pytest.raises(records.RecordError):
        records.field_cell(SOURCE, SOURCE, SOURCE, 3.005)
