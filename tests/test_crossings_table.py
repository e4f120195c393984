# ----------------------------------------------------------------------------
# test_crossings_table.py  crossing tables from run logs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def rows(text):
    """Crossing name to its cells, from a list-table."""
    result, name = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            name = line[len("   * - "):]
            result[name] = []
        elif line.startswith("     - ") or line == "     -":
            result[name].append(line[len("     - "):].strip())
    return result


def test_figures_of_a_finished_run():
    text, complete = table.table(CASES, "powerup")
    assert rows(text)["ss_hot"] == ["700.6", "686.6", "1.62", "572.34"]
    assert not complete


def test_two_values_kept_as_a_range_or_reduced():
    text, _ = table.table(CASES, "surge")
    assert rows(text)["ff_hot_weak"] == ["2.481", "2.048 to 2.048", "164.1 to 164.9", "0.70"]


def test_failed_command_is_shown():
    text, complete = table.table(CASES, "loop")
    assert rows(text)["ss_hot"][0].startswith("loop bench failed: 10ua")
    assert not complete


def test_missing_log_is_not_run():
    text, _ = table.table(CASES, "clamp")
    assert rows(text)["tt_passives_low"] == ["not run", "not run"]


def test_incomplete_folder_exits_one(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["table.py", str(CASES)])
    assert table.main() == 1


def test_bench_of_its_own_corner():
    text, complete = table.table(CASES, "slowstart")
    assert rows(text) == {"Crossing": ["shunt below 1.7 V (uA)", "V_rec at READY (V)", "V_rec at the end (V)"],
                          "tt_hot": ["0.0065 to 0.0101", "1.213 to 1.291", "1.9783 to 1.9784"]}
    assert complete


def test_other_benches_leave_out_that_corner():
    text, _ = table.table(CASES, "powerup")
    assert "tt_hot" not in rows(text)
    assert "ss_hot" in rows(text)
