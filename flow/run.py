#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "litos_cal"
OUTPUTS = ("logs", "objects", "reports", "results", "timing")
FLOW_TIMEOUT = 900
TIMING_TIMEOUT = 300

# liberty and wiring scale of each timing corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}

# detailed routing's DRC report
VIOLATION = re.compile(r"violation type: \S.*")
DETAIL = re.compile(r"\s+(srcs: .*|bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+)")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def route_violations(report_path, log_path):
    """Violations left by detailed routing, from its DRC report and its log, which must agree."""
    log = read(log_path)
    if "DRT-0198" not in log:
        raise FlowError(f"detailed routing did not complete in {log_path}")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError(f"no violation count in {log_path}")
    logged = int(counts[-1])

    # the report is empty when routing is clean
    listed = 0
    for line in read(report_path).splitlines():
        if VIOLATION.fullmatch(line):
            listed += 1
        elif line.strip() and not DETAIL.fullmatch(line):
            raise FlowError(f"unexpected line in {report_path}: {line.strip()}")
    if listed != logged:
        raise FlowError(f"{report_path} lists {listed} violations and {log_path} counts {logged}")
    return listed


def worst_slacks(log_path):
    """Worst setup and hold slack in ns, from report_worst_slack -max and -min."""
    log = read(log_path)
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {check}' line in {log_path}, found {len(found)}")
        try:
            slack = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {check} in {log_path} is not a number: {found[0]}") from None
        if not abs(slack) < 1e6:
            raise FlowError(f"worst slack {check} in {log_path} is {found[0]}, so nothing is constrained")
        slacks.append(slack)
    return tuple(slacks)


def worse(*slacks):
    return min(slacks)


def run(command, log, cwd, env, timeout):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow(work, env):
    for folder in OUTPUTS:
        shutil.rmtree(work / folder, ignore_errors=True)
    # stages run one at a time, because in parallel make asks for 2_1_floorplan.sdc
    # before the floorplan step has written it; NUM_CORES still gives openroad two threads
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", "-j", "1",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    run(command, work / "flow.log", work, env, FLOW_TIMEOUT)


def timing(work, env, corner):
    liberty, scale = CORNERS[corner]
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    corner_env = dict(
        env,
        LITOS_CORNER=corner,
        LITOS_LIBERTY=f"{env['PDK_ROOT']}/{PLATFORM}/libs.ref/sg13g2_stdcell/lib/{liberty}",
        LITOS_RC_SCALE=str(scale),
        LITOS_ODB=str(results / "6_final.odb"),
        LITOS_SDC=str(FLOW / "litos_cal.sdc"),
        LITOS_RCX=f"{env['FLOW_HOME']}/platforms/{PLATFORM}/rcx_patterns.rules",
        LITOS_REPORTS=str(reports),
    )
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"missing {results / '6_final.odb'}")
    log = reports / f"{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
    run(command, log, work, corner_env, TIMING_TIMEOUT)
    return worst_slacks(log)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, LITOS_ROOT=str(ROOT), NUM_CORES="2")

    flow(work, env)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    slack = {corner: timing(work, env, corner) for corner in CORNERS}
    for corner, (setup, hold) in slack.items():
        print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)

    # each corner reports the worse of setup and hold
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worse(*slack['slow']):.4f}")
    print(f"slack_fast_ns = {worse(*slack['fast']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
