import math
import shutil
from pathlib import Path

import pytest

from litos import gmid, size, sweep
from litos.subckt_params import ParamError, format_number, parse_number, read_params, write_params

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# loop formulas

def test_rz_for_crossover_by_hand():
    # 2 pi 1u 400k / (0.5 100 1m 0.2) = 251.327 ohm
    assert size.rz_for_crossover(400e3, 0.5, 100, 1e-3, 0.2, 1e-6) == pytest.approx(251.32741, rel=1e-6)


def test_crossover_round_trip():
    arguments = (0.5, 187.3, 314e-6, 40.7e-3, 1e-6)
    rz = size.rz_for_crossover(400e3, *arguments)
    assert size.crossover(rz, *arguments) == pytest.approx(400e3, rel=1e-12)
    assert size.crossover(2 * rz, *arguments) == pytest.approx(800e3, rel=1e-12)


def test_pole():
    assert size.pole(1e3, 1e-9) == pytest.approx(159154.94, rel=1e-7)
    assert size.pole(2e3, 1e-9) == pytest.approx(79577.47, rel=1e-7)


def test_rppd_length():
    assert size.RPPD_SHEET == 260.0
    assert size.rz_of_length(40e-6) == pytest.approx(5200.0, rel=1e-12)
    assert size.length_of_rz(5200.0) == pytest.approx(40e-6, rel=1e-12)
    assert size.length_of_rz(size.rz_of_length(15.6e-6)) == pytest.approx(15.6e-6, rel=1e-12)


def test_default_compensation_cap():
    # fourteen 75 um squares at 1.5 fF/um2
    assert size.CC == pytest.approx(118.125e-12, rel=1e-9)


def test_compensation_cap_as_drawn():
    assert size.CC_SQUARES == sweep.read_bank(ROOT / "spice" / "litos_pass.sp")


# pass device

@pytest.mark.parametrize("loads", [
    [(20e-3, 0.5e-3), (60e-3, 1.25e-3)],
    [(60e-3, 1.25e-3), (20e-3, 0.5e-3)],
])
def test_fingers_take_the_worse_load(loads):
    assert size.fingers_needed(loads) == 48


def test_fingers_round_up_but_not_on_exact_ratios():
    assert size.fingers_needed([(20e-3, 0.5e-3)]) == 40
    assert size.fingers_needed([(20e-3, 0.49e-3)]) == 41


class PassTable:
    """Per-finger drain current of 0.5 mA at the VSG limit and 1.25 mA with the gate at 0.2 V."""

    def __init__(self):
        self.asked = []

    def at(self, quantity, length, vds, vgs):
        self.asked.append((quantity, length, round(vds, 9), round(vgs, 9)))
        return {1.8: 0.5e-3, 2.5: 1.25e-3}[round(vgs, 9)]


@pytest.mark.parametrize("iload, ng", [(20e-3, 48), (30e-3, 60)])
def test_pass_fingers_from_both_rules(iload, ng):
    table = PassTable()
    device = size.size_pass({("sg13_hv_pmos", "ss_cold"): table}, 1.2, iload)
    assert device["ng"] == ng
    assert device["vsd"] == pytest.approx(1.5)
    assert device["i_regulating"] == pytest.approx(ng * 0.5e-3)
    assert device["i_starting"] == pytest.approx(ng * 1.25e-3)
    assert sorted(table.asked) == [("id", 0.4e-6, 1.5, 1.8), ("id", 0.4e-6, 1.5, 2.5)]


def drawn(name):
    for line in (ROOT / "spice" / "litos_erramp.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            sizes = dict(word.split("=") for word in words[6:])
            return pytest.approx((parse_number(sizes["w"]), parse_number(sizes["l"])), rel=1e-9)
    raise AssertionError(f"{name} is not in litos_erramp")


def test_error_amplifier_as_drawn():
    assert (size.PAIR["width"], size.PAIR["length"]) == drawn("xmpf")
    assert (size.PAIR["width"], size.PAIR["length"]) == drawn("xmpr")
    assert (size.MIRROR["width"], size.MIRROR["length"]) == drawn("xmna")
    assert (size.MIRROR["width"], size.MIRROR["length"]) == drawn("xmnb")
    assert (size.DRIVER["width"], size.DRIVER["length"]) == drawn("xmd")
    assert (size.LOAD["width"], size.LOAD["length"]) == drawn("xml")


def test_zero_ratio_by_hand():
    # slope 0.5*250*40u*10m/(2*pi*1u) = 7.958 hz/ohm, rz = sqrt(3/(2*pi*7.958*76p))
    rz = size.rz_for_zero_ratio(3.0, 0.5, 250, 40e-6, 10e-3, 1e-6, 76e-12)
    assert rz == pytest.approx(28098, rel=1e-3)
    fc = size.crossover(rz, 0.5, 250, 40e-6, 10e-3, 1e-6)
    assert fc / size.pole(rz, 76e-12) == pytest.approx(3.0)


def test_scaled_point_splits_current_over_width():
    table = gmid.Table.read(CASES / "size_table.csv")
    device = {"width": 20e-6, "length": 1e-6}
    point = size.scaled_point(table, device, 4e-6, 0.3)
    # two table devices of 10 um carry 2 uA each
    assert point["vgs"] == pytest.approx(0.75, abs=1e-9)
    assert point["gm"] == pytest.approx(2 * 3e-5, rel=1e-9)
    assert point["gds"] == pytest.approx(2 * 2.5e-7, rel=1e-9)
    assert point["cgg"] == pytest.approx(2 * 1e-14, rel=1e-9)


# numbers

@pytest.mark.parametrize("text, value", [
    ("20m", 20e-3), ("1u", 1e-6), ("1.5p", 1.5e-12), ("2.2meg", 2.2e6),
    ("20mA", 20e-3), ("1M", 1e-3), ("-3k", -3e3), ("1e-3", 1e-3), (".5", 0.5),
])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("value, text", [
    (20e-3, "20m"), (1e-6, "1u"), (1.5e-12, "1.5p"), (2.2e6, "2.2meg"), (15.6e-6, "15.6u"), (55, "55"), (0, "0"),
])
def test_format_number(value, text):
    assert format_number(value) == text
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "4x", "1..2", "2.2 meg", "u1", "nan", "1e999"])
def test_parse_number_refuses(text):
    with pytest.raises(ParamError):
        parse_number(text)


def test_format_number_refuses_nan():
    with pytest.raises(ParamError):
        format_number(math.nan)


def test_size_command_refuses_a_non_number(capsys):
    with pytest.raises(SystemExit) as stop:
        size.main(["--vout", "1.2", "--iload", "twenty", "--cload", "1u", "--dry-run"])
    assert stop.value.code == 2
    assert "twenty" in capsys.readouterr().err


def test_size_command_refuses_a_negative_load():
    with pytest.raises(SystemExit) as stop:
        size.main(["--vout", "1.2", "--iload", "20m", "--cload", "-1u", "--dry-run"])
    assert stop.value.code == 2


# subckt parameters

@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "deck.sp"
    shutil.copy(CASES / "size_params.sp", path)
    return path


def test_read_params(deck):
    params = read_params(deck)
    assert params["litos_pass"] == {"ng": "60", "rzl": "40u"}
    assert params["litos_trimdac"] == {"lu": "4u", "wu": "0.5u"}


def test_write_params_on_a_continuation_line(deck):
    before = deck.read_bytes()
    write_params(deck, "litos_trimdac", {"lu": 23.7e-6})
    assert deck.read_bytes() == before.replace(b"+ lu=4u   wu", b"+ lu=23.7u   wu")
    assert before.count(b"lu=4u") == 1


def test_write_params_on_the_subckt_line(deck):
    before = deck.read_bytes()
    write_params(deck, "LITOS_PASS", {"rzl": 15.6e-6, "ng": 55})
    assert deck.read_bytes() == before.replace(b"ng=60 rzl=40u", b"ng=55 rzl=15.6u")


def test_write_params_keeps_crlf(tmp_path):
    path = tmp_path / "crlf.sp"
    path.write_bytes((CASES / "size_params.sp").read_bytes().replace(b"\n", b"\r\n"))
    before = path.read_bytes()
    write_params(path, "litos_trimdac", {"lu": 3.3e-6})
    assert path.read_bytes() == before.replace(b"+ lu=4u", b"+ lu=3.3u")


@pytest.mark.parametrize("subckt, values, words", [
    ("litos_bias", {"ng": 2}, "no subckt litos_bias"),
    ("litos_pass", {"lu": 1e-6}, "no parameter lu"),
    ("litos_pass", {"rzl": math.inf}, "cannot write"),
])
def test_write_params_refuses(deck, subckt, values, words):
    before = deck.read_bytes()
    with pytest.raises(ParamError, match=words):
        write_params(deck, subckt, values)
    assert deck.read_bytes() == before


def test_write_params_refuses_a_twice_defined_subckt(deck):
    text = deck.read_text()
    deck.write_text(text + text.split("\n\n")[0] + "\n")
    with pytest.raises(ParamError, match="defined twice"):
        write_params(deck, "litos_pass", {"ng": 50})


def test_write_params_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        write_params(tmp_path / "none.sp", "litos_pass", {"ng": 50})


# gm/ID tables

def test_table_lookup_by_hand():
    table = gmid.Table.read(CASES / "size_table.csv")
    assert table.lengths == [1e-6, 4e-6] and table.vds == [0.3, 0.9]
    assert table.at("id", 1e-6, 0.3, 0.75) == pytest.approx(2.5e-6, rel=1e-9)
    # linear in VDS to 6 uA and 1.5 uA, then geometric in L at 2 um
    assert table.at("id", 2e-6, 0.6, 1.0) == pytest.approx(3e-6, rel=1e-9)
    assert table.vgs_for(2e-6, 1e-6, 0.3) == pytest.approx(0.75, abs=1e-9)
    point = table.operating_point(2e-6, 1e-6, 0.3)
    assert point["vgs"] == pytest.approx(0.75, abs=1e-9)
    assert point["gm"] == pytest.approx(3e-5, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda table: table.at("id", 8e-6, 0.3, 0.5),
    lambda table: table.at("id", 1e-6, 1.2, 0.5),
    lambda table: table.at("id", 1e-6, 0.3, 1.5),
    lambda table: table.vgs_for(1e-3, 1e-6, 0.3),
    lambda table: table.at("vgs", 1e-6, 0.3, 0.5),
])
def test_table_refuses_points_outside(call):
    with pytest.raises(gmid.TableError):
        call(gmid.Table.read(CASES / "size_table.csv"))


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no table"):
        gmid.Table.read(tmp_path / "sg13_hv_pmos_tt.csv")


def test_garbled_table():
    with pytest.raises(gmid.TableError, match="size_table_garbled.csv:9"):
        gmid.Table.read(CASES / "size_table_garbled.csv")


def mutated(tmp_path, change):
    lines = (CASES / "size_table.csv").read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, words", [
    (lambda lines: ["l,vds,vgs,id,gm,cgg,gds", *lines[1:]], "header"),
    (lambda lines: lines[:-3], "not a full grid"),
    (lambda lines: [*lines, "4e-06,0.9,1"], "expected 7"),
    (lambda lines: [*lines, "4e-06,0.9,1.5,inf,1,1,1"], "finite"),
    (lambda lines: [*lines[:-1], lines[-2]], "distinct VGS"),
    (lambda lines: lines[:1], "no points"),
    (lambda lines: [], "header"),
])
def test_table_refuses_a_broken_file(tmp_path, change, words):
    with pytest.raises(gmid.TableError, match=words):
        gmid.Table.read(mutated(tmp_path, change))


# the one test that runs ngspice, well under a second here

@pytest.mark.ngspice
def test_generated_table(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = gmid.generate("sg13_hv_nmos", "tt", tmp_path)
    table = gmid.Table.read(path)
    assert table.lengths == pytest.approx(gmid.DEVICES["sg13_hv_nmos"])
    assert table.vds == pytest.approx(gmid.VDS)
    assert 50e-6 < table.at("id", 1e-6, 1.2, 1.2) < 500e-6
    assert 20 < table.at("gm", 1e-6, 1.2, 0.5) / table.at("id", 1e-6, 1.2, 0.5) < 40
    assert 20e-15 < table.at("cgg", 1e-6, 1.2, 2.0) < 80e-15
    assert table.at("id", 1e-6, 1.2, 2.0) > table.at("id", 1e-6, 1.2, 1.2)
