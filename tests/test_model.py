import math

import numpy as np
import pytest

from litos import modelfit
from litos.modelbench import BenchError, gate_for, loop_margin
from litos.modelfit import FitError
from litos.wrdata import WrdataError

FREQUENCY = np.logspace(0, 8, 321)
OMEGA = 2 * np.pi * FREQUENCY


def two_pole(gain, pole1, pole2):
    s = 1j * OMEGA
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    # |L| = 1 is a quadratic in omega squared
    b = 1 / pole1**2 + 1 / pole2**2
    a = 1 / (pole1 * pole2) ** 2
    x = (-b + math.sqrt(b * b + 4 * a * (gain**2 - 1))) / (2 * a)
    omega = math.sqrt(x)
    return 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2)), omega / (2 * math.pi)


def write_wrdata(path, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    lines = [f" frequency {names}"]
    for index, frequency in enumerate(FREQUENCY):
        values = " ".join(f"{value[index].real:.10e} {value[index].imag:.10e}" for value in columns.values())
        lines.append(f" {frequency:.10e} {values}")
    path.write_text("\n".join(lines) + "\n")


# phase margin

def test_two_pole_margin():
    pole1, pole2 = 2 * math.pi * 100, 2 * math.pi * 1e6
    margin, crossover = modelfit.phase_margin(FREQUENCY, two_pole(1e4, pole1, pole2))
    expected, expected_crossover = two_pole_margin(1e4, pole1, pole2)
    assert 50 < expected < 60
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_margin_from_deck_output(tmp_path):
    # the bench reads the loop as -v(vout)/v(sense)
    pole1, pole2 = 2 * math.pi * 10, 2 * math.pi * 3e5
    loop = two_pole(3e3, pole1, pole2)
    write_wrdata(tmp_path / "loop.txt", {"v(vout)": -loop, "v(sense)": np.ones_like(loop)})
    margin, _ = loop_margin(tmp_path / "loop.txt")
    assert margin == pytest.approx(two_pole_margin(3e3, pole1, pole2)[0], abs=0.2)


def test_sign_of_loop_matters(tmp_path):
    loop = two_pole(1e4, 2 * math.pi * 100, 2 * math.pi * 1e6)
    write_wrdata(tmp_path / "loop.txt", {"v(vout)": loop, "v(sense)": np.ones_like(loop)})
    margin, _ = loop_margin(tmp_path / "loop.txt")
    assert abs(margin - two_pole_margin(1e4, 2 * math.pi * 100, 2 * math.pi * 1e6)[0]) > 90


def test_loop_that_never_crosses_fails():
    with pytest.raises(FitError, match="never falls"):
        modelfit.phase_margin(FREQUENCY, 1e6 * np.ones_like(FREQUENCY, dtype=complex))


def test_loop_below_one_at_start_fails():
    with pytest.raises(FitError, match="below 1"):
        modelfit.phase_margin(FREQUENCY, 0.5 * two_pole(1, 1e3, 1e6))


def test_non_finite_loop_fails():
    loop = two_pole(1e4, 2 * math.pi * 100, 2 * math.pi * 1e6)
    loop[100] = complex("nan")
    with pytest.raises(FitError, match="non-finite"):
        modelfit.phase_margin(FREQUENCY, loop)


def test_error_is_the_same_in_both_orders():
    assert modelfit.pm_error(62.5, 58.0) == pytest.approx(4.5)
    assert modelfit.pm_error(58.0, 62.5) == pytest.approx(4.5)


def test_missing_margin_fails():
    with pytest.raises(FitError):
        modelfit.pm_error(None, 60.0)
    with pytest.raises(FitError):
        modelfit.pm_error(60.0, float("nan"))


# reading ngspice output

def test_missing_vector_fails(tmp_path):
    loop = two_pole(1e4, 1e3, 1e6)
    write_wrdata(tmp_path / "loop.txt", {"v(vout)": loop})
    with pytest.raises(WrdataError, match="v\\(sense\\)"):
        loop_margin(tmp_path / "loop.txt")


# stage fits on synthetic node voltages

def test_first_stage_known_answer():
    gm1, g1, c1 = 0.5e-3, 3e-6, 0.15e-12
    admittance = g1 + 1j * OMEGA * c1
    loop_drive = 1e-3 * np.exp(-1j * OMEGA / 1e6)
    load_drive = 2e-6 * (0.3 + 0.4j) * np.ones_like(OMEGA)
    loop_run = {"v(ref)": np.zeros_like(loop_drive), "v(xcore.fb)": -loop_drive,
                "v(xcore.load_a)": gm1 * loop_drive / admittance}
    load_run = {"v(ref)": np.zeros_like(load_drive), "v(xcore.fb)": -load_drive,
                "v(xcore.load_a)": (1 + gm1 * load_drive) / admittance}
    fit = modelfit.first_stage(FREQUENCY, loop_run, load_run)
    assert fit["gm1"] == pytest.approx(gm1, rel=1e-3)
    assert fit["r1"] == pytest.approx(1 / g1, rel=1e-3)
    assert fit["c1"] == pytest.approx(c1, rel=1e-3)


def test_second_stage_known_answer():
    gm2, g2, c2 = 12e-6, 1 / 16e6, 0.14e-12
    cgs, cgd, rz, cc = 0.56e-12, 0.28e-12, 50e3, 76e-12
    feedback = 1j * OMEGA * cgd + 1 / (rz + 1 / (1j * OMEGA * cc))
    own = g2 + 1j * OMEGA * (c2 + cgs)
    runs = []
    for injected, node, out in ((0.0, 1e-3 + 0j, 0.2 - 0.1j), (1.0, 2e-4 - 1e-4j, -0.05 + 0.02j)):
        node = node * np.ones_like(OMEGA)
        out = out * np.ones_like(OMEGA)
        # injected - gm2*node - own*gate - feedback*(gate - out) = 0
        gate = (injected - gm2 * node + feedback * out) / (own + feedback)
        runs.append({"v(xcore.load_a)": node, "v(xcore.gate)": gate, "v(vout)": out})
    fit = modelfit.second_stage(FREQUENCY, runs[0], runs[1], cgs, cgd, rz, cc)
    assert fit["gm2"] == pytest.approx(gm2, rel=1e-3)
    assert fit["r2"] == pytest.approx(1 / g2, rel=1e-3)
    assert fit["c2"] == pytest.approx(c2, rel=1e-2)


def test_pass_device_known_answer():
    gm, gds, cgs, cgd, rz, cc = 8.5e-3, 56e-6, 0.56e-12, 0.28e-12, 50e3, 76e-12
    s = 1j * OMEGA
    comp = 1 / (1 + s * rz * cc)
    gate_run = {"v(gate)": np.ones_like(s), "v(xpass.comp)": comp, "i(vvin)": gm + s * cgs,
                "i(vvgate)": -(s * (cgs + cgd) + s * cc * comp)}
    vout_run = {"v(vout)": np.ones_like(s), "i(vvin)": gds + s * 1e-15}
    fit = modelfit.pass_device(FREQUENCY, gate_run, vout_run)
    for name, value in (("gm", gm), ("gds", gds), ("cgs", cgs), ("cgd", cgd), ("rz", rz), ("cc", cc)):
        assert fit[name] == pytest.approx(value, rel=1e-3), name


def test_pass_device_with_swapped_current_fails():
    s = 1j * OMEGA
    comp = 1 / (1 + s * 50e3 * 76e-12)
    gate_run = {"v(gate)": np.ones_like(s), "v(xpass.comp)": comp, "i(vvin)": -(8.5e-3 + s * 0.56e-12),
                "i(vvgate)": -(s * 0.84e-12 + s * 76e-12 * comp)}
    vout_run = {"v(vout)": np.ones_like(s), "i(vvin)": 56e-6 + 0 * s}
    with pytest.raises(FitError, match="unphysical"):
        modelfit.pass_device(FREQUENCY, gate_run, vout_run)


def test_power_law():
    value, slope = modelfit.power_law([1e-3, 4e-3, 16e-3], [2.0, 4.0, 8.0], 1e-3)
    assert value == pytest.approx(2.0)
    assert slope == pytest.approx(0.5)
    with pytest.raises(FitError):
        modelfit.power_law([1e-3], [2.0], 1e-3)
    with pytest.raises(FitError):
        modelfit.power_law([1e-3, 2e-3], [2.0, -1.0], 1e-3)


def test_trim_step():
    unit = 5e-9
    # code 0 steers every unit to load_b, code 31 every unit to load_a
    step = modelfit.trim_step((0.0, 31 * unit), (31 * unit, 0.0), (0, 31))
    assert step == pytest.approx(2 * unit)
    with pytest.raises(FitError, match="not positive"):
        modelfit.trim_step((31 * unit, 0.0), (0.0, 31 * unit), (0, 31))
    with pytest.raises(FitError, match="different codes"):
        modelfit.trim_step((0.0, 0.0), (0.0, 0.0), (16, 16))


def test_comparator_trip_and_width():
    sweep = np.linspace(0, 3.3, 3301)
    output = 0.6 * (1 + np.tanh((sweep - 2.1) / 0.01))
    trip, width = modelfit.comparator(sweep, output, 1.2)
    assert trip == pytest.approx(2.1, abs=1e-3)
    assert width == pytest.approx(0.01, rel=0.05)
    with pytest.raises(FitError, match="crosses"):
        modelfit.comparator(sweep, 1.2 - output, 1.2)


def test_gate_for_current():
    gate = np.linspace(1.0, 3.0, 201)
    current = 1e-3 * (3.0 - gate) ** 2
    assert gate_for(gate, current, 1e-3) == pytest.approx(2.0, abs=1e-3)
    assert gate_for(gate[::-1], current[::-1], 2.25e-3) == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(BenchError, match="not reached"):
        gate_for(gate, current, 10e-3)
