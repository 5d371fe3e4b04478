import math
from pathlib import Path

import numpy as np

from litos.wrdata import column


class FitError(Exception):
    pass


# loop gain

def phase_margin(frequency, loop):
    """Phase margin (deg) and crossover (Hz) at the first fall of |loop| through 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise FitError("loop data is empty or ragged")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise FitError("loop data holds a non-finite value")
    magnitude = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    if magnitude[0] <= 0:
        raise FitError("loop gain is below 1 at the first frequency")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise FitError("loop gain never falls through 1")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    phase_fc = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + math.degrees(phase_fc), math.exp(log_frequency)


def pm_error(model_deg, transistor_deg):
    for value in (model_deg, transistor_deg):
        if value is None or not math.isfinite(value):
            raise FitError("a phase margin is missing")
    return abs(model_deg - transistor_deg)


# stage fits from the closed-loop runs

def band(frequency, values, low, high):
    pick = (frequency >= low) & (frequency <= high)
    if not np.any(pick):
        raise FitError(f"no AC point between {low:g} and {high:g} Hz")
    return float(np.median(values[pick]))


def first_stage(frequency, loop_run, load_a_run):
    """gm1, r1, c1 from KCL at load_a, once with the loop driven, once with 1 A into load_a."""
    omega = 2 * np.pi * frequency
    drive_a = column(loop_run, "v(ref)") - column(loop_run, "v(xcore.fb)")
    node_a = column(loop_run, "v(xcore.load_a)")
    drive_b = column(load_a_run, "v(ref)") - column(load_a_run, "v(xcore.fb)")
    node_b = column(load_a_run, "v(xcore.load_a)")

    # gm1*drive = y1*node in the loop run, 1 + gm1*drive = y1*node with the injection
    gm = 1.0 / (drive_a * node_b / node_a - drive_b)
    admittance = gm * drive_a / node_a
    gm1 = band(frequency, gm.real, 10, 1e3)
    g1 = band(frequency, admittance.real, 1, 30)
    c1 = band(frequency, admittance.imag / omega, 1e4, 1e6)
    if gm1 <= 0 or g1 <= 0 or c1 <= 0:
        raise FitError(f"first stage fit is unphysical: gm1 {gm1:g}, g1 {g1:g}, c1 {c1:g}")
    return {"gm1": gm1, "r1": 1.0 / g1, "c1": c1}


def second_stage(frequency, loop_run, gate_run, cgs, cgd, rz, cc):
    """gm2, r2, c2 from KCL at the gate, with the pass device and Rz, Cc known."""
    omega = 2 * np.pi * frequency
    feedback = 1j * omega * cgd + 1.0 / (rz + 1.0 / (1j * omega * cc))
    runs = []
    for run, injected in ((loop_run, 0.0), (gate_run, 1.0)):
        node = column(run, "v(xcore.load_a)")
        gate = column(run, "v(xcore.gate)")
        out = column(run, "v(vout)")
        rest = 1j * omega * cgs * gate + feedback * (gate - out) - injected
        runs.append((node, gate, rest))

    # -gm2*load_a - y2*gate = rest for both runs
    (node_a, gate_a, rest_a), (node_b, gate_b, rest_b) = runs
    determinant = node_a * gate_b - node_b * gate_a
    gm = -(rest_a * gate_b - rest_b * gate_a) / determinant
    admittance = -(node_a * rest_b - node_b * rest_a) / determinant
    gm2 = band(frequency, gm.real, 10, 1e3)
    g2 = band(frequency, admittance.real, 1, 30)
    c2 = band(frequency, admittance.imag / omega, 1e4, 1e6)
    if gm2 <= 0 or g2 <= 0:
        raise FitError(f"second stage fit is unphysical: gm2 {gm2:g}, g2 {g2:g}")
    return {"gm2": gm2, "r2": 1.0 / g2, "c2": max(c2, 0.0)}


# pass device from its terminal currents, gate driven and vout driven

def pass_device(frequency, gate_run, vout_run):
    omega = 2 * np.pi * frequency
    gate = column(gate_run, "v(gate)")
    source = column(gate_run, "i(vvin)") / gate
    total = -column(gate_run, "i(vvgate)") / gate
    ratio = column(gate_run, "v(xpass.comp)") / gate
    output = column(vout_run, "i(vvin)") / column(vout_run, "v(vout)")

    # read near the Rz*Cc corner, where the branch is split best
    index = int(np.argmin(ratio.imag))
    w = omega[index]
    cc = -total.real[index] / (w * ratio.imag[index])
    rz = (1.0 / ratio[index]).imag / (w * cc)
    cgs = source.imag[index] / w
    cgd = total.imag[index] / w - cgs - cc * ratio.real[index]
    gm = band(frequency, source.real, 10, 1e3)
    gds = band(frequency, output.real, 10, 1e3)
    values = {"gm": gm, "gds": gds, "cgs": cgs, "cgd": cgd, "rz": rz, "cc": cc}
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"pass device fit is unphysical: {name} {value:g}")
    return values


def power_law(currents, values, reference):
    """Value at the reference current and exponent of a log-log least-squares line."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(currents) < 2 or len(currents) != len(values) or np.any(currents <= 0) or np.any(values <= 0):
        raise FitError("power law needs two or more positive points")
    slope, intercept = np.polyfit(np.log(currents / reference), np.log(values), 1)
    return math.exp(intercept), float(slope)


def trim_step(current_a, current_b, codes):
    """Net current per code that the dac pulls from load_a through the mirror."""
    if len(codes) != 2 or codes[0] == codes[1]:
        raise FitError("trim step needs two different codes")
    net = [b - a for a, b in zip(current_a, current_b)]
    step = -(net[1] - net[0]) / (codes[1] - codes[0])
    if not step > 0:
        raise FitError(f"trim step {step:g} A is not positive")
    return step


def comparator(sweep_in, sweep_out, vlogic):
    """Trip point and tanh width of the down-shifter from a DC sweep of its input."""
    sweep_in = np.asarray(sweep_in, dtype=float)
    sweep_out = np.asarray(sweep_out, dtype=float)
    share = sweep_out / vlogic
    levels = {}
    for level in (0.1, 0.5, 0.9):
        cross = np.nonzero((share[:-1] < level) & (share[1:] >= level))[0]
        if len(cross) != 1:
            raise FitError(f"output crosses {level:g} of vlogic {len(cross)} times rising")
        index = cross[0]
        part = (level - share[index]) / (share[index + 1] - share[index])
        levels[level] = sweep_in[index] + part * (sweep_in[index + 1] - sweep_in[index])
    width = (levels[0.9] - levels[0.1]) / (2 * math.atanh(0.8))
    return levels[0.5], width


def write_params(path, params):
    lines = [f".param {name}={value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
