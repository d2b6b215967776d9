import pytest

from arcus_cells import kit


def test_vth0_sigma_of_a_square_micron():
    """3.356 mV um times (0.064 + 0.992)(0.245 + 0.965)(0.056 + 0.999) at 1 um by 1 um"""
    assert kit.vth0_sigma("nfet", 1.0, 1.0) == pytest.approx(3.356e-3 * 1.056 * 1.21 * 1.055, rel=1e-9)


@pytest.mark.parametrize("w, l, factor", [(1.0, 0.5, 1.12 * 1.21 * 1.111), (0.5, 1.0, 1.056 * 1.455 * 1.111)])
def test_equal_areas_in_both_orders(w, l, factor):
    """One area of 0.5 um2, with the factor's 1/w term weighing more than its 1/l term"""
    assert kit.vth0_sigma("nfet", w, l) == pytest.approx(3.356e-3 / 0.5 ** 0.5 * factor, rel=1e-9)


def test_pfet_is_refused():
    with pytest.raises(ValueError, match="three-term geometry factor"):
        kit.vth0_sigma("pfet", 1.0, 1.0)


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        kit.vth0_sigma("nfet", 1.0, 1.0)
