from pathlib import Path

import pytest

from litos import plots

CASES = Path(__file__).resolve().parent / "cases"


def test_columns_known_answer():
    columns = plots.read_columns(CASES / "plots_loop_ok.txt")
    assert plots.column(columns, "frequency") == [1.0, 1e3, 1e6]
    assert plots.column(columns, "loop_db") == [104.0, 44.0, -20.0]
    assert plots.column(columns, "LOOP_DEG") == [-0.9, -91.0, -150.0]


def test_missing_column_fails():
    columns = plots.read_columns(CASES / "plots_loop_ok.txt")
    with pytest.raises(plots.PlotError):
        plots.column(columns, "psrr_db")


def test_garbled_file_fails():
    with pytest.raises(plots.PlotError):
        plots.read_columns(CASES / "plots_loop_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.txt")
