from pathlib import Path

import pytest

from litos import corners

CASES = Path(__file__).resolve().parent / "cases"


def test_corners_of_the_limits_file():
    table = corners.load()
    assert list(table) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert table["tt"] == {"vin": 3.3, "temp": 27.0, "vlogic": 1.2,
                           "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"}
    assert table["ss_cold"] == {"vin": 2.7, "temp": -40.0, "vlogic": 1.08,
                                "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"}
    assert table["ss_hot"] == {"vin": 2.7, "temp": 125.0, "vlogic": 1.08,
                               "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"}
    assert table["ff_hot"] == {"vin": 3.6, "temp": 125.0, "vlogic": 1.32,
                               "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"}


@pytest.mark.parametrize("name, words", [
    ("corners_missing.toml", "cannot read"),
    ("corners_garbled.toml", "cannot read"),
    ("corners_incomplete.toml", "incomplete"),
    ("sweep_litos.toml", "no [[corner]]"),
])
def test_corners_refuse(name, words):
    with pytest.raises(corners.CornerError, match=words.replace("[", r"\[").replace("]", r"\]")):
        corners.load(CASES / name)
