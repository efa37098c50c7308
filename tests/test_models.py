import pytest

from lenta_sizer import models


def test_the_npn13g2_card_gives_the_emission_coefficient_and_its_slope():
    card = models.npn13g2(4)
    assert (card["nf"], card["tnf"], card["tnom"]) == (1.018, 0.00015, 27.0)


def test_card_expressions_follow_the_emitter_count():
    # is = 4.81E-17*(Nx*0.25)*vbic_is, ibcip = 2E-15*(Nx*0.25)**0.7
    assert models.npn13g2(1)["is"] == pytest.approx(4.81e-17 * 0.25, rel=1e-12)
    assert models.npn13g2(4)["is"] == pytest.approx(4.81e-17, rel=1e-12)
    assert models.npn13g2(1)["ibcip"] == pytest.approx(2e-15 * 0.25 ** 0.7, rel=1e-12)
    assert models.npn13g2(4)["csub"] == pytest.approx(2.3e-14 - 1.5e-15 * 4, rel=1e-12)


def test_the_hbt_corner_scales_the_saturation_current():
    assert models.npn13g2(4, "bcs")["is"] == pytest.approx(4.81e-17 * 1.26, rel=1e-12)
    assert models.npn13g2(4, "wcs")["is"] < models.npn13g2(4)["is"] < models.npn13g2(4, "bcs")["is"]


def test_rppd_and_cmim_at_their_corners():
    assert [models.rppd(corner)["rsh"] for corner in ("bcs", "typ", "wcs")] == [234.0, 260.0, 286.0]
    assert models.rppd()["tc1"] == 170e-6
    assert models.cmim() == pytest.approx(1.5e-15) and models.cmim("bcs") == pytest.approx(0.9 * 1.5e-15)


def test_the_mismatch_parameters_of_the_kit():
    assert models.mismatch() == {"hbt_area": 0.1, "nmos_vt": 0.007, "pmos_vt": 0.0045, "rppd_rsh": 0.015, "rppd_w": 0.01, "rppd_l": 0.01}


@pytest.mark.parametrize("expression, value", [("2*(3+1)", 8.0), ("'1E-15*(Nx*0.25)**0.7'", 1e-15), ("-Nx/4", -1.0)])
def test_expressions_are_evaluated(expression, value):
    assert models.evaluate(expression, {"Nx": 4}, "test") == pytest.approx(value)


@pytest.mark.parametrize("expression, words", [("Ny*2", "uses Ny"), ("__import__('os')", "can't be read"), ("2*(3", "can't be read"),
                                               ("'text'", "uses text")])
def test_a_garbled_expression_fails(expression, words):
    with pytest.raises(models.ModelError, match=words.replace("(", r"\(")):
        models.evaluate(expression, {"Nx": 4}, "test")


def test_a_missing_section_fails():
    with pytest.raises(models.ModelError, match="has no section res_nosuch"):
        models.rppd("nosuch")


def test_a_wrong_kit_fails():
    with pytest.raises(models.ModelError, match="'nokit' is not supported"):
        models.npn13g2(4, kit="nokit")


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.rppd()


def test_a_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="no such kit folder"):
        models.cmim()


def test_a_kit_folder_without_models_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="ngspice models of ihp-sg13g2 are not found"):
        models.cmim()
