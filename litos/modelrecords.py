import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from litos import modelfit, wrdata
from litos.corners import CORNERS
from litos.modelbench import BenchError, model_loop_deck, ngspice, values
from litos.modelfit import FitError
from litos.wrdata import WrdataError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "litos.osdi"
COSIM = ROOT / "build" / "cosim" / "litos_cal_cosim.so"
PARAMS = ROOT / "build" / "modelsim" / "spec" / "model" / "tt" / "model_params.sp"
OUT = ROOT / "build" / "model-records"
PLOTS = ROOT / "doc" / "plots"
CORNER = "tt"

OFFSETS_MV = np.round(np.arange(-15.0, 15.0 + 1e-9, 0.25), 6)
CAL_LOAD = 1e-3
LOADS = {"1ma": 1e-3, "4p5ma": 4.5e-3, "20ma": 20e-3}
ESR = 0.01
WORKERS = 2
NAMES = ("ip0", "vsg0", "vsd0", "gm0", "kgm", "gds0", "kgds", "cgs0", "kcgs", "cgd0", "kcgd", "rz", "cc",
         "gm1", "r1", "c1", "gm2", "r2", "c2", "vos", "itail", "itrim", "vla0", "vg0", "i2",
         "rtop", "rbot", "cfb", "vth", "vwidth")


class RecordError(Exception):
    pass


# parameter file as modelfit.write_params writes it

def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter file, run the model bench at tt first")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path}:{number}: not a .param line: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable value of {name}: {text}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in params:
            raise RecordError(f"{path}:{number}: {name} given twice")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise RecordError(f"{path}: no " + ", ".join(missing))
    return params


def apply_settings(params, settings):
    params = dict(params)
    for setting in settings:
        name, _, text = setting.partition("=")
        if name not in params:
            raise RecordError(f"--set {setting}: no parameter {name} in the file")
        try:
            params[name] = float(text)
        except ValueError:
            raise RecordError(f"--set {setting}: unreadable value") from None
    return params


def lsb_mv(params):
    return 1e3 * params["itrim"] / params["gm1"]


def param_lines(params):
    return "".join(f".param {name}={value:.9g}\n" for name, value in params.items())


# readings from the runs

def code_from_bits(bits, vlogic):
    """Trim code from the five bit voltages, msb first."""
    if len(bits) != 5:
        raise RecordError(f"{len(bits)} trim bits, expected 5")
    code = 0
    for bit in bits:
        if not math.isfinite(bit) or 0.3 * vlogic < bit < 0.7 * vlogic:
            raise RecordError(f"trim bit at {bit:g} V is neither low nor high")
        code = 2 * code + (bit >= 0.7 * vlogic)
    return code


def value_at(frequency, values_db, target):
    frequency = np.asarray(frequency, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise RecordError(f"{target:g} Hz is outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(frequency), values_db))


def psrr_db(data):
    ripple = np.abs(wrdata.column(data, "v(vout)"))
    if np.any(ripple <= 0):
        raise RecordError("vout ripple is zero at some frequency")
    return -20 * np.log10(ripple)


def loop_gain(data):
    loop = -wrdata.column(data, "v(vout)") / wrdata.column(data, "v(sense)")
    return loop


def counts(offsets_mv, codes, residuals_mv, lsb):
    """Residuals above one LSB inside the trim range, and offsets beyond it left off the end code."""
    if not lsb > 0:
        raise RecordError(f"LSB of {lsb:g} mV is not positive")
    if not len(offsets_mv) == len(codes) == len(residuals_mv) or len(offsets_mv) == 0:
        raise RecordError("calibration records are empty or ragged")
    span = 15.5 * lsb
    residual_misses = code_misses = 0
    for offset, code, residual in zip(offsets_mv, codes, residuals_mv):
        if not math.isfinite(residual):
            raise RecordError(f"residual at {offset:g} mV is not finite")
        if abs(offset) <= span:
            residual_misses += abs(residual) > lsb
        else:
            code_misses += code != (31 if offset > 0 else 0)
    return residual_misses, code_misses


def worst_residual(offsets_mv, residuals_mv, lsb):
    """Offset and residual with the largest residual inside the trim range."""
    span = 15.5 * lsb
    inside = [(abs(residual), offset, residual)
              for offset, residual in zip(offsets_mv, residuals_mv) if abs(offset) <= span]
    if not inside:
        raise RecordError("no offset inside the trim range")
    _, offset, residual = max(inside)
    return offset, residual


def lowest_margin(margins):
    """Load and margin of the lowest phase margin, margins by load name."""
    if not margins:
        raise RecordError("no phase margin")
    for name, (margin, _) in margins.items():
        if not math.isfinite(margin):
            raise RecordError(f"phase margin at {name} is not finite")
    name = min(margins, key=lambda key: margins[key][0])
    return name, margins[name][0]


# decks

def calibration_deck(offset_mv, corner):
    return f"""LITOS model calibration, untrimmed input offset {offset_mv:g} mV
.param vdd={corner['vin']} vlogic={corner['vlogic']} iload={CAL_LOAD} esr={ESR}
.include params.sp
.param vos={-offset_mv * 1e-3:.9g}
.include {ROOT}/model/litos_core_trim.sp
.include {ROOT}/benches/board.inc
vvin vin 0 {{vdd}}
vvlogic vlogic 0 {{vlogic}}
vrefsrc refsrc 0 0.6
vvinok vin_ok 0 {{vlogic}}
xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp litos_core_trim
rload vout 0 {{1.2/iload}}

* enable at 2 us, 1 mhz clock until ready as in benches/cal.inc, without the kit buffers
ven en 0 pwl(0 0 2u 0 2.01u {{vlogic}})
vclock clock 0 pulse(0 {{vlogic}} 0.5u 5n 5n 495n 1u)
aclock [clock en] [clock_d en_d] to_logic
acmp [cmp vin_ok] [cmp_d vin_ok_d] to_logic
aready_inv ready_d ready_n_d gate_inv
aclock_gate [clock_d ready_n_d] clock_g_d gate_and
.model gate_inv d_inverter(rise_delay=1n fall_delay=1n)
.model gate_and d_and(rise_delay=1n fall_delay=1n)

* d_cosim maps vector bits msb first
acal [cmp_d vin_ok_d en_d clock_g_d]
+ [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d] litos_cal
.model litos_cal d_cosim simulation="{COSIM}"
aout [ready_d run_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready run t4 t3 t2 t1 t0] from_logic
.model to_logic adc_bridge(in_low={{0.3*vlogic}} in_high={{0.7*vlogic}})
.model from_logic dac_bridge(out_low=0 out_high={{vlogic}} out_undef={{0.5*vlogic}} t_rise=5n t_fall=5n)

.nodeset v(xcore.gate)={{vdd-0.5}} v(vout)=0 v(pad)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(xcore.fb)=0
+ v(xcore.load_a)={{vla0}}
.control
pre_osdi {OSDI}
set num_threads=1
tran 10n 20u 0 50n
meas tran t_ready when v(ready)=0.6 rise=1
meas tran bit4 find v(t4) at=19u
meas tran bit3 find v(t3) at=19u
meas tran bit2 find v(t2) at=19u
meas tran bit1 find v(t1) at=19u
meas tran bit0 find v(t0) at=19u
.endc
.end
"""


def residual_deck(pairs, corner):
    runs = "".join(f"""alterparam vos={-offset_mv * 1e-3:.9g}
alterparam code={code}
reset
op
let residual_{index} = (v(xcore.fb) - v(ref))*1000
let vout_{index} = v(vout)
print residual_{index}
print vout_{index}
""" for index, (offset_mv, code) in enumerate(pairs))
    return f"""LITOS model residual offset in regulation at the codes found
.param vdd={corner['vin']} vlogic={corner['vlogic']} iload={CAL_LOAD} esr={ESR} code=16
.include params.sp
.param vos=0
.include {ROOT}/model/litos_core_trim.sp
.include {ROOT}/benches/board.inc
vvin vin 0 {{vdd}}
vvlogic vlogic 0 {{vlogic}}
vrefsrc refsrc 0 0.6
vt4 t4 0 {{vlogic*(floor(code/16)-2*floor(code/32))}}
vt3 t3 0 {{vlogic*(floor(code/8)-2*floor(code/16))}}
vt2 t2 0 {{vlogic*(floor(code/4)-2*floor(code/8))}}
vt1 t1 0 {{vlogic*(floor(code/2)-2*floor(code/4))}}
vt0 t0 0 {{vlogic*(code-2*floor(code/2))}}
vrun run 0 {{vlogic}}
xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp litos_core_trim
rload vout 0 {{1.2/iload}}
.nodeset v(vout)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6
+ v(xcore.load_a)={{vla0}} v(xcore.gate)={{vg0}} v(xcore.out2)={{vg0}}
.control
pre_osdi {OSDI}
set num_threads=1
{runs}.endc
.end
"""


# runs

def run_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def calibrate(folder, corner):
    def one(offset_mv):
        name = f"cal_{'m' if offset_mv < 0 else 'p'}{abs(offset_mv):06.2f}".replace(".", "p")
        log = ngspice(folder, name, calibration_deck(offset_mv, corner))
        found = values(log, ("t_ready", "bit4", "bit3", "bit2", "bit1", "bit0"), f"{name}.sp")
        bits = [found[f"bit{bit}"] for bit in range(4, -1, -1)]
        return code_from_bits(bits, corner["vlogic"]), found["t_ready"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, OFFSETS_MV))
    codes = [code for code, _ in found]
    ready = [time for _, time in found]

    pairs = list(zip(OFFSETS_MV, codes))
    log = ngspice(folder, "residual", residual_deck(pairs, corner))
    names = [f"residual_{index}" for index in range(len(pairs))]
    names += [f"vout_{index}" for index in range(len(pairs))]
    printed = values(log, names, "residual.sp")
    residuals = [printed[f"residual_{index}"] for index in range(len(pairs))]
    for index, (offset_mv, _) in enumerate(pairs):
        if abs(printed[f"vout_{index}"] - 1.2) > 50e-3:
            raise RecordError(f"no regulation at {offset_mv:g} mV: vout {printed[f'vout_{index}']:.4f} V")
    return codes, residuals, ready


def loads(folder, params, corner):
    results = {}
    for name, iload in LOADS.items():
        run = run_folder(folder / name)
        (run / "params.sp").write_text(param_lines(params))
        header = f".param vdd={corner['vin']} vlogic={corner['vlogic']}"
        deck = model_loop_deck(header, "params.sp", iload, "{vdd-0.8-40*iload}", "loop.txt", "psrr.txt")
        log = ngspice(run, "load", deck)
        op = values(log, ("op_vout", "op_cap"), f"{name}/load.sp")
        if abs(op["op_vout"] - 1.2) > 50e-3 or abs(op["op_cap"] - op["op_vout"]) > 1e-3:
            raise RecordError(f"{name}: model did not regulate, vout {op['op_vout']:.4f} V")
        loop_data = wrdata.read(run / "loop.txt", complex=True)
        supply_data = wrdata.read(run / "psrr.txt", complex=True)
        loop = loop_gain(loop_data)
        margin, crossover = modelfit.phase_margin(loop_data["frequency"], loop)
        rejection = psrr_db(supply_data)
        results[name] = {
            "iload": iload,
            "frequency": loop_data["frequency"],
            "loop": loop,
            "margin": margin,
            "crossover": crossover,
            "psrr_frequency": supply_data["frequency"],
            "psrr": rejection,
            "psrr_1k": value_at(supply_data["frequency"], rejection, 1e3),
            "psrr_100k": value_at(supply_data["frequency"], rejection, 1e5),
        }
    return results


def write_csv(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# plots, small PNGs for doc/plots and the run folder

def plot_calibration(path, offsets_mv, codes, residuals_mv, lsb):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, code_axis = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    code_axis.step(offsets_mv, codes, where="mid", color="tab:blue", linewidth=1)
    code_axis.set_xlabel("untrimmed input offset (mV)", fontsize=8)
    code_axis.set_ylabel("code found", fontsize=8, color="tab:blue")
    code_axis.set_ylim(-1, 32)
    residual_axis = code_axis.twinx()
    residual_axis.plot(offsets_mv, residuals_mv, ".", color="tab:red", markersize=2)
    for level in (-lsb, lsb):
        residual_axis.axhline(level, color="tab:red", linewidth=0.5, linestyle=":")
    residual_axis.set_ylabel("residual (mV)", fontsize=8, color="tab:red")
    for axis in (code_axis, residual_axis):
        axis.tick_params(labelsize=7)
    code_axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_loops(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (gain, phase) = plt.subplots(2, 1, figsize=(4.2, 3.0), dpi=100, sharex=True)
    for name, result in results.items():
        label = f"{result['iload'] * 1e3:g} mA"
        gain.semilogx(result["frequency"], 20 * np.log10(np.abs(result["loop"])), linewidth=1, label=label)
        phase.semilogx(result["frequency"], np.degrees(np.unwrap(np.angle(result["loop"]))), linewidth=1)
    gain.set_ylabel("gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=6)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_psrr(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for result in results.values():
        axis.semilogx(result["psrr_frequency"], result["psrr"], linewidth=1, label=f"{result['iload'] * 1e3:g} mA")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    axis.legend(fontsize=6)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="?", default=str(PARAMS))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one parameter of the file")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plots", default=str(PLOTS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    plots = Path(args.plots)
    corner = CORNERS[CORNER]

    try:
        for path, make in ((OSDI, "make model"), (COSIM, "make logic")):
            if not path.is_file():
                raise RecordError(f"{path} is missing, run {make}")
        params = apply_settings(read_params(args.params), args.set)
        lsb = lsb_mv(params)
        run_folder(out)

        # the calibration decks set vos themselves
        (out / "params.sp").write_text(param_lines({name: value for name, value in params.items() if name != "vos"}))
        print(f"parameters from {args.params}" + (", with " + ", ".join(args.set) if args.set else ""))
        print(f"lsb_mv = {lsb:.4f}")
        print(f"trim_span_mv = {15.5 * lsb:.3f}")

        # calibration over the untrimmed offset
        codes, residuals, ready = calibrate(out, corner)
        write_csv(out / "calibration.csv", ("offset_mv", "code", "residual_mv"),
                  [(float(offset), code, residual) for offset, code, residual in zip(OFFSETS_MV, codes, residuals)])
        residual_misses, code_misses = counts(OFFSETS_MV, codes, residuals, lsb)
        worst_offset, worst = worst_residual(OFFSETS_MV, residuals, lsb)
        inside = sum(abs(offset) <= 15.5 * lsb for offset in OFFSETS_MV)
        print(f"offsets = {len(OFFSETS_MV)}, {inside} inside the trim range")
        print(f"residual_over_lsb = {residual_misses} of {inside} inside the range")
        print(f"code_not_end = {code_misses} of {len(OFFSETS_MV) - inside} beyond the range")
        print(f"worst_residual_mv = {worst:.4f} at {worst_offset:g} mV")
        print(f"t_ready_us = {min(ready) * 1e6:.2f} to {max(ready) * 1e6:.2f} (enable at 2 us)")

        # loop and supply rejection over load
        results = loads(out, params, corner)
        for name, result in results.items():
            loop = result["loop"]
            write_csv(out / f"loop_{name}.csv", ("frequency_hz", "gain_db", "phase_deg"),
                      zip(result["frequency"], 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))))
            write_csv(out / f"psrr_{name}.csv", ("frequency_hz", "psrr_db"),
                      zip(result["psrr_frequency"], result["psrr"]))
            print(f"{name}: pm_deg = {result['margin']:.2f}, fc_khz = {result['crossover'] / 1e3:.2f}, "
                  f"psrr_1k_db = {result['psrr_1k']:.2f}, psrr_100k_db = {result['psrr_100k']:.2f}")
        lowest, margin = lowest_margin({name: (result["margin"], result["crossover"])
                                        for name, result in results.items()})

        plots.mkdir(parents=True, exist_ok=True)
        plot_calibration(plots / "model_code_offset.png", OFFSETS_MV, codes, residuals, lsb)
        plot_loops(plots / "model_loop_load.png", results)
        plot_psrr(out / "model_psrr_load.png", results)
    except (RecordError, BenchError, FitError, WrdataError, OSError, subprocess.SubprocessError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1

    print("summary:")
    print(f"  calibration: lsb {lsb:.3f} mV, {residual_misses} residuals over one lsb inside +-{15.5 * lsb:.2f} mV, "
          f"{code_misses} offsets beyond it off the end code, worst residual {worst:.3f} mV")
    for name, result in results.items():
        print(f"  {result['iload'] * 1e3:g} mA: phase margin {result['margin']:.1f} deg at "
              f"{result['crossover'] / 1e3:.1f} kHz, psrr {result['psrr_1k']:.1f} dB at 1 kHz, "
              f"{result['psrr_100k']:.1f} dB at 100 kHz")
    print(f"  lowest phase margin {margin:.1f} deg at {LOADS[lowest] * 1e3:g} mA")
    print(f"  records in {out}, plots model_code_offset.png and model_loop_load.png in {plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
