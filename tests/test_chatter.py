import math

import pytest

from litos import chatter
from litos.chatter import ChatterError

TIME = [index * 1e-7 for index in range(401)]


def settle(moment):
    # a fall of 0.9 v that comes back by 0.2 v once
    return 2.0 - 0.9 * (1 - math.exp(-moment / 2e-6)) + 0.2 * (1 - math.exp(-max(moment - 2e-5, 0) / 2e-6))


def burst(moment):
    # a 0.5 v square wave of 1.4 us period, eight edges in the window
    return 2.0 if int(moment / 0.7e-6) % 2 == 0 else 1.5


def test_single_fall_known_answer():
    values = [2.0 - 0.9 * (1 - math.exp(-moment / 2e-6)) for moment in TIME]
    assert chatter.reversals(TIME, values, 0, 4e-5, 0.05) == 0


def test_fall_and_settle_known_answer():
    values = [settle(moment) for moment in TIME]
    assert chatter.reversals(TIME, values, 0, 4e-5, 0.05) == 1
    assert chatter.reversals(TIME, values, 0, 4e-5, 0.3) == 0


def test_burst_counts_every_edge():
    values = [burst(moment) for moment in TIME if moment <= 5.6e-6]
    assert chatter.reversals(TIME, values, 0, 5.6e-6, 0.05) == 7


def test_rise_and_fall_count_alike():
    values = [settle(moment) for moment in TIME]
    mirrored = [4.0 - value for value in values]
    assert chatter.reversals(TIME, mirrored, 0, 4e-5, 0.05) == chatter.reversals(TIME, values, 0, 4e-5, 0.05)


def test_window_limits_the_count():
    values = [burst(moment) for moment in TIME]
    assert chatter.reversals(TIME, values, 0, 2.1e-6, 0.05) < chatter.reversals(TIME, values, 0, 5.6e-6, 0.05)


def test_small_wiggle_is_not_counted():
    values = [2.0 + 0.01 * math.sin(moment / 1e-7) for moment in TIME]
    assert chatter.reversals(TIME, values, 0, 4e-5, 0.05) == 0


def test_empty_window_fails():
    with pytest.raises(ChatterError, match="fewer than two"):
        chatter.reversals(TIME, [0.0] * len(TIME), 1.0, 2.0, 0.05)


def test_reversed_window_fails():
    with pytest.raises(ChatterError, match="empty"):
        chatter.reversals(TIME, [0.0] * len(TIME), 2e-5, 1e-5, 0.05)


def test_garbled_window_fails():
    with pytest.raises(ChatterError, match="NAME=START:STOP"):
        chatter.window("turns=5u:35u")


def test_command_known_answer(tmp_path, capsys, monkeypatch):
    lines = ["time v(xcore.gate)"] + [f"{moment:.6e} {settle(moment):.6f}" for moment in TIME]
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chatter.main(["run.txt", "v(xcore.gate)", "turns=0:4e-5", "--swing", "0.05"]) == 0
    assert capsys.readouterr().out == "turns = 1\n"


def test_command_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chatter.main(["run.txt", "v(xcore.gate)", "turns=0:4e-5", "--swing", "0.05"]) == 1


def test_command_missing_vector_fails(tmp_path, monkeypatch):
    lines = ["time v(vout)"] + [f"{moment:.6e} 1.2" for moment in TIME]
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chatter.main(["run.txt", "v(xcore.gate)", "turns=0:4e-5", "--swing", "0.05"]) == 1


def test_command_window_outside_run_fails(tmp_path, monkeypatch):
    lines = ["time v(xcore.gate)"] + [f"{moment:.6e} 2.0" for moment in TIME]
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chatter.main(["run.txt", "v(xcore.gate)", "turns=0:1e-4", "--swing", "0.05"]) == 1
