import argparse
import sys
from pathlib import Path

from litos.corners import CORNERS


class RuntimesError(Exception):
    pass


def corner_of(point, corners):
    """The corner a run folder belongs to: the longest corner name that starts its name."""
    matches = [name for name in corners if point == name or point.startswith(name + "_")]
    if not matches:
        raise RuntimesError(f"run folder {point}: no known corner")
    return max(matches, key=len)


def collect(folder, corners=CORNERS):
    """(bench, corner, seconds) of every ngspice run under folder/spec.

    signoff writes run.log.cmd as it starts ngspice and run.log until it ends,
    so the run took the time between the two files' modification times.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RuntimesError(f"{folder}: no spec folder")
    runs = []
    for log in sorted(spec.glob("*/*/run.log")):
        command = log.with_name("run.log.cmd")
        if not command.is_file():
            raise RuntimesError(f"{log}: no run.log.cmd beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RuntimesError(f"{log}: ends before it starts")
        runs.append((log.parent.parent.name, corner_of(log.parent.name, corners), seconds))
    if not runs:
        raise RuntimesError(f"{folder}: no run.log under spec/")
    return runs


def table(runs):
    """Rows (bench, runs, CPU-minutes, {corner: CPU-minutes}) sorted by CPU time, and the totals."""
    benches = {}
    for bench, corner, seconds in runs:
        entry = benches.setdefault(bench, {"runs": 0, "seconds": 0.0, "corners": {}})
        entry["runs"] += 1
        entry["seconds"] += seconds
        entry["corners"][corner] = entry["corners"].get(corner, 0.0) + seconds
    rows = [(bench, entry["runs"], entry["seconds"] / 60, {corner: value / 60 for corner, value in entry["corners"].items()})
            for bench, entry in benches.items()]
    rows.sort(key=lambda row: (-row[2], row[0]))
    total = (sum(row[1] for row in rows), sum(row[2] for row in rows))
    return rows, total


def markdown(rows, total, corners):
    used = [name for name in corners if any(name in row[3] for row in rows)]
    lines = ["| Bench | Runs | CPU-min | " + " | ".join(used) + " |",
             "| --- | --- | --- | " + " | ".join("---" for _ in used) + " |"]
    for bench, count, minutes, by_corner in rows:
        cells = [f"{by_corner[name]:.1f}" if name in by_corner else "" for name in used]
        lines.append(f"| {bench} | {count} | {minutes:.1f} | " + " | ".join(cells) + " |")
    lines.append(f"| total | {total[0]} | {total[1]:.1f} | " + " | ".join("" for _ in used) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs and CPU-minutes by bench in a signoff out folder")
    parser.add_argument("folder", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        runs = [run for folder in arguments.folder for run in collect(folder)]
    except RuntimesError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(markdown(*table(runs), list(CORNERS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
