import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "litos_cal.sv"
BENCHES_DIR = ROOT / "benches" / "logic"
ANALOG = BENCHES_DIR / "litos_cal_analog.sv"

TOOLS = ("iverilog", "vvp")
TIMEOUT = 300
FINISHED = re.compile(r"\$finish called at \d+")


class LogicBenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    sources: tuple
    figure: str
    marker: str


BENCHES = (
    Bench("litos_cal_bench", (RTL, ANALOG, BENCHES_DIR / "litos_cal_bench.sv"), "failures", "FAIL "),
    Bench("litos_cal_reset", (RTL, ANALOG, BENCHES_DIR / "litos_cal_reset.sv"), "unknown_outputs", "UNKNOWN "),
)


def parse(output, figure, marker):
    """Return the figure and the report lines behind it, from one simulation's output."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=(.*)$")
    values = [match.group(1).strip() for line in output.splitlines() if (match := pattern.match(line))]
    if not values:
        raise LogicBenchError(f"no line {figure} = N")
    if len(values) > 1:
        raise LogicBenchError(f"{figure} printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicBenchError(f"unreadable figure: {figure} = {values[0]}")

    # the bench prints one line for each count, so a mismatch means a broken bench
    count = int(values[0])
    reports = [line for line in output.splitlines() if line.startswith(marker)]
    if len(reports) != count:
        raise LogicBenchError(f"{figure} = {count} but {len(reports)} lines start with {marker.strip()}")

    if not FINISHED.search(output):
        raise LogicBenchError("the simulation did not reach $finish")
    return count, reports


def missing_tools():
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def run_bench(bench, work, timeout=TIMEOUT):
    image = work / f"{bench.name}.vvp"
    image.unlink(missing_ok=True)

    # compile
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    command += [str(source) for source in bench.sources]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{bench.name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"iverilog exited with {result.returncode}\n{result.stderr[-2000:]}")

    # simulate
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicBenchError(f"vvp did not finish within {timeout} s") from error
    (work / f"{bench.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp exited with {result.returncode}\n{(result.stdout + result.stderr)[-2000:]}")
    return parse(result.stdout, bench.figure, bench.marker)


def work_dir():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def main(benches=BENCHES, timeout=TIMEOUT):
    missing = missing_tools()
    if missing:
        print(f"logic bench: missing tools: {', '.join(missing)}", file=sys.stderr)
        return 2

    work = work_dir()
    status = 0
    for bench in benches:
        try:
            count, reports = run_bench(bench, work, timeout)
        except LogicBenchError as error:
            print(f"{bench.name}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in reports:
            print(f"{bench.name}: {line}")
        print(f"{bench.figure} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
