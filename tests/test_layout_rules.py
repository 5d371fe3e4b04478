import pytest

import klayout.db as kdb

from litos import layout_rules
from litos.layout_rules import RuleCheckError, check

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(tmp_path, boxes, name="probe"):
    """boxes: (layer, x1, y1, x2, y2) in um"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def figures(tmp_path, boxes):
    return check(write(tmp_path, boxes))[1]


# latch-up reach

def test_nplus_near_tie_passes(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 2)] + tie(18, 0)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 0


def test_nplus_far_from_tie_fails(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 2)] + tie(23, 0)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 1


def test_reach_is_measured_diagonally(tmp_path):
    # 16 um in x and y is 22.6 um away, though each axis alone is within 20 um
    boxes = [(ACTIV, 0, 0, 1, 1)] + tie(17, 17)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 1
    boxes = [(ACTIV, 0, 0, 1, 1)] + tie(13, 13)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 0


def test_every_part_of_a_long_strip_counts(tmp_path):
    # a 40 um strip with a tie beside one end: its far end is out of reach
    strip = [(ACTIV, 0, 0, 40, 1)]
    assert figures(tmp_path, strip + tie(-3, 0))["lu_b_violations"] == 1
    assert figures(tmp_path, strip + tie(19.5, 2))["lu_b_violations"] == 0


def test_nplus_in_a_well_is_not_counted(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)] + tie(60, 0)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 0


def test_tie_in_a_well_does_not_count(tmp_path):
    boxes = [(ACTIV, 0, 0, 2, 2), (NWELL, 9, -1, 13, 3)] + tie(10, 0)
    assert figures(tmp_path, boxes)["lu_b_violations"] == 1


def test_nplus_without_any_tie_fails(tmp_path):
    assert figures(tmp_path, [(ACTIV, 0, 0, 2, 2)])["lu_b_violations"] == 1


# wide-line spacing

def test_metal1_wide_line_needs_0p22(tmp_path):
    line = [(METAL1, 0, 0, 5, 0.5)]
    assert figures(tmp_path, line + [(METAL1, 0, 0.72, 5, 0.92)])["wide_space_violations"] == 0
    assert figures(tmp_path, line + [(METAL1, 0, 0.70, 5, 0.90)])["wide_space_violations"] == 1


def test_metal1_narrow_line_keeps_the_plain_space(tmp_path):
    # 0.3 um is not wider than 0.3 um
    line = [(METAL1, 0, 0, 5, 0.3)]
    assert figures(tmp_path, line + [(METAL1, 0, 0.49, 5, 0.69)])["wide_space_violations"] == 0


def test_metal1_short_run_is_exempt(tmp_path):
    line = [(METAL1, 0, 0, 5, 0.5)]
    neighbour = [(METAL1, 2, 0.69, 2.8, 0.89)]
    assert figures(tmp_path, line + neighbour)["wide_space_violations"] == 0
    neighbour = [(METAL1, 2, 0.69, 3.2, 0.89)]
    assert figures(tmp_path, line + neighbour)["wide_space_violations"] == 1


def test_metal2_wide_line_needs_0p24_on_either_side(tmp_path):
    line = [(METAL2, 0, 0, 5, 0.5)]
    assert figures(tmp_path, line + [(METAL2, 0, 0.74, 5, 0.94)])["wide_space_violations"] == 0
    assert figures(tmp_path, line + [(METAL2, 0, 0.72, 5, 0.92)])["wide_space_violations"] == 1
    assert figures(tmp_path, line + [(METAL2, 0, -0.42, 5, -0.22)])["wide_space_violations"] == 1
    assert figures(tmp_path, [(METAL2, 0, -0.42, 5, -0.22)] + line)["wide_space_violations"] == 1


def test_very_wide_lines_need_0p6(tmp_path):
    plate = [(METAL2, 0, 0, 12, 12)]
    assert figures(tmp_path, plate + [(METAL2, 12.6, 0, 24.6, 12)])["wide_space_violations"] == 0
    assert figures(tmp_path, plate + [(METAL2, 12.5, 0, 24.5, 12)])["wide_space_violations"] == 1


def test_topmetal2_needs_5um_beside_wide_long_lines(tmp_path):
    line = [(TOPMETAL2, 0, 0, 60, 6)]
    assert figures(tmp_path, line + [(TOPMETAL2, 0, 11, 60, 13)])["wide_space_violations"] == 0
    assert figures(tmp_path, line + [(TOPMETAL2, 0, 10, 60, 12)])["wide_space_violations"] == 1
    assert figures(tmp_path, [(TOPMETAL2, 0, 0, 40, 6), (TOPMETAL2, 0, 10, 40, 12)])["wide_space_violations"] == 0


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleCheckError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n")
    with pytest.raises(RuleCheckError, match="unreadable"):
        check(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuleCheckError, match="no cell"):
        check(write(tmp_path, [(METAL1, 0, 0, 1, 1)]), "litos_erramp")


def test_command_exit_status(tmp_path, capsys):
    good = write(tmp_path, [(METAL1, 0, 0, 1, 1)], "good")
    bad = write(tmp_path, [(ACTIV, 0, 0, 2, 2)], "bad")
    assert layout_rules.main([str(good)]) == 0
    assert "good.lu_b_violations = 0" in capsys.readouterr().out
    assert layout_rules.main([str(good), str(bad)]) == 1
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
