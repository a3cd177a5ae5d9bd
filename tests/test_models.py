# --------------------------------------------------------------------------
# test_models.py
# Readers of the kit's rppd and cap_cmim model files
# --------------------------------------------------------------------------

import pytest

from sunweave import models
from sunweave.checks.figures import CheckError
from sunweave.kit import Kit

from conftest import CASES


def kit_root():
    return Kit().root


def model_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


# --------------------------------------------------------------------------
# rppd
# --------------------------------------------------------------------------

def test_model_values_come_from_the_kit():
    model = models.read_model(kit_root())
    assert model["width_offset"] == pytest.approx(0.006) and model["xw"] == pytest.approx(0.006)
    assert model["head"] == pytest.approx(35) and model["tnom"] == 27
    assert (model["smm_rsh"], model["smm_w"], model["smm_l"]) == (1.5, 0.01, 0.01)
    assert models.read_sheet_resistance(kit_root() / models.RES_CORNERS, "res_bcs") == 234

# --------------------------------------------------------------------------
# cap_cmim
# --------------------------------------------------------------------------

def test_model_values_of_the_kit():
    assert models.read_area_capacitance(model_folder(), "cap_typ") == pytest.approx(1.5e-15)
    assert models.read_area_capacitance(model_folder(), "cap_bcs") == pytest.approx(0.9 * 1.5e-15)
    assert models.read_area_capacitance(model_folder(), "cap_wcs") == pytest.approx(1.1 * 1.5e-15)
    assert models.read_core_model(model_folder()) == pytest.approx((40e-18, 1e-6))
    assert models.read_mismatch(model_folder()) == pytest.approx((0.01, 1e12))


@pytest.mark.parametrize("read, message", [
    (lambda folder: models.read_area_capacitance(folder, "cap_typ"), "which is no arithmetic of numbers"),
    (lambda folder: models.read_area_capacitance(folder, "cap_wcs"), "has 0 sections cap_wcs"),
    (lambda folder: models.read_core_model(folder), "has no CJSW"),
    (lambda folder: models.read_mismatch(folder), "in a form other than agauss"),
])
def test_garbled_model_file_fails(read, message):
    with pytest.raises(CheckError, match=message) as error:
        read(CASES / "bank_models_garbled")
    assert "\n" not in str(error.value)
