import argparse
import os
import re
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("command", choices=["sim"])
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("-j", type=int)
parser.add_argument("--corner", required=True)
parser.add_argument("--at", required=True)
args = parser.parse_args()

if os.environ.get("SWEEP_FAKE_EXIT"):
    print("SIGNOFF ERROR: the configuration cannot be read")
    sys.exit(int(os.environ["SWEEP_FAKE_EXIT"]))

text = Path("spice/litos_pass.sp").read_text()
rzl = float(re.search(r"\brzl=([\d.]+)u\b", text)[1])
squares = len(re.findall(r"^xcc\d+ ", text, re.M))
load = float(args.at.split("=")[1])
spec = Path("build/signoff/litos.sim.loop/spec")
spec.mkdir(parents=True, exist_ok=True)

# phase margin rises with rz, cc and load, crossover falls with rz
rows, lines = [], []
for esr, extra in ((0.01, 0.0), (0.1, 2.0)):
    where = f"{args.corner} esr={esr} iload={load}"
    margin = 30 + rzl / 4 + 2 * (squares - 3) + 1000 * load + extra + (1.5 if args.corner == "ss_cold" else 0) + 0.000123
    crossover = 8000 / rzl * (1 + 10 * load)
    if Path.cwd().name == os.environ.get("SWEEP_FAKE_FAIL"):
        lines.append(f"{args.bench} {where}: ngspice: Error: no such vector pm; see {spec}/run.log")
    else:
        lines.append(f"{args.bench} {where}: dc_gain_db=60.5, pm_deg={margin:.5g}, fc_khz={crossover:.5g}")
        rows.append(f"phase_margin,{where},{margin:.9g},deg,configured")
print("\n".join(lines))
print(f"Not a sign-off. Configured netlists; runs in {spec}")
sys.exit(int(len(rows) < 2 or any(float(row.split(",")[2]) < 45 for row in rows)))
