from pathlib import Path

import pytest

from litos import wrdata
from litos.wrdata import WrdataError

CASES = Path(__file__).resolve().parent / "cases"


def test_real_known_answer():
    data = wrdata.read(CASES / "wrdata_real.txt")
    assert list(wrdata.column(data, "frequency")) == [1.0, 1e3, 1e6]
    assert list(wrdata.column(data, "loop_db")) == [104.0, 44.0, -20.0]
    assert list(wrdata.column(data, "LOOP_DEG")) == [-0.9, -91.0, -150.0]


def test_complex_known_answer():
    data = wrdata.read(CASES / "wrdata_complex.txt", complex=True)
    assert list(data["frequency"]) == [1.0, 1e3, 1e6]
    assert list(wrdata.column(data, "v(vout)")) == [-1e4 + 100j, -50 - 25j, 0.03 - 0.04j]
    assert list(wrdata.column(data, "v(sense)")) == [1, 1, 1]


def test_complex_read_as_real_fails():
    with pytest.raises(WrdataError, match="twice"):
        wrdata.read(CASES / "wrdata_complex.txt")


def test_real_read_as_complex_fails():
    with pytest.raises(WrdataError, match="complex pairs"):
        wrdata.read(CASES / "wrdata_no_imaginary.txt", complex=True)


def test_missing_column_fails():
    data = wrdata.read(CASES / "wrdata_real.txt")
    with pytest.raises(WrdataError, match="psrr_db"):
        wrdata.column(data, "psrr_db")


@pytest.mark.parametrize("name, complex, message", [
    ("wrdata_real_garbled.txt", False, ":2: 2 fields"),
    ("wrdata_complex_garbled.txt", True, ":3: unreadable"),
    ("wrdata_ragged.txt", False, ":3: 2 fields"),
])
def test_garbled_file_fails(name, complex, message):
    with pytest.raises(WrdataError, match=message):
        wrdata.read(CASES / name, complex=complex)


def test_scale_that_does_not_rise_fails():
    with pytest.raises(WrdataError, match="time does not rise"):
        wrdata.read(CASES / "wrdata_time_repeats.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")
