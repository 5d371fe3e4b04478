import os
from pathlib import Path

import pytest

from litos import runtimes
from litos.runtimes import RuntimesError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def plant(folder, rows):
    for bench, point, seconds in rows:
        run = folder / "spec" / bench / point
        run.mkdir(parents=True)
        (run / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
        (run / "run.log").write_text("")
        os.utime(run / "run.log.cmd", (1000, 1000))
        os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def case_rows():
    rows = []
    for line in (CASES / "runtimes.csv").read_text().split():
        bench, point, seconds = line.split(",")
        rows.append((bench, point, float(seconds)))
    return rows


def test_known_answer(tmp_path):
    plant(tmp_path, case_rows())
    rows, total = runtimes.table(runtimes.collect(tmp_path, CORNERS))
    assert [row[0] for row in rows] == ["reg", "drift", "startup"]
    bench, count, minutes, by_corner = rows[0]
    assert count == 3
    assert minutes == pytest.approx(650 / 60)
    assert by_corner == pytest.approx({"ss_cold": 390 / 60, "ss_hot": 260 / 60})
    assert rows[2][3] == pytest.approx({"ss_hot": 0.5})
    assert total == (5, pytest.approx(770 / 60))


def test_order_follows_time_not_input(tmp_path):
    plant(tmp_path, [("drift", "tt", 90.0), ("reg", "tt", 30.0)])
    rows, _ = runtimes.table(runtimes.collect(tmp_path, CORNERS))
    assert [row[0] for row in rows] == ["drift", "reg"]


def test_longest_corner_name_wins():
    assert runtimes.corner_of("ss_hot_iload_0.02", ["ss", "ss_hot"]) == "ss_hot"
    assert runtimes.corner_of("ss_iload_0.02", ["ss_hot", "ss"]) == "ss"


def test_markdown_lists_corners(tmp_path):
    plant(tmp_path, case_rows())
    text = runtimes.markdown(*runtimes.table(runtimes.collect(tmp_path, CORNERS)), CORNERS)
    assert "| Bench | Runs | CPU-min | tt | ss_cold | ss_hot |" in text
    assert "| reg | 3 | 10.8 |  | 6.5 | 4.3 |" in text
    assert text.splitlines()[-1].startswith("| total | 5 | 12.8 |")


def test_unknown_corner_fails(tmp_path):
    plant(tmp_path, [("reg", "fs_warm", 10.0)])
    with pytest.raises(RuntimesError, match="no known corner"):
        runtimes.collect(tmp_path, CORNERS)


def test_missing_command_file_fails(tmp_path):
    plant(tmp_path, [("reg", "tt", 10.0)])
    (tmp_path / "spec" / "reg" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(RuntimesError, match="run.log.cmd"):
        runtimes.collect(tmp_path, CORNERS)


def test_reversed_times_fail(tmp_path):
    plant(tmp_path, [("reg", "tt", -5.0)])
    with pytest.raises(RuntimesError, match="ends before"):
        runtimes.collect(tmp_path, CORNERS)


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(RuntimesError, match="no run.log"):
        runtimes.collect(tmp_path, CORNERS)
    with pytest.raises(RuntimesError, match="no spec"):
        runtimes.collect(tmp_path / "absent", CORNERS)
