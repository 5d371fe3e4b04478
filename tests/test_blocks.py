import pytest

from blockrun import BlockRunError, run


def test_upshift():
    result = run("upshift_tb.sp")

    # vin up without vlogic, then vlogic lost while out was high
    assert result["out_no_vlogic"] < 0.1
    assert result["outb_no_vlogic"] > 0.9
    assert result["out_lost"] < 0.1
    assert result["outb_lost"] > 0.9
    assert 0 < result["lost_settle_ns"] < 2000
    assert result["ivin_no_vlogic_na"] < 100
    assert result["ivin_lost_na"] < 100

    # levels as fractions of vin
    assert result["out_in_high"] > 0.9
    assert result["outb_in_high"] < 0.1
    assert result["out_in_low"] < 0.1
    assert result["outb_in_low"] > 0.9

    # edges into 50 fF
    for name in ("edge_out_rise_ns", "edge_outb_fall_ns", "edge_out_fall_ns", "edge_outb_rise_ns"):
        assert 0 < result[name] < 100, name

    # quiescent current with vlogic present
    assert result["iq_in_high_na"] < 100
    assert result["iq_in_low_na"] < 100


def test_downshift():
    result = run("downshift_tb.sp")

    # trip level against the pass device at 1.2 V drain
    assert 5 < result["ipass_trip_ma"] < 15
    assert abs(result["trip_offset_mv"]) < 150

    # polarity, as fractions of vlogic
    assert result["out_in_high"] > 0.9
    assert result["out_in_low"] < 0.1
    assert result["out_en_low"] < 0.1
    assert result["out_vlogic_off_v"] < 0.05

    # vin current with en high, static and at the trip point
    assert result["ivin_in_low_ua"] <= 5
    assert result["ivin_in_high_ua"] < 0.1
    assert result["ivin_peak_ua"] < 8
    assert result["ivin_en_low_ua"] < 0.1

    assert 0 < result["delay_fall_ns"] < 500
    assert 0 < result["delay_rise_ns"] < 500

    # out2 moves about 0.7 V from 1 to 20 mA, and the trip sits nearer its middle than a 10 mA trip would
    assert 0 < result["run_level_error_mv"] <= result["run_level_error_10ma_mv"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_bias(corner):
    result = run("bias_tb.sp", corner)

    # trips on a 3.6 mV/us ramp, under 2.7 V less the hysteresis
    assert 2.3 < result["trip_rise_v"] < 2.55
    assert 150 <= result["hysteresis_mv"] <= 220
    assert result["early_max"] < 0.1
    assert result["late_max"] < 0.1

    # filter, and dips that stop at 1.5, 1.0, 0.7 and 0.5 V
    assert 2 < result["filter_us"] < 10
    for name in ("dip15_max", "dip10_max", "dip07_max", "dip05_max"):
        assert result[name] < 0.1, name
    assert result["after_dips"] > 0.9

    # vlogic, ref and ibias must all be present
    assert result["vlogic_at_ok"] > 0.8
    assert result["ref_at_ok"] > 0.45
    assert result["no_vin_max"] < 0.1
    assert result["no_ibias_max"] < 0.1

    # ref ramping with vin, and vlogic dropouts of 1, 5 and 20 us
    assert result["track_ref_at_ok"] > 0.45
    assert result["track_vin_at_ok"] > 2.3
    for name in ("drop1_hold_us", "drop5_hold_us", "drop20_hold_us"):
        assert result[name] > 1, name

    # the bench's ibias and the bias diode take 10 uA of this
    assert result["ivin_ua"] < 20


def test_trimdac():
    result = run("trimdac_tb.sp")

    # 5.5 um units from the 5 ua bias diode, about 0.45 mv of input at ss_cold
    assert 95 < result["unit_na"] < 160

    # code 0, 16 and 31 in units
    assert result["ia_code0_units"] < 0.01
    assert result["ib_code0_units"] == pytest.approx(31, abs=0.05)
    assert result["ia_code16_units"] == pytest.approx(16, abs=0.05)
    assert result["ib_code16_units"] == pytest.approx(15, abs=0.05)
    assert result["ia_code31_units"] == pytest.approx(31, abs=0.05)
    assert result["ib_code31_units"] < 0.01
    assert result["moved_units"] == pytest.approx(31, abs=0.05)
    assert abs(result["total_change_pct"]) < 0.1


def test_divider():
    result = run("divider_tb.sp")

    assert abs(result["ratio_error_pct"]) < 0.2
    assert 110 < result["total_kohm"] < 130


GARBLED = """garbled figure
r1 a 0 1k
v1 a 0 1
.control
op
echo "gain = twelve"
.endc
.end
"""

UNDEFINED = """figure of a vector that does not exist
r1 a 0 1k
v1 a 0 1
.control
op
echo "gain = $&no_such_vector"
.endc
.end
"""

FAILED_MEASURE = """measure that cannot be taken
r1 a 0 1k
v1 a 0 pulse(0 1 1u 1n 1n 1u 2u)
.control
tran 10n 3u
meas tran gain find v(a) when v(a)=5
.endc
.end
"""


@pytest.mark.parametrize("text", [GARBLED, UNDEFINED, FAILED_MEASURE], ids=["garbled", "undefined", "failed_measure"])
def test_run_refuses_bad_decks(text, tmp_path):
    deck = tmp_path / "bad_tb.sp"
    deck.write_text(text)
    with pytest.raises(BlockRunError):
        run(deck)


def test_run_refuses_missing_deck(tmp_path):
    with pytest.raises(BlockRunError, match="no deck"):
        run(tmp_path / "no_such_tb.sp")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_pgood(corner):
    result = run("pgood_tb.sp", corner)

    # high only with vin, run and vout all good, as fractions of vlogic
    assert result["no_vin_max"] < 0.1
    assert result["high_first"] > 0.9
    assert result["run_low_max"] < 0.1
    assert result["run_back_max"] < 0.1
    assert result["high_again"] > 0.9
    assert result["vout_low_level"] < 0.1
    assert result["high_last"] > 0.9

    # the rise delay starts again when run returns; the fall follows vout within a microsecond
    assert 5 < result["run_delay_us"] < 20
    assert 0 < result["vout_delay_us"] < 1

    assert result["block_ua"] < 5
