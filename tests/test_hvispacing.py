# ----------------------------------------------------------------------------
# test_hvispacing.py  thick-oxide marker to thin diffusion and taps
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from rivclamp import hvispacing

CORE_GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "rivclamp_core.gds"


def tap_beside_marker(gap_um, tap_under_marker=False):
    """An hvi box and a 0.29 um tap gap_um above its top edge, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*hvispacing.HVI)).insert(db.DBox(0, 0, 5, 2))
    cell.shapes(layout.layer(*hvispacing.TAP)).insert(db.DBox(1, 2 + gap_um, 4, 2.29 + gap_um))
    if tap_under_marker:
        cell.shapes(layout.layer(*hvispacing.DIFF)).insert(db.DBox(1, 0.5, 4, 1.5))
    return layout, cell


def test_tap_0_13_um_from_the_marker_is_a_miss():
    places, pieces = hvispacing.check_cell(*tap_beside_marker(0.13))
    assert places == [(2.5, 2.065)]
    assert pieces == 1


def test_tap_at_the_rule_passes():
    places, _ = hvispacing.check_cell(*tap_beside_marker(0.18))
    assert places == []


def test_diffusion_under_the_marker_is_not_judged():
    places, pieces = hvispacing.check_cell(*tap_beside_marker(0.18, tap_under_marker=True))
    assert places == []
    assert pieces == 1


def test_cell_without_marker_cannot_be_judged():
    layout, cell = tap_beside_marker(0.18)
    layout.clear_layer(layout.find_layer(*hvispacing.HVI))
    with pytest.raises(hvispacing.LayoutError):
        hvispacing.check_cell(layout, cell)


def test_missing_gds_cannot_be_judged(tmp_path):
    with pytest.raises(hvispacing.LayoutError):
        hvispacing.check_gds(tmp_path / "none.gds", "rivclamp_core")


def test_drawn_core_keeps_hvi_clear_of_thin_taps():
    # build/gds/rivclamp_core.gds is written by make all before make test
    places, pieces = hvispacing.check_gds(CORE_GDS, "rivclamp_core")
    assert pieces > 0
    assert places == []
