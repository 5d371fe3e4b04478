import csv
import shutil
import struct
import sys
from pathlib import Path

import pytest

from litos import gmid, sweep
from litos.subckt_params import read_params

CASES = Path(__file__).resolve().parent / "cases"
FAKE = (sys.executable, str(CASES / "sweep_fake_signoff.py"))


def record(value, corner, load, margin, crossover=300.0, point=None):
    return {"value": value, "corner": corner, "iload": load, "point": point or f"{corner} iload={load}",
            "pm_deg": margin, "fc_khz": crossover}


# reading signoff sim

def test_parse_known_output():
    points = sweep.parse_sim((CASES / "sweep_sim_ok.txt").read_text())
    assert points == {
        "ss_cold esr=0.01 iload=0.02": {"pm_deg": 58.312, "fc_khz": 412.7},
        "ss_cold esr=0.1 iload=0.02": {"pm_deg": 61.07, "fc_khz": 409.95},
    }


def test_parse_point():
    assert sweep.parse_point("ss_cold esr=0.01 iload=0.02") == ("ss_cold", {"esr": 0.01, "iload": 0.02})
    assert sweep.parse_point("ff_hot iload=20m") == ("ff_hot", {"iload": 0.02})


def test_missing_figure_fails():
    with pytest.raises(sweep.SweepError, match="printed no fc_khz"):
        sweep.parse_sim((CASES / "sweep_sim_missing.txt").read_text())


def test_figure_without_value_fails():
    with pytest.raises(sweep.SweepError, match="pm_deg=none is not one number"):
        sweep.parse_sim((CASES / "sweep_sim_garbled.txt").read_text())


@pytest.mark.parametrize("value", ["49.5..52.25", "5B.3", "inf", "nan", ""])
def test_garbled_number_fails(value):
    text = f"loop tt iload=0.001: fc_khz=88.3, pm_deg={value}\n"
    with pytest.raises(sweep.SweepError):
        sweep.parse_sim(text)


def test_failed_run_fails():
    with pytest.raises(sweep.SweepError, match="failed: ngspice: Error"):
        sweep.parse_sim((CASES / "sweep_sim_failed.txt").read_text())


def test_unmeasured_row_fails():
    text = "row phase_margin, not measured: there is no [[bench]] named loop yet\n"
    with pytest.raises(sweep.SweepError, match="not measured"):
        sweep.parse_sim(text)


def test_no_bench_line_fails():
    with pytest.raises(sweep.SweepError, match="no line of bench loop"):
        sweep.parse_sim("SIGNOFF ERROR: there is no bench loop; there are: psrr\n")


def test_other_benches_are_ignored():
    text = "psrr tt iload=0.02: psrr_1k_db=61.2\nloop tt iload=0.02: pm_deg=60, fc_khz=400\n"
    assert sweep.parse_sim(text) == {"tt iload=0.02": {"pm_deg": 60.0, "fc_khz": 400.0}}


def test_point_printed_twice_fails():
    line = "loop tt iload=0.02: pm_deg=60, fc_khz=400\n"
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.parse_sim(line * 2)


# configuration

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for name in ("spice", "benches", "signoff", "rtl"):
        (root / name).mkdir(parents=True)
    shutil.copy(CASES / "size_params.sp", root / "spice" / "litos_pass.sp")
    shutil.copy(CASES / "sweep_litos.toml", root / "signoff" / "litos.toml")
    shutil.copy(CASES / "sweep_limits.toml", root / "signoff" / "sweep_limits.toml")
    (root / "benches" / "loop.sp").write_text("* loop\n")
    (root / "rtl" / "litos_cal.sv").write_text("module litos_cal;\nendmodule\n")
    for name, data in (("gds/litos_erramp.gds", b"\x00\x06\x00\x02"), ("model/litos.osdi", b"\x7fELF")):
        (root / "build" / name).parent.mkdir(parents=True, exist_ok=True)
        (root / "build" / name).write_bytes(data)
    return root


def test_spec_rows_follow_includes(project):
    rows = sweep.spec_rows(project)
    assert list(rows) == ["phase_margin"]
    assert sweep.quantity(rows["phase_margin"]) == "pm_deg"
    assert sweep.phase_margin_limit(project) == 45


# results

@pytest.mark.parametrize("order", [1, -1])
def test_best_value_with_unequal_margins(order):
    records = [
        record(20e-6, "ss_cold", 1e-3, 41.0), record(20e-6, "ff_hot", 20e-3, 70.0),
        record(40e-6, "ss_cold", 1e-3, 52.0), record(40e-6, "ff_hot", 20e-3, 49.5),
        record(80e-6, "ss_cold", 1e-3, 66.0), record(80e-6, "ff_hot", 20e-3, 47.0),
    ][::order]
    best, least = sweep.best_value(records)
    assert best == 40e-6
    assert least == {20e-6: 41.0, 40e-6: 49.5, 80e-6: 47.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_over_the_other_conditions(order):
    records = [
        record(40e-6, "ss_cold", 1e-3, 58.3, 412.7, "ss_cold esr=0.01 iload=0.001"),
        record(40e-6, "ss_cold", 1e-3, 55.1, 409.9, "ss_cold esr=0.1 iload=0.001"),
    ][::order]
    worst = sweep.worst_points(records)
    assert worst[(40e-6, "ss_cold", 1e-3)]["point"] == "ss_cold esr=0.1 iload=0.001"


def test_missing_result_fails():
    records = [record(20e-6, corner, load, 50.0) for corner in sweep.CORNERS for load in sweep.LOADS]
    with pytest.raises(sweep.SweepError, match="rz_20u ff_hot iload=20m"):
        sweep.check_complete(records[:-1], "rz", [20e-6])
    sweep.check_complete(records, "rz", [20e-6])
    squares = [record(9, corner, load, 50.0) for corner in sweep.CORNERS for load in sweep.LOADS]
    with pytest.raises(sweep.SweepError, match="cc_9 ff_hot iload=20m"):
        sweep.check_complete(squares[:-1], "cc", [9])


def test_lengths_around_the_default():
    assert sweep.lengths_around(40e-6) == pytest.approx([20e-6, 30e-6, 40e-6, 60e-6, 80e-6, 100e-6, 120e-6])
    lengths = sweep.lengths_around(15.63e-6)
    assert 15.63e-6 in lengths and len(lengths) == 7
    assert lengths[0] == pytest.approx(7.8e-6) and lengths[-1] == pytest.approx(46.9e-6)


def test_squares_around_the_default():
    assert sweep.squares_around(14) == [8, 10, 12, 14, 16, 18, 20]
    assert sweep.squares_around(3) == [1, 3, 5, 7, 9]


# the cc bank

@pytest.fixture
def bank(tmp_path):
    path = tmp_path / "litos_pass.sp"
    shutil.copy(CASES / "size_params.sp", path)
    return path


def test_read_bank(bank):
    assert sweep.read_bank(bank) == 3


@pytest.mark.parametrize("squares", [1, 2, 7])
def test_write_bank(bank, squares):
    before = bank.read_text()
    sweep.write_bank(bank, squares)
    after = bank.read_text()
    assert sweep.read_bank(bank) == squares
    assert f"xcc{squares} comp vout cap_cmim w=75u l=75u\n.ends litos_pass" in after
    assert f"xcc{squares + 1} " not in after
    # the trim dac and the rest of the pass cell are kept
    assert after.split(".ends litos_pass")[1] == before.split(".ends litos_pass")[1]
    assert after.split("xcc1 ")[0] == before.split("xcc1 ")[0]
    assert read_params(bank)["litos_pass"] == {"ng": "60", "rzl": "40u"}


def test_write_bank_keeps_crlf(bank):
    bank.write_bytes(bank.read_bytes().replace(b"\n", b"\r\n"))
    sweep.write_bank(bank, 5)
    assert b"xcc5 comp vout cap_cmim w=75u l=75u\r\n.ends" in bank.read_bytes()
    assert b"\n" not in bank.read_bytes().replace(b"\r\n", b"")


def test_bank_missing_fails(bank):
    bank.write_text(bank.read_text().replace("xcc", "ycc"))
    with pytest.raises(sweep.SweepError, match="no cap_cmim bank"):
        sweep.read_bank(bank)
    with pytest.raises(sweep.SweepError, match="no cap_cmim bank"):
        sweep.write_bank(bank, 4)


def test_split_bank_fails(bank):
    bank.write_text(bank.read_text().replace("xcc2 comp", "* split\nxcc2 comp"))
    before = bank.read_bytes()
    with pytest.raises(sweep.SweepError, match="not one block"):
        sweep.write_bank(bank, 4)
    assert bank.read_bytes() == before


def test_empty_bank_refused(bank):
    with pytest.raises(sweep.SweepError, match="0 squares"):
        sweep.write_bank(bank, 0)


def test_bank_outside_litos_pass_is_not_read(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt litos_other a b\nxcc1 a b cap_cmim w=75u l=75u\n.ends litos_other\n")
    with pytest.raises(sweep.SweepError, match="no subckt litos_pass"):
        sweep.read_bank(path)


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def sample_records():
    records = []
    for rzl in (20e-6, 40e-6, 80e-6):
        for corner in sweep.CORNERS:
            for load in sweep.LOADS:
                records.append(record(rzl, corner, load, 30 + rzl * 1e6 / 2 + load * 1e3, 8e3 / (rzl * 1e6)))
    return records


def test_csv_table_and_plot(tmp_path):
    records = sample_records()
    sweep.write_csv(tmp_path / "rz.csv", records)
    with open(tmp_path / "rz.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 12
    assert rows[0] == {"rzl_um": "20", "rz_kohm": "2.6", "corner": "ss_cold", "iload_ma": "1",
                       "point": "ss_cold iload=0.001", "pm_deg": "41", "fc_khz": "400"}

    text = sweep.table(records, "rz", 40e-6)
    lines = text.splitlines()
    assert len(lines) == 13
    assert lines[5].split() == ["40", "5.2", "ss_cold", "1", "51", "200", "default"]

    gate = {"ss_cold": 0.93e-12, "ff_hot": 0.97e-12}
    path = sweep.plot(tmp_path / "plots" / "rz_sweep.png", records, "rz", 40e-6, gate, 45, 9)
    assert png_size(path) == (800, 500)
    assert path.stat().st_size > 10_000


def test_cc_csv_table_and_plot(tmp_path):
    records = [record(squares, corner, load, 40 + squares + load * 1e3, 60.0)
               for squares in (8, 14, 20) for corner in sweep.CORNERS for load in sweep.LOADS]
    sweep.write_csv(tmp_path / "cc.csv", records, "cc")
    with open(tmp_path / "cc.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    # 14 squares of 8.4375 pF
    assert rows[4] == {"cc_squares": "14", "cc_pf": "118.1", "corner": "ss_cold", "iload_ma": "1",
                       "point": "ss_cold iload=0.001", "pm_deg": "55", "fc_khz": "60"}
    lines = sweep.table(records, "cc", 14).splitlines()
    assert lines[5].split() == ["14", "118.1", "ss_cold", "1", "55", "60", "default"]
    path = sweep.plot(tmp_path / "cc_sweep.png", records, "cc", 14, {"ff_hot": 0.97e-12}, 50, 386.8e-6)
    assert png_size(path) == (800, 500)


def test_plot_without_marks(tmp_path):
    path = sweep.plot(tmp_path / "rz_sweep.png", sample_records())
    assert png_size(path) == (800, 500)


# runs in copies, against a stand-in for signoff

def test_sweep_in_copies(project):
    (project / "build" / "cosim").mkdir(parents=True)
    (project / "build" / "cosim" / "litos_cal_cosim.so").write_bytes(b"\x7fELF")
    before = (project / "spice" / "litos_pass.sp").read_bytes()
    records = sweep.sweep(project, "rz", [20e-6, 40e-6], workers=2, command=FAKE)

    assert (project / "spice" / "litos_pass.sp").read_bytes() == before
    for name, rzl in (("rz_20u", "20u"), ("rz_40u", "40u")):
        copy = project / "build" / "sweep" / name
        assert read_params(copy / "spice" / "litos_pass.sp")["litos_pass"]["rzl"] == rzl
        assert (copy / "build" / "cosim" / "litos_cal_cosim.so").read_bytes() == b"\x7fELF"
        assert not (copy / "build" / "cosim").is_symlink()
        assert (copy / "build" / "gds" / "litos_erramp.gds").is_file()
        assert (copy / "build" / "model" / "litos.osdi").is_file()
        assert (copy / "sweep_ff_hot_20m.log").is_file()

    assert len(records) == 2 * 2 * 2 * 2
    found = {(item["value"], item["point"]): item for item in records}
    # 30 + 20/4 + 1 + 1.5 + 0.000123, printed to five digits
    assert found[(20e-6, "ss_cold esr=0.01 iload=0.001")]["pm_deg"] == pytest.approx(37.5, abs=1e-9)
    assert found[(40e-6, "ff_hot esr=0.1 iload=0.02")]["pm_deg"] == pytest.approx(62.0, abs=1e-9)
    assert found[(40e-6, "ff_hot esr=0.1 iload=0.02")]["fc_khz"] == pytest.approx(240.0)
    sweep.check_complete(records, "rz", [20e-6, 40e-6])


def test_cc_sweep_in_copies(project):
    before = (project / "spice" / "litos_pass.sp").read_bytes()
    records = sweep.sweep(project, "cc", [1, 5], workers=2, command=FAKE)
    assert (project / "spice" / "litos_pass.sp").read_bytes() == before
    for squares in (1, 5):
        copy = project / "build" / "sweep" / f"cc_{squares}"
        assert sweep.read_bank(copy / "spice" / "litos_pass.sp") == squares
        assert read_params(copy / "spice" / "litos_pass.sp")["litos_pass"]["rzl"] == "40u"
    found = {(item["value"], item["point"]): item for item in records}
    # 30 + 40/4 + 2*(5 - 3) + 20 + 2, and 4 degrees less with one square
    assert found[(5, "ff_hot esr=0.1 iload=0.02")]["pm_deg"] == pytest.approx(66.0, abs=1e-9)
    assert found[(1, "ff_hot esr=0.1 iload=0.02")]["pm_deg"] == pytest.approx(58.0, abs=1e-9)
    sweep.check_complete(records, "cc", [1, 5])


def test_failed_run_names_its_folder(project, monkeypatch):
    monkeypatch.setenv("SWEEP_FAKE_FAIL", "rz_40u")
    with pytest.raises(sweep.SweepError) as error:
        sweep.sweep(project, "rz", [20e-6, 40e-6], workers=2, command=FAKE)
    assert "rz_40u ss_cold iload=1m" in str(error.value)
    assert "rz_20u" not in str(error.value)


def test_configuration_error_fails(project, monkeypatch):
    monkeypatch.setenv("SWEEP_FAKE_EXIT", "2")
    with pytest.raises(sweep.SweepError, match="exited with 2"):
        sweep.sweep(project, "rz", [20e-6], workers=1, command=FAKE)


def test_missing_signoff_fails(project):
    with pytest.raises(sweep.SweepError, match="rz_20u"):
        sweep.sweep(project, "rz", [20e-6], workers=1, command=(str(project / "no_signoff"),))


def test_missing_folder_fails(project):
    shutil.rmtree(project / "rtl")
    with pytest.raises(sweep.SweepError, match="rtl is missing"):
        sweep.sweep(project, "rz", [20e-6], workers=1, command=FAKE)


def test_missing_layout_fails(project):
    shutil.rmtree(project / "build" / "gds")
    with pytest.raises(sweep.SweepError, match="build/gds is missing"):
        sweep.sweep(project, "cc", [3], workers=1, command=FAKE)


def test_command_line(project, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "SIGNOFF", FAKE)
    monkeypatch.setattr(sweep, "gate_capacitance", lambda ng, table_folder=None: {"ss_cold": 0.93e-12})
    assert sweep.main(["rz", "--root", str(project), "--workers", "2"]) == 0
    output = capsys.readouterr().out
    assert "default rzl = 40u, least phase margin 41 deg" in output
    assert "best rzl = 120u, least phase margin 61 deg" in output
    assert png_size(project / "doc" / "plots" / "rz_sweep.png") == (800, 500)
    with open(project / "build" / "sweep" / "rz.csv", newline="") as stream:
        assert len(list(csv.DictReader(stream))) == 7 * 2 * 2 * 2


def test_cc_command_line(project, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "SIGNOFF", FAKE)
    monkeypatch.setattr(sweep, "gate_capacitance", lambda ng, table_folder=None: {"ss_cold": 0.93e-12})
    assert sweep.main(["cc", "--root", str(project), "--workers", "2"]) == 0
    output = capsys.readouterr().out
    assert "default squares = 3, least phase margin 41 deg" in output
    assert "best squares = 9, least phase margin 53 deg" in output
    assert png_size(project / "doc" / "plots" / "cc_sweep.png") == (800, 500)
    with open(project / "build" / "sweep" / "cc.csv", newline="") as stream:
        assert len(list(csv.DictReader(stream))) == 5 * 2 * 2 * 2
    assert not (project / "build" / "sweep" / "rz.csv").exists()


def test_command_line_without_tables(project, monkeypatch, capsys):
    def missing(ng, table_folder=None):
        raise gmid.TableError("no table build/gmid/sg13_hv_pmos_ss_cold.csv")

    monkeypatch.setattr(sweep, "SIGNOFF", FAKE)
    monkeypatch.setattr(sweep, "gate_capacitance", missing)
    assert sweep.main(["rz", "--root", str(project), "--workers", "2"]) == 0
    assert "the Rz*Cg pole is not marked" in capsys.readouterr().err


def test_command_line_failure(project, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "SIGNOFF", FAKE)
    monkeypatch.setenv("SWEEP_FAKE_FAIL", "rz_60u")
    assert sweep.main(["rz", "--root", str(project), "--workers", "2"]) == 1
    assert "rz_60u" in capsys.readouterr().err
    assert not (project / "build" / "sweep" / "rz.csv").exists()
