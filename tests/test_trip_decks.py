import pytest

from conftest import ROOT
from test_datasheet_decks import simulate

STUDY = ROOT / "studies" / "comparator_sizing"
RESOLUTION_MV = 0.2 / 262144 * 1e3


@pytest.mark.parametrize("vos, first", [(1e-3, 0.5e-3), (-2e-3, 1e-3)])
def test_the_clocked_search_judges_the_evaluate_after_a_full_period(tmp_path, vos, first):
    """The stand-in's offset is vos + first before 20 ns and vos after, and the two decks tell them apart"""
    clocked, _ = simulate(STUDY / "trip_clocked.sp", tmp_path, vos=vos, vosfirst=first)
    assert clocked["offset_mv"] == [pytest.approx(vos * 1e3, abs=2 * RESOLUTION_MV)]
    from_dc, _ = simulate(STUDY / "trip.sp", tmp_path, vos=vos, vosfirst=first)
    assert from_dc["offset_mv"] == [pytest.approx((vos + first) * 1e3, abs=2 * RESOLUTION_MV)]


@pytest.mark.parametrize("vos, found", [(0.0995, True), (0.1005, False), (-0.0995, True), (-0.1005, False)])
def test_a_trip_point_just_inside_and_past_the_range(tmp_path, vos, found):
    clocked, printed = simulate(STUDY / "trip_clocked.sp", tmp_path, vos=vos)
    assert ("offset_mv" in clocked) == found
    assert ("end of the search range" in printed) != found


def test_a_stand_in_that_never_decides_prints_no_figure(tmp_path):
    clocked, printed = simulate(STUDY / "trip_clocked.sp", tmp_path, both=1)
    assert "offset_mv" not in clocked
    assert "18 evaluates without a valid decision" in printed
