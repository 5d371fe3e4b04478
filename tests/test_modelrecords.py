import math
from pathlib import Path

import numpy as np
import pytest

from litos import modelfit, modelrecords, wrdata
from litos.modelrecords import RecordError
from litos.wrdata import WrdataError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(0, 8, 321)


def write_wrdata(path, frequency, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    lines = [f" frequency {names}"]
    for index, value in enumerate(frequency):
        parts = " ".join(f"{column[index].real:.10e} {column[index].imag:.10e}" for column in columns.values())
        lines.append(f" {value:.10e} {parts}")
    path.write_text("\n".join(lines) + "\n")


def full_params():
    return {name: 1.0 + index for index, name in enumerate(modelrecords.NAMES)}


def ideal_search(offsets, lsb):
    # largest code that leaves the offset positive, as the search settles in the model
    codes, residuals = [], []
    for offset in offsets:
        code = int(np.clip(math.floor(15.5 + offset / lsb), 0, 31))
        codes.append(code)
        residuals.append(offset - (code - 15.5) * lsb)
    return codes, residuals


# parameter file

def test_params_round_trip(tmp_path):
    params = full_params()
    params["itrim"] = 2.5783e-7
    modelfit.write_params(tmp_path / "model_params.sp", params)
    assert modelrecords.read_params(tmp_path / "model_params.sp") == pytest.approx(params, rel=1e-8)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such parameter file"):
        modelrecords.read_params(tmp_path / "model_params.sp")


def test_garbled_params_file_fails():
    with pytest.raises(RecordError, match="unreadable value of gm1"):
        modelrecords.read_params(CASES / "modelrecords_params_garbled.sp")


def test_params_file_without_a_name_fails(tmp_path):
    params = full_params()
    del params["vth"]
    modelfit.write_params(tmp_path / "model_params.sp", params)
    with pytest.raises(RecordError, match="no vth"):
        modelrecords.read_params(tmp_path / "model_params.sp")


def test_repeated_param_fails(tmp_path):
    path = tmp_path / "model_params.sp"
    modelfit.write_params(path, full_params())
    path.write_text(path.read_text() + ".param gm1=5e-4\n")
    with pytest.raises(RecordError, match="twice"):
        modelrecords.read_params(path)


def test_setting_replaces_one_value():
    params = modelrecords.apply_settings(full_params(), ["itrim=2.5e-7"])
    assert params["itrim"] == 2.5e-7
    assert params["gm1"] == full_params()["gm1"]
    with pytest.raises(RecordError):
        modelrecords.apply_settings(full_params(), ["itrm=2.5e-7"])
    with pytest.raises(RecordError):
        modelrecords.apply_settings(full_params(), ["itrim=fast"])


def test_lsb_known_answer():
    assert modelrecords.lsb_mv({"itrim": 2.5e-7, "gm1": 5e-4}) == pytest.approx(0.5, rel=1e-9)


# trim code

def test_code_from_bits_msb_first():
    assert modelrecords.code_from_bits([1.2, 0, 0, 1.2, 1.2], 1.2) == 19
    assert modelrecords.code_from_bits([1.2, 1.2, 0, 0, 1.2], 1.2) == 25
    assert modelrecords.code_from_bits([0.01, 0, 1.19, 0, 0], 1.2) == 4


def test_undefined_bit_fails():
    with pytest.raises(RecordError, match="neither"):
        modelrecords.code_from_bits([1.2, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(RecordError, match="neither"):
        modelrecords.code_from_bits([1.2, float("nan"), 0, 0, 0], 1.2)
    with pytest.raises(RecordError, match="5"):
        modelrecords.code_from_bits([1.2, 0, 0, 0], 1.2)


# counts

def test_ideal_search_counts_nothing():
    offsets = np.arange(-15, 15.01, 0.25)
    codes, residuals = ideal_search(offsets, 0.5)
    assert modelrecords.counts(offsets, codes, residuals, 0.5) == (0, 0)


def test_residual_over_one_lsb_counts_inside_only():
    offsets = [-10.0, -2.0, 0.0, 2.0, 10.0]
    codes, residuals = ideal_search(offsets, 0.5)
    residuals[3] = 0.6
    assert modelrecords.counts(offsets, codes, residuals, 0.5) == (1, 0)
    residuals[3] = -0.6
    assert modelrecords.counts(offsets, codes, residuals, 0.5) == (1, 0)

    # beyond the range a large residual is expected
    residuals[3] = 0.1
    assert abs(residuals[4]) > 2
    assert modelrecords.counts(offsets, codes, residuals, 0.5) == (0, 0)


def test_code_off_the_end_beyond_range():
    offsets = [-10.0, 0.0, 10.0]
    codes, residuals = ideal_search(offsets, 0.5)
    assert codes == [0, 15, 31]
    assert modelrecords.counts(offsets, [0, 15, 30], residuals, 0.5) == (0, 1)
    assert modelrecords.counts(offsets, [1, 15, 31], residuals, 0.5) == (0, 1)

    # the wrong end is a miss too
    assert modelrecords.counts(offsets, [31, 15, 0], residuals, 0.5) == (0, 2)


def test_counts_refuse_bad_input():
    with pytest.raises(RecordError):
        modelrecords.counts([0.0, 1.0], [15], [0.1, 0.2], 0.5)
    with pytest.raises(RecordError):
        modelrecords.counts([], [], [], 0.5)
    with pytest.raises(RecordError):
        modelrecords.counts([0.0], [15], [0.1], 0.0)
    with pytest.raises(RecordError):
        modelrecords.counts([0.0], [15], [float("nan")], 0.5)


def test_worst_residual_in_both_orders():
    assert modelrecords.worst_residual([1.0, 2.0], [0.2, -0.4], 0.5) == (2.0, -0.4)
    assert modelrecords.worst_residual([2.0, 1.0], [-0.4, 0.2], 0.5) == (2.0, -0.4)

    # an offset beyond the range is not a candidate
    assert modelrecords.worst_residual([1.0, 12.0], [0.2, 4.0], 0.5) == (1.0, 0.2)
    with pytest.raises(RecordError):
        modelrecords.worst_residual([12.0], [4.0], 0.5)


def test_lowest_margin_in_both_orders():
    assert modelrecords.lowest_margin({"1ma": (60.3, 7e4), "20ma": (73.7, 3e5)}) == ("1ma", 60.3)
    assert modelrecords.lowest_margin({"20ma": (73.7, 3e5), "1ma": (60.3, 7e4)}) == ("1ma", 60.3)
    with pytest.raises(RecordError):
        modelrecords.lowest_margin({})
    with pytest.raises(RecordError):
        modelrecords.lowest_margin({"1ma": (float("nan"), 7e4)})


# ac data

def test_psrr_known_answer(tmp_path):
    # ripple of 1e-3 at low frequency, rising 20 dB a decade above 10 khz
    ripple = 1e-3 * (1 + 1j * FREQUENCY / 1e4)
    write_wrdata(tmp_path / "psrr.txt", FREQUENCY, {"v(vout)": ripple})
    data = wrdata.read(tmp_path / "psrr.txt", complex=True)
    rejection = modelrecords.psrr_db(data)
    assert modelrecords.value_at(data["frequency"], rejection, 1e3) == pytest.approx(59.96, abs=0.05)
    assert modelrecords.value_at(data["frequency"], rejection, 1e6) == pytest.approx(20.0, abs=0.05)


def test_value_outside_sweep_fails():
    with pytest.raises(RecordError, match="outside"):
        modelrecords.value_at([10.0, 1e3], [60.0, 50.0], 1e5)


def test_psrr_without_vout_fails(tmp_path):
    write_wrdata(tmp_path / "psrr.txt", FREQUENCY, {"v(sense)": np.ones(len(FREQUENCY), dtype=complex)})
    with pytest.raises(WrdataError, match="v\\(vout\\)"):
        modelrecords.psrr_db(wrdata.read(tmp_path / "psrr.txt", complex=True))


def test_loop_sign_and_margin(tmp_path):
    # two poles, 100 hz and 1 mhz, gain 1e4: margin from |L| = 1 solved by hand
    s = 2j * math.pi * FREQUENCY
    loop = 1e4 / ((1 + s / (2 * math.pi * 100)) * (1 + s / (2 * math.pi * 1e6)))
    write_wrdata(tmp_path / "loop.txt", FREQUENCY, {"v(vout)": -loop, "v(sense)": np.ones_like(loop)})
    data = wrdata.read(tmp_path / "loop.txt", complex=True)
    margin, crossover = modelfit.phase_margin(data["frequency"], modelrecords.loop_gain(data))
    b = 1 / 100**2 + 1 / 1e6**2
    a = 1 / (100 * 1e6) ** 2
    expected = math.sqrt((-b + math.sqrt(b * b + 4 * a * (1e8 - 1))) / (2 * a))
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 100) + math.atan(expected / 1e6)),
                                   abs=0.2)
