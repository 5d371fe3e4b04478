import argparse
import math
import sys
from pathlib import Path

from . import corners, gmid
from .subckt_params import ParamError, format_number, parse_number, write_params

VIN = {name: corner["vin"] for name, corner in corners.CORNERS.items()}

# pass device
PASS_LENGTH = 0.4e-6
PASS_VSG_MAX = 1.8
START_GATE = 0.2
START_CURRENT = 60e-3
CG_MAX = 1.3e-12

# loop
BETA = 0.5
LIGHT_LOAD = 1e-3
CC_SQUARES = 14
CC_SQUARE = 75e-6 * 75e-6 * 1.5e-3
CC = CC_SQUARES * CC_SQUARE

# the tables put the 1 mA crossover about a third above the loop bench, so the
# bench sees the zero only about 2.7 times below it at tt and 1.5 at ff_hot
ZERO_RATIO = 3.6
RPPD_SHEET = 260.0
RZ_WIDTH = 2e-6
POLE_RATIO = 3.0

# error amplifier, as drawn in litos_erramp
TAIL = 80e-6
STAGE2 = 2.5e-6
PAIR = {"width": 80e-6, "length": 0.7e-6, "vds": 0.85}
MIRROR = {"width": 12e-6, "length": 3e-6, "vds": 1.1}
DRIVER = {"width": 1e-6, "length": 4e-6}
LOAD = {"width": 2e-6, "length": 2e-6}

# trim DAC
DIODE_CURRENT = 5e-6
DIODE_WIDTH = 20e-6
DIODE_LENGTH = 1e-6
UNIT_WIDTH = 1.5e-6
UNIT_VDS = 0.6
LSB_INPUT = 0.45e-3
UNIT_RANGE = (60e-9, 110e-9)


class SizeError(Exception):
    pass


# formulas

def rz_for_crossover(fc, beta, a1, gm2, gm_p, cload):
    return 2 * math.pi * cload * fc / (beta * a1 * gm2 * gm_p)


def rz_for_zero_ratio(ratio, beta, a1, gm2, gm_p, cload, cc):
    """Rz that puts the Rz*Cc zero a factor ratio below the crossover; fc grows with Rz, the zero falls."""
    slope = beta * a1 * gm2 * gm_p / (2 * math.pi * cload)
    return math.sqrt(ratio / (2 * math.pi * slope * cc))


def crossover(rz, beta, a1, gm2, gm_p, cload):
    return beta * a1 * gm2 * rz * gm_p / (2 * math.pi * cload)


def rz_of_length(rzl):
    return RPPD_SHEET * rzl / RZ_WIDTH


def length_of_rz(rz):
    return rz * RZ_WIDTH / RPPD_SHEET


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def fingers_needed(loads):
    """Fewest fingers that carry each (current, per-finger current) pair."""
    return max(math.ceil(current / each * (1 - 1e-9)) for current, each in loads)


# pass device

def size_pass(tables, vout, iload):
    pmos = tables["sg13_hv_pmos", "ss_cold"]
    vsd = VIN["ss_cold"] - vout
    regulating = pmos.at("id", PASS_LENGTH, vsd, PASS_VSG_MAX)
    starting = pmos.at("id", PASS_LENGTH, vsd, VIN["ss_cold"] - START_GATE)
    ng = fingers_needed([(iload, regulating), (START_CURRENT, starting)])
    return {"ng": ng, "vsd": vsd, "i_regulating": ng * regulating, "i_starting": ng * starting}


def pass_point(tables, corner, ng, vout, current):
    point = tables["sg13_hv_pmos", corner].operating_point(current / ng, PASS_LENGTH, VIN[corner] - vout)
    return {"vsg": point["vgs"], "gm": ng * point["gm"], "cg": ng * point["cgg"]}


# error amplifier

def scaled_point(table, device, current, vds):
    """Operating point of a drawn device from the table of one 10 um finger, scaled by width."""
    units = device["width"] / gmid.WIDTH
    vds = min(max(vds, gmid.VDS[0]), gmid.VDS[-1])
    point = table.operating_point(current / units, device["length"], vds)
    return {"vgs": point["vgs"], **{name: units * point[name] for name in ("id", "gm", "gds", "cgg")}}


def amplifier(tables, corner, gate):
    pmos, nmos = tables["sg13_hv_pmos", corner], tables["sg13_hv_nmos", corner]
    side = TAIL / 2
    pair = scaled_point(pmos, PAIR, side, PAIR["vds"])
    mirror = scaled_point(nmos, MIRROR, side, MIRROR["vds"])
    driver = scaled_point(nmos, DRIVER, STAGE2, gate)
    load = scaled_point(pmos, LOAD, STAGE2, VIN[corner] - gate)
    return {"gm1": pair["gm"], "a1": pair["gm"] / (pair["gds"] + mirror["gds"]),
            "gm2": driver["gm"], "a2": driver["gm"] / (driver["gds"] + load["gds"])}


# trim DAC

def diode_vgs(nmos):
    each = DIODE_CURRENT * gmid.WIDTH / DIODE_WIDTH
    vgs = nmos.vgs_for(each, DIODE_LENGTH, gmid.VDS[0])
    for _ in range(20):
        vgs = nmos.vgs_for(each, DIODE_LENGTH, min(max(vgs, gmid.VDS[0]), gmid.VDS[-1]))
    return vgs


def unit_current(nmos, length):
    vgs = diode_vgs(nmos)
    diode = nmos.at("id", DIODE_LENGTH, min(max(vgs, gmid.VDS[0]), gmid.VDS[-1]), vgs) * DIODE_WIDTH / gmid.WIDTH
    unit = nmos.at("id", length, UNIT_VDS, vgs) * UNIT_WIDTH / gmid.WIDTH
    return DIODE_CURRENT * unit / diode


def unit_length(nmos, target):
    low, high = nmos.lengths[0], nmos.lengths[-1]
    if not unit_current(nmos, high) <= target <= unit_current(nmos, low):
        raise SizeError(f"no unit length between {low:g} and {high:g} m gives {target:g} A")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if unit_current(nmos, middle) > target else (low, middle)
    return math.sqrt(low * high)


# sizing

def size(vout, iload, cload, table_folder=None):
    tables = {(device, corner): gmid.load(device, corner, table_folder) for device in gmid.DEVICES for corner in gmid.CORNERS}
    figures, warnings = {}, []

    device = size_pass(tables, vout, iload)
    ng = device["ng"]
    figures["pass_ng"] = ng
    figures["pass_id_vsg_max_ma"] = device["i_regulating"] * 1e3
    figures["pass_id_start_ma"] = device["i_starting"] * 1e3

    heavy = {corner: pass_point(tables, corner, ng, vout, iload) for corner in gmid.CORNERS}
    light = {corner: pass_point(tables, corner, ng, vout, LIGHT_LOAD) for corner in gmid.CORNERS}
    amps = {corner: amplifier(tables, corner, VIN[corner] - heavy[corner]["vsg"]) for corner in gmid.CORNERS}
    cg_corner = max(heavy, key=lambda corner: heavy[corner]["cg"])
    cg = heavy[cg_corner]["cg"]
    figures["pass_cg_pf"] = cg * 1e12
    if cg > CG_MAX:
        warnings.append(f"Cg {cg * 1e12:.3g} pF at {cg_corner} is above {CG_MAX * 1e12:.3g} pF")

    typical = amps["tt"]
    figures["a1_tt"] = typical["a1"]
    figures["gm1_tt_us"] = typical["gm1"] * 1e6
    figures["gm2_tt_us"] = typical["gm2"] * 1e6
    figures["a2_tt"] = typical["a2"]
    figures["gm_pass_tt_ms"] = heavy["tt"]["gm"] * 1e3
    rz_wanted = rz_for_zero_ratio(ZERO_RATIO, BETA, typical["a1"], typical["gm2"], light["tt"]["gm"], cload, CC)
    rzl = round(length_of_rz(rz_wanted) * 1e7) / 1e7
    rz = rz_of_length(rzl)
    figures["rzl_um"] = rzl * 1e6
    figures["rz_kohm"] = rz * 1e-3

    zero = pole(rz, CC)
    figures["cc_pf"] = CC * 1e12
    figures["zero_khz"] = zero * 1e-3
    for corner in gmid.CORNERS:
        amp = amps[corner]
        fc_heavy = crossover(rz, BETA, amp["a1"], amp["gm2"], heavy[corner]["gm"], cload)
        fc_light = crossover(rz, BETA, amp["a1"], amp["gm2"], light[corner]["gm"], cload)
        gate_pole = pole(rz, heavy[corner]["cg"])
        figures[f"fc_{corner}_heavy_khz"] = fc_heavy * 1e-3
        figures[f"fc_{corner}_light_khz"] = fc_light * 1e-3
        figures[f"pole_rzcg_{corner}_khz"] = gate_pole * 1e-3
        if gate_pole < POLE_RATIO * fc_heavy:
            warnings.append(f"the Rz*Cg pole at {corner} ({gate_pole * 1e-3:.4g} kHz) is below {POLE_RATIO:g} x fc ({fc_heavy * 1e-3:.4g} kHz)")
        if zero >= fc_light:
            warnings.append(f"the zero ({zero * 1e-3:.4g} kHz) is not below fc at {LIGHT_LOAD * 1e3:g} mA at {corner} ({fc_light * 1e-3:.4g} kHz)")

    nmos_hot = tables["sg13_hv_nmos", "ff_hot"]
    target = LSB_INPUT * amps["ff_hot"]["gm1"]
    lu = round(unit_length(nmos_hot, target) * 1e7) / 1e7
    figures["unit_target_na"] = target * 1e9
    figures["lu_estimate_um"] = lu * 1e6
    for corner in gmid.CORNERS:
        current = unit_current(tables["sg13_hv_nmos", corner], lu)
        figures[f"unit_{corner}_na"] = current * 1e9
        figures[f"lsb_{corner}_mv"] = 2 * current / amps[corner]["gm1"] * 1e3
    if not UNIT_RANGE[0] <= figures["unit_ff_hot_na"] * 1e-9 <= UNIT_RANGE[1]:
        warnings.append(f"unit current {figures['unit_ff_hot_na']:.3g} nA at ff_hot is outside {UNIT_RANGE[0] * 1e9:g} to {UNIT_RANGE[1] * 1e9:g} nA")

    # the dac unit length stays as drawn: the estimate above comes from 10 um wide
    # table devices, and the length in use was set on the reg bench over the seeds
    params = {"litos_pass": {"ng": ng, "rzl": rzl}}
    return figures, params, warnings


# command line

def spice_number(text):
    try:
        value = parse_number(text)
    except ParamError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m litos.size", description="Size the pass device and Rz, and estimate the trim DAC unit.")
    parser.add_argument("--vout", type=spice_number, required=True)
    parser.add_argument("--iload", type=spice_number, required=True)
    parser.add_argument("--cload", type=spice_number, required=True)
    parser.add_argument("--spice-dir", default="spice")
    parser.add_argument("--dry-run", action="store_true", help="print the sizes and write nothing")
    args = parser.parse_args(argv)

    files = {"litos_pass": Path(args.spice_dir) / "litos_pass.sp"}
    try:
        if not all(VIN[corner] > args.vout for corner in VIN):
            raise SizeError(f"VOUT {args.vout:g} V leaves no headroom at every corner")
        figures, params, warnings = size(args.vout, args.iload, args.cload)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        for subckt, values in params.items():
            words = " ".join(f"{key}={format_number(value)}" for key, value in values.items())
            if args.dry_run:
                print(f"{files[subckt]} {subckt}: {words} (dry run, not written)")
            else:
                write_params(files[subckt], subckt, values)
                print(f"{files[subckt]} {subckt}: {words}")
    except (SizeError, ParamError, gmid.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"warning: {warning}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
