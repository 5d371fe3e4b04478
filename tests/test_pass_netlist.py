import re
from pathlib import Path

from litos.subckt_params import read_params

PASS = Path(__file__).resolve().parents[1] / "spice" / "litos_pass.sp"


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def value(words, key):
    for word in words:
        if word.startswith(key + "="):
            return word.split("=", 1)[1]
    raise AssertionError(f"no {key} in {' '.join(words)}")


def test_one_source_unit_a_pass_finger():
    text = PASS.read_text()
    fingers = int(read_params(PASS)["litos_pass"]["ng"])
    units = instances(text, "xrp")
    assert len(units) == fingers
    assert all(unit[1:3] == ["vin", "source"] for unit in units)


def test_sense_matches_a_pass_finger_and_its_unit():
    text = PASS.read_text()
    (sense,) = instances(text, "xms ")
    (pass_device,) = instances(text, "xmp ")
    (sense_unit,) = instances(text, "xrs ")
    assert sense[1:5] == ["vout", "gate", "isense", "vin"]
    assert value(sense, "w") == "10u" and value(sense, "ng") == "1"
    assert value(pass_device, "w") == "{ng*10u}"
    assert value(sense, "l") == value(pass_device, "l")
    for unit in instances(text, "xrp"):
        assert (value(unit, "w"), value(unit, "l")) == (value(sense_unit, "w"), value(sense_unit, "l"))
