import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from litos import modelfit, wrdata
from litos.modelfit import FitError
from litos.wrdata import WrdataError

ROOT = Path.cwd()
OSDI = ROOT / "build" / "model" / "litos.osdi"
LOADS = (1e-3, 4.5e-3, 20e-3)
ESR = 0.01
LOAD = 1e-3


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(kit.glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no compiled device models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {library}" for library in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}.sp")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            raise BenchError(f"{name}.sp: {line.strip()}")
    return log


def values(log, names, deck):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            try:
                found[parts[0]] = float(parts[2])
            except ValueError:
                raise BenchError(f"{deck}: unreadable {parts[0]}: {parts[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no " + ", ".join(missing))
    return found


# the transistor loop at 1 mA, then the same operating point driven at load_a and at the gate

def closed_deck(env, folder):
    vectors = "v(vout) v(sense) v(ref) v(xcore.fb) v(xcore.load_a) v(xcore.gate)"
    return f"""LITOS closed loop at 1 mA for the model's parameters and the transistors' margin
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param iload={LOAD} esr={ESR} code=16 runlevel=1
.include {ROOT}/spice/litos_core.sp
.include {ROOT}/benches/board.inc
.include {ROOT}/benches/fixed.inc
.include {os.environ.get('PDK_ROOT', '/nokit')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vvin vin 0 {{vdd}}
vvlogic vlogic 0 {{vlogic}}
vrefsrc refsrc 0 0.6
xcore vin 0 vlogic ibias ref vout sense t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core
rload vout 0 {{1.2/iload}}
vinject sense vout dc 0 ac 1
iinjload 0 xcore.load_a dc 0 ac 0
iinjgate 0 xcore.gate dc 0 ac 0

.nodeset v(vout)=1.2 v(sense)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6 v(vin_ok)={{vlogic}}
+ v(xcore.gate)={{vdd-0.8-40*iload}} v(xcore.out2)={{vdd-0.8-40*iload}}
* as in the loop bench, a femtofarad on every node lets the transient operating
* point step on; without it the point failed at tt once the slew clamps were in
.options method=gear rshunt=1e10 cshunt=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 100n 200u 0
op
let op_vout = v(vout)
let op_cap = v(n3)
let op_fb = v(xcore.fb)
let op_ref = v(ref)
let op_load_a = v(xcore.load_a)
let op_load_b = v(xcore.load_b)
let op_gate = v(xcore.gate)
let op_divider = -i(vinject)
print op_vout
print op_cap
print op_fb
print op_ref
print op_load_a
print op_load_b
print op_gate
print op_divider
ac dec 40 1 100meg
wrdata closed_loop.txt {vectors}
alter @vinject[acmag]=0
alter @iinjload[acmag]=1
ac dec 40 1 100meg
wrdata closed_load_a.txt {vectors}
alter @iinjload[acmag]=0
alter @iinjgate[acmag]=1
ac dec 40 1 100meg
wrdata closed_gate.txt {vectors}
.endc
.end
"""


# the pass device and its Rz, Cc alone, gate swept at dc to find each load current

def sweep_deck(env, vout, vdd):
    return f"""LITOS pass device current against gate voltage
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
vvin vin 0 {{vdd}}
vvout vout 0 {vout:.9g}
vvgate gate 0 {vdd - 1:.6g}
xpass vin gate vout 0 isense litos_pass
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvgate {max(vdd - 2.5, 0):.6g} {vdd - 0.2:.6g} 0.5m
wrdata pass_sweep.txt i(vvout)
.endc
.end
"""


def gate_for(sweep_gate, sweep_current, target):
    # current falls as the gate rises
    order = np.argsort(sweep_current)
    current = sweep_current[order]
    if np.any(np.diff(current) <= 0) or not current[0] < target < current[-1]:
        raise BenchError(f"pass current {target:g} A is not reached in the gate sweep")
    return float(np.interp(target, current, sweep_gate[order]))


def pass_deck(env, vout, gates):
    runs = "".join(f"""alterparam vgate={gate:.10g}
reset
op
let op_current_{index} = i(vvout)
print op_current_{index}
alter @vvgate[acmag]=1
alter @vvout[acmag]=0
ac dec 20 10 10meg
wrdata pass_gate_{index}.txt v(gate) v(xpass.comp) i(vvin) i(vvgate)
alter @vvgate[acmag]=0
alter @vvout[acmag]=1
ac dec 20 10 10meg
wrdata pass_vout_{index}.txt v(vout) i(vvin)
""" for index, gate in enumerate(gates))
    return f"""LITOS pass device and compensation at the closed-loop output voltage
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param vgate=2
vvin vin 0 {{vdd}}
vvout vout 0 dc {vout:.9g} ac 0
vvgate gate 0 dc {{vgate}} ac 0
xpass vin gate vout 0 isense litos_pass
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""


# dac currents at the closed-loop load_a and load_b, codes 0 and 31

def dac_deck(env, load_a, load_b):
    bits = " ".join(f"vb{bit} b{bit} 0 {{vdd*code{bit}}}\nvb{bit}b b{bit}b 0 {{vdd*(1-code{bit})}}\n"
                    for bit in range(5))
    runs = []
    for code in (0, 31):
        # ngspice takes only the first assignment of an alterparam line
        settings = "".join(f"alterparam code{bit}={(code >> bit) & 1}\n" for bit in range(5))
        runs.append(f"""{settings}reset
op
let dac_a_{code} = i(vloada)
let dac_b_{code} = i(vloadb)
print dac_a_{code}
print dac_b_{code}
""")
    return f"""LITOS trim dac currents at the closed-loop load voltages
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param code0=0 code1=0 code2=0 code3=0 code4=0
vvin vin 0 {{vdd}}
vvlogic vlogic 0 {{vlogic}}
vref ref 0 0.6
iibias vin ibias 5u
xbias vin 0 vlogic ibias ref pbias nbias vin_ok litos_bias
xdac 0 nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b litos_trimdac
vloada load_a 0 {load_a:.9g}
vloadb load_b 0 {load_b:.9g}
{bits}
.control
set num_threads=1
{''.join(runs)}.endc
.end
"""


# down-shifter swept on its input, enabled as in comparator mode

def comparator_deck(env, vdd):
    return f"""LITOS down-shifter transfer for the comparator model
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
vvin vin 0 {{vdd}}
vvlogic vlogic 0 {{vlogic}}
vref ref 0 0.6
iibias vin ibias 5u
xbias vin 0 vlogic ibias ref pbias nbias vin_ok litos_bias
xdn vin 0 vlogic nbias in vin cmp litos_downshift
vin_sweep in 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin_sweep 0 {vdd:.6g} 1m
wrdata comparator.txt v(cmp)
.endc
.end
"""


# the model's loop at one load, broken at the divider top as in the loop bench,
# and its supply rejection when a file is named for it

def model_loop_deck(header, params, iload, gate_nodeset, loop_file, supply_file=None):
    supply = "" if supply_file is None else f"""alter @vinject[acmag]=0
alter @vvin[acmag]=1
ac dec 40 1 100meg
wrdata {supply_file} v(vout)
"""
    title = "loop and supply rejection" if supply_file else "loop"
    return f"""LITOS behavioural model {title} at {iload * 1e3:g} mA
{header}
.include {params}
.param iload={iload} esr={ESR}
.include {ROOT}/model/litos_core_model.sp
.include {ROOT}/benches/board.inc
vvin vin 0 dc {{vdd}} ac 0
vvlogic vlogic 0 {{vlogic}}
vrefsrc refsrc 0 0.6
xcore vin 0 vlogic ibias ref vout sense cmp litos_core_model code=16
rload vout 0 {{1.2/iload}}
vinject sense vout dc 0 ac 1
.nodeset v(vout)=1.2 v(sense)=1.2 v(pad)=1.2 v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(xcore.fb)=0.6
+ v(xcore.load_a)={{vla0}} v(xcore.gate)={gate_nodeset}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_vout = v(vout)
let op_cap = v(n3)
print op_vout
print op_cap
ac dec 40 1 100meg
wrdata {loop_file} v(vout) v(sense)
{supply}.endc
.end
"""


def read_sweep(path, name):
    data = wrdata.read(path)
    return next(iter(data.values())), wrdata.column(data, name)


def loop_margin(path):
    data = wrdata.read(path, complex=True)
    loop = -wrdata.column(data, "v(vout)") / wrdata.column(data, "v(sense)")
    return modelfit.phase_margin(data["frequency"], loop)


def measure(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    vlogic = float(env["SIGNOFF_VLOGIC"])

    # closed loop
    log = ngspice(folder, "closed", closed_deck(env, folder))
    names = ("op_vout", "op_cap", "op_fb", "op_ref", "op_load_a", "op_load_b", "op_gate", "op_divider")
    op = values(log, names, "closed.sp")
    if abs(op["op_vout"] - 1.2) > 50e-3 or abs(op["op_cap"] - op["op_vout"]) > 1e-3:
        raise BenchError(f"closed loop did not settle: vout {op['op_vout']:.4f} V, capacitor {op['op_cap']:.4f} V")
    loop_run = wrdata.read(folder / "closed_loop.txt", complex=True)
    load_a_run = wrdata.read(folder / "closed_load_a.txt", complex=True)
    gate_run = wrdata.read(folder / "closed_gate.txt", complex=True)

    # pass device
    currents = [load + op["op_divider"] for load in LOADS]
    ngspice(folder, "sweep", sweep_deck(env, op["op_vout"], vdd))
    sweep_gate, sweep_current = read_sweep(folder / "pass_sweep.txt", "i(vvout)")
    gates = [gate_for(sweep_gate, sweep_current, current) for current in currents]
    log = ngspice(folder, "pass", pass_deck(env, op["op_vout"], gates))
    printed = values(log, [f"op_current_{index}" for index in range(len(LOADS))], "pass.sp")
    for index, current in enumerate(currents):
        if abs(printed[f"op_current_{index}"] - current) > 1e-3 * current:
            raise BenchError(f"pass device missed {current:g} A")
    device = []
    for index in range(len(LOADS)):
        gate_data = wrdata.read(folder / f"pass_gate_{index}.txt", complex=True)
        vout_data = wrdata.read(folder / f"pass_vout_{index}.txt", complex=True)
        device.append(modelfit.pass_device(gate_data["frequency"], gate_data, vout_data))
    params = {}
    params["ip0"] = currents[0]
    params["vsg0"] = vdd - gates[0]
    params["vsd0"] = vdd - op["op_vout"]
    for name, key in (("gm0", "gm"), ("gds0", "gds"), ("cgs0", "cgs"), ("cgd0", "cgd")):
        value, slope = modelfit.power_law(currents, [entry[key] for entry in device], currents[0])
        params[name] = device[0][key]
        params["k" + name[:-1]] = slope
    params["rz"] = device[0]["rz"]
    params["cc"] = device[0]["cc"]
    if not 0 < params["kgm"] < 0.95:
        raise BenchError(f"pass gm rises as current to the power {params['kgm']:.3f}, outside the model's range")

    # stages
    frequency = loop_run["frequency"]
    first = modelfit.first_stage(frequency, loop_run, load_a_run)
    second = modelfit.second_stage(frequency, loop_run, gate_run, params["cgs0"], params["cgd0"],
                                   params["rz"], params["cc"])

    # trim dac and offset
    log = ngspice(folder, "dac", dac_deck(env, op["op_load_a"], op["op_load_b"]))
    dac = values(log, ("dac_a_0", "dac_b_0", "dac_a_31", "dac_b_31"), "dac.sp")
    # the sources deliver what the dac sinks, so their currents are negative
    sunk_a = (-dac["dac_a_0"], -dac["dac_a_31"])
    sunk_b = (-dac["dac_b_0"], -dac["dac_b_31"])
    itrim = modelfit.trim_step(sunk_a, sunk_b, (0, 31))

    # comparator
    ngspice(folder, "comparator", comparator_deck(env, vdd))
    sweep_in, sweep_out = read_sweep(folder / "comparator.txt", "v(cmp)")
    vth, vwidth = modelfit.comparator(sweep_in, sweep_out, vlogic)

    # divider from its dc current and tap
    total = op["op_vout"] / op["op_divider"]
    rbot = total * op["op_fb"] / op["op_vout"]

    params.update(first)
    params.update(second)
    params.update({
        "vos": op["op_ref"] - op["op_fb"] - itrim * 0.5 / first["gm1"],
        "itail": 80e-6,
        "itrim": itrim,
        "vla0": op["op_load_a"],
        "vg0": op["op_gate"],
        "i2": 2.5e-6,
        "rtop": total - rbot,
        "rbot": rbot,
        "cfb": 20e-15,
        "vth": vth,
        "vwidth": vwidth,
    })
    return params


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing, run make model")
        spiceinit(folder)
        params = measure(env, folder)
        params_path = folder / "model_params.sp"
        modelfit.write_params(params_path, params)
        for name, value in params.items():
            print(f"{name} = {value:.6g}")

        deck = model_loop_deck(f".include {env['SIGNOFF_HEADER']}", params_path, LOAD, "{vg0}", "model_loop.txt")
        ngspice(folder, "model", deck)
        model_deg, model_fc = loop_margin(folder / "model_loop.txt")
        transistor_deg, transistor_fc = loop_margin(folder / "closed_loop.txt")
    except (BenchError, FitError, WrdataError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"pm_model_deg = {model_deg:.3f}")
    print(f"pm_transistor_deg = {transistor_deg:.3f}")
    print(f"pm_error_deg = {modelfit.pm_error(model_deg, transistor_deg):.3f}")
    print(f"fc_model_khz = {model_fc / 1e3:.3f}")
    print(f"fc_transistor_khz = {transistor_fc / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
