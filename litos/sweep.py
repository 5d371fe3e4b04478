import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import gmid, size
from .subckt_params import ParamError, format_number, parse_number, read_params, write_params

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ("signoff",)
CONFIG = "signoff/litos.toml"
BENCH = "loop"
FIGURES = ("pm_deg", "fc_khz")
COPIED = ("spice", "benches", "signoff", "rtl", "build/gds", "build/model")
OPTIONAL = ("build/cosim",)
CORNERS = ("ss_cold", "ff_hot")
LOADS = (1e-3, 20e-3)
FACTORS = (0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0)
SQUARE_STEPS = (-6, -4, -2, 0, 2, 4, 6)
PARAMETERS = ("rz", "cc")
BANK = re.compile(r"^(\s*)(xcc)(\d+)(\s+\S+\s+\S+\s+cap_cmim\b.*)$", re.I)
VOUT = 1.2
MOST_WORKERS = 4
RUN_TIMEOUT = 7200
PLOT_SIZE = (8.0, 5.0)
PLOT_DPI = 100


class SweepError(Exception):
    pass


# reading signoff sim

BENCH_LINE = re.compile(r"^(\w+) (\w+(?: [\w.+-]+=[^\s:]+)*)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: ")
WORD = re.compile(r"(\w+)=(\S+)")


def parse_point(label):
    """The corner and the conditions of a point label such as 'ss_cold esr=0.01 iload=0.02'."""
    corner, *words = label.split()
    conditions = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            conditions[name] = parse_number(value)
        except ParamError:
            conditions[name] = value
    return corner, conditions


def parse_sim(text, bench=BENCH, figures=FIGURES):
    """{point label: {figure: value}} from what 'signoff sim' printed, for the named figures."""
    points = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line.strip())
        if not match or match[1] != bench:
            row = ROW_LINE.match(line.strip())
            if row and row[2] == "not measured":
                raise SweepError(f"row {row[1]} was not measured: {line.strip()}")
            continue
        label, summary = match[2], match[4]
        if match[3]:
            raise SweepError(f"{label}: a mismatch run, where one plain run was expected")
        if label in points:
            raise SweepError(f"{label} is printed twice")
        words = [word.strip() for word in re.sub(r" and \d+ more$", "", summary).split(",")]
        found = {}
        for word in words:
            pair = WORD.fullmatch(word)
            if not pair:
                raise SweepError(f"{bench} {label} failed: {summary}")
            found[pair[1]] = pair[2]
        values = {}
        for name in figures:
            if name not in found:
                raise SweepError(f"{bench} {label} printed no {name} (only {', '.join(found) or 'nothing'})")
            try:
                values[name] = float(found[name])
            except ValueError:
                raise SweepError(f"{bench} {label}: {name}={found[name]} is not one number") from None
            if not math.isfinite(values[name]):
                raise SweepError(f"{bench} {label}: {name}={found[name]} is not finite")
        points[label] = values
    if not points:
        raise SweepError(f"no line of bench {bench} was printed")
    return points


def spec_rows(folder, config=CONFIG, bench=BENCH):
    """{row name: row} for the [[spec]] rows of the configuration and its includes that the bench measures."""
    rows, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(Path(folder) / path, "rb") as stream:
                settings = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"cannot read {path}: {error}") from None
        include = settings.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in settings.get("spec", []):
            if str(row.get("figure", "")).rpartition(".")[0] == bench:
                rows[row["name"]] = row
    return rows


def quantity(row):
    return row["figure"].rpartition(".")[2].lower()


# the cc bank of litos_pass

def read_bank(path):
    """Number of cap_cmim squares that form Cc in litos_pass."""
    body = _pass_body(Path(path).read_text().splitlines(keepends=True), path)
    squares = sum(1 for _, line in body if BANK.match(line))
    if not squares:
        raise SweepError(f"{path}: litos_pass has no cap_cmim bank")
    return squares


def write_bank(path, squares):
    """Repeat the first square of the bank so that it holds the given number."""
    if squares < 1:
        raise SweepError(f"a bank of {squares} squares")
    path = Path(path)
    with open(path, newline="") as stream:
        lines = stream.read().splitlines(keepends=True)
    body = [number for number, line in _pass_body(lines, path) if BANK.match(line)]
    if not body:
        raise SweepError(f"{path}: litos_pass has no cap_cmim bank")
    if body != list(range(body[0], body[0] + len(body))):
        raise SweepError(f"{path}: the cap_cmim bank of litos_pass is not one block")
    text = lines[body[0]].rstrip("\r\n")
    first, ending = BANK.match(text), lines[body[0]][len(text):]
    bank = [f"{first[1]}{first[2]}{index}{first[4]}{ending}" for index in range(1, squares + 1)]
    lines[body[0]:body[-1] + 1] = bank
    with open(path, "w", newline="") as stream:
        stream.write("".join(lines))


def _pass_body(lines, path):
    start = next((number for number, line in enumerate(lines)
                  if re.match(r"\s*\.subckt\s+litos_pass\b", line, re.I)), None)
    if start is None:
        raise SweepError(f"{path}: no subckt litos_pass")
    end = next((number for number in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise SweepError(f"{path}: litos_pass has no .ends")
    return [(number, lines[number]) for number in range(start + 1, end)]


# one folder per value

def folder_name(parameter, value):
    return f"rz_{format_number(value)}" if parameter == "rz" else f"cc_{value}"


def prepare(root, folder, parameter, value):
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED + OPTIONAL:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, folder / name, symlinks=False)
        elif name not in OPTIONAL:
            raise SweepError(f"{source} is missing")
    deck = folder / "spice" / "litos_pass.sp"
    if parameter == "rz":
        write_params(deck, "litos_pass", {"rzl": value})
    else:
        write_bank(deck, value)


def run_point(folder, corner, load, command=None):
    """Records of one signoff sim run at a corner and load, inside the copy."""
    folder = Path(folder)
    name = f"{folder.name} {corner} iload={format_number(load)}"
    arguments = [*(command or SIGNOFF), "sim", CONFIG, BENCH, "-j", "1", "--corner", corner, "--at", f"iload={load:g}"]
    log = folder / f"sweep_{corner}_{format_number(load)}.log"
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"{name}: {error}") from None
    log.write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row is missed, which a sweep expects
    if result.returncode not in (0, 1):
        raise SweepError(f"{name}: signoff sim exited with {result.returncode}, see {log}")
    try:
        points = parse_sim(result.stdout)
    except SweepError as error:
        raise SweepError(f"{name}: {error}, see {log}") from None

    records = []
    for label, figures in points.items():
        where, conditions = parse_point(label)
        if where != corner or not math.isclose(conditions.get("iload", math.nan), load, rel_tol=1e-6):
            raise SweepError(f"{name}: the run printed {label}, not {corner} at iload={load:g}")
        records.append({"corner": corner, "iload": load, "point": label, **figures})
    return records


def run_value(root, folder, parameter, value, corners=CORNERS, loads=LOADS, command=None):
    prepare(root, folder, parameter, value)
    records = []
    for corner in corners:
        for load in loads:
            records += [{"value": value, **record} for record in run_point(folder, corner, load, command)]
    return records


def sweep(root, parameter, values, workers=MOST_WORKERS, corners=CORNERS, loads=LOADS, command=None):
    """Every record, in the order of values. Each failed folder is named in one SweepError."""
    out = Path(root) / "build" / "sweep"
    with ThreadPoolExecutor(max_workers=max(1, min(workers, MOST_WORKERS))) as pool:
        futures = [pool.submit(run_value, root, out / folder_name(parameter, value), parameter, value, corners, loads, command)
                   for value in values]
    records, failures = [], []
    for future in futures:
        try:
            records += future.result()
        except (SweepError, ParamError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise SweepError("\n".join(failures))
    return records


# results

def lengths_around(default, factors=FACTORS):
    """Lengths on a 0.1 um grid, with the default itself in place of its rounded value."""
    return sorted({default if factor == 1 else round(default * factor * 1e7) / 1e7 for factor in factors})


def squares_around(default, steps=SQUARE_STEPS):
    return sorted({default + step for step in steps if default + step >= 1})


def worst_points(records):
    """{(value, corner, iload): the record with the least phase margin there}."""
    worst = {}
    for record in records:
        key = (record["value"], record["corner"], record["iload"])
        if key not in worst or record["pm_deg"] < worst[key]["pm_deg"]:
            worst[key] = record
    return worst


def check_complete(records, parameter, values, corners=CORNERS, loads=LOADS):
    have = worst_points(records)
    missing = [f"{folder_name(parameter, value)} {corner} iload={format_number(load)}"
               for value in values for corner in corners for load in loads if (value, corner, load) not in have]
    if missing:
        raise SweepError(f"no result for {', '.join(missing)}")


def best_value(records):
    """The value whose least phase margin, over every corner, load and condition, is the greatest."""
    least = {}
    for record in records:
        least[record["value"]] = min(least.get(record["value"], math.inf), record["pm_deg"])
    if not least:
        raise SweepError("no records")
    return max(sorted(least), key=lambda value: least[value]), least


def columns(parameter, value):
    """The csv and table columns of one swept value."""
    if parameter == "rz":
        return {"rzl_um": f"{value * 1e6:.4g}", "rz_kohm": f"{size.rz_of_length(value) * 1e-3:.4g}"}
    return {"cc_squares": f"{value}", "cc_pf": f"{size.CC_SQUARE * value * 1e12:.4g}"}


def write_csv(path, records, parameter="rz"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        names = list(columns(parameter, 1))
        writer.writerow([*names, "corner", "iload_ma", "point", "pm_deg", "fc_khz"])
        for record in records:
            swept = columns(parameter, record["value"])
            writer.writerow([*(swept[name] for name in names), record["corner"], f"{record['iload'] * 1e3:g}",
                             record["point"], f"{record['pm_deg']:.6g}", f"{record['fc_khz']:.6g}"])


def table(records, parameter="rz", default=None):
    names = list(columns(parameter, 1))
    lines = [" ".join(f"{name:>10}" for name in names) + f"  {'corner':<8} {'iload_ma':>8} {'pm_deg':>8} {'fc_khz':>9}"]
    for key, record in sorted(worst_points(records).items(), key=lambda item: item[0][0]):
        value, corner, load = key
        mark = "  default" if default is not None and math.isclose(value, default) else ""
        swept = columns(parameter, value)
        lines.append(" ".join(f"{swept[name]:>10}" for name in names) + f"  {corner:<8} {load * 1e3:8.3g} "
                     f"{record['pm_deg']:8.4g} {record['fc_khz']:9.4g}{mark}")
    return "\n".join(lines)


def gate_capacitance(ng, corners=CORNERS, loads=LOADS, table_folder=None):
    """{corner: the largest pass gate capacitance over the loads} from the gm/ID tables."""
    found = {}
    for corner in corners:
        pmos = {("sg13_hv_pmos", corner): gmid.load("sg13_hv_pmos", corner, table_folder)}
        found[corner] = max(size.pass_point(pmos, corner, ng, VOUT, load)["cg"] for load in loads)
    return found


def plot(path, records, parameter="rz", default=None, gate=None, pm_limit=None, other=None):
    """Margin and crossover against the swept value; other is the squares of an rz sweep or the rzl of a cc sweep."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if other is None:
        other = size.CC_SQUARES if parameter == "rz" else None
    worst = worst_points(records)
    values = sorted({key[0] for key in worst})
    corners = list(dict.fromkeys(key[1] for key in worst))
    loads = sorted({key[2] for key in worst})
    scale = 1e-3 if parameter == "rz" else 1e12
    swept = [(size.rz_of_length(value) if parameter == "rz" else size.CC_SQUARE * value) for value in values]
    axis = [value * scale for value in swept]
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    styles = {load: ("o--", "s-")[index == len(loads) - 1] for index, load in enumerate(loads)}

    figure = Figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    FigureCanvasAgg(figure)
    margin, crossover = figure.subplots(2, 1, sharex=True)
    for corner in corners:
        for load in loads:
            points = [worst.get((value, corner, load)) for value in values]
            shown = dict(color=colours[corner], markersize=4, label=f"{corner} {load * 1e3:g} mA")
            margin.plot(axis, [point["pm_deg"] if point else math.nan for point in points], styles[load], **shown)
            crossover.plot(axis, [point["fc_khz"] if point else math.nan for point in points], styles[load], **shown)

    # zero and the rz*cg pole from the kit's sheet values, for the eye only
    fine = [swept[0] * (swept[-1] / swept[0]) ** (step / 40) for step in range(41)]
    fine_axis = [value * scale for value in fine]
    if parameter == "rz":
        rz_values, cc_values = fine, [size.CC_SQUARE * other] * len(fine)
    elif other is not None:
        rz_values, cc_values = [size.rz_of_length(other)] * len(fine), fine
    else:
        rz_values = cc_values = None
    if rz_values:
        crossover.plot(fine_axis, [size.pole(rz, cc) * 1e-3 for rz, cc in zip(rz_values, cc_values)], "k-.",
                       linewidth=1, label="zero, Rz Cc")
        for corner, gate_capacitance_value in (gate or {}).items():
            crossover.plot(fine_axis, [size.pole(rz, gate_capacitance_value) * 1e-3 for rz in rz_values], ":",
                           color=colours.get(corner, "grey"), linewidth=1.5, label=f"pole Rz Cg, {corner}")
    if pm_limit is not None:
        margin.axhline(pm_limit, color="red", linewidth=0.8, label=f"limit {pm_limit:g} deg")
    if default is not None:
        marked = size.rz_of_length(default) if parameter == "rz" else size.CC_SQUARE * default
        label = f"default {format_number(default)}" if parameter == "rz" else f"default {default} squares"
        for axes in (margin, crossover):
            axes.axvline(marked * scale, color="grey", linewidth=1, label=label)

    margin.set_ylabel("phase margin (deg)")
    crossover.set_ylabel("frequency (kHz)")
    crossover.set_yscale("log")
    if parameter == "rz":
        crossover.set_xlabel(f"Rz at {size.RPPD_SHEET:g} ohm/sq (kohm)")
    else:
        crossover.set_xlabel("Cc in 75 um squares of cap_cmim (pF)")
    for axes in (margin, crossover):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    margin.set_title(f"Loop against {'Rz' if parameter == 'rz' else 'Cc'}, least phase margin over the other conditions", fontsize=9)
    figure.subplots_adjust(left=0.09, right=0.78, top=0.93, bottom=0.1, hspace=0.12)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def phase_margin_limit(root):
    rows = spec_rows(root).values()
    return max((row["min"] for row in rows if quantity(row) == "pm_deg" and "min" in row), default=None)


def pass_defaults(path):
    params = read_params(path).get("litos_pass")
    if params is None or not {"ng", "rzl"} <= params.keys():
        raise SweepError(f"{path} has no litos_pass with ng and rzl")
    return round(parse_number(params["ng"])), parse_number(params["rzl"]), read_bank(path)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m litos.sweep", description="Sweep Rz or Cc and run the loop bench at each.")
    parser.add_argument("parameter", choices=PARAMETERS)
    parser.add_argument("--workers", type=int, default=MOST_WORKERS, choices=range(1, MOST_WORKERS + 1))
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder to copy from and write into")
    parser.add_argument("--tables", type=Path, help="folder of the gm/ID tables (default build/gmid)")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    parameter = args.parameter

    try:
        ng, rzl, squares = pass_defaults(root / "spice" / "litos_pass.sp")
        if parameter == "rz":
            default, other, values = rzl, squares, lengths_around(rzl)
        else:
            default, other, values = squares, rzl, squares_around(squares)
        records = sweep(root, parameter, values, args.workers)
        check_complete(records, parameter, values)
        write_csv(root / "build" / "sweep" / f"{parameter}.csv", records, parameter)
        try:
            gate = gate_capacitance(ng, table_folder=args.tables)
        except (gmid.TableError, OSError) as error:
            gate = None
            print(f"note: the Rz*Cg pole is not marked: {error}", file=sys.stderr)
        plot(root / "doc" / "plots" / f"{parameter}_sweep.png", records, parameter, default, gate,
             phase_margin_limit(root), other)
        best, least = best_value(records)
    except (SweepError, ParamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    name, shown = ("rzl", format_number) if parameter == "rz" else ("squares", str)
    print(table(records, parameter, default))
    print(f"default {name} = {shown(default)}, least phase margin {least[default]:.4g} deg")
    print(f"best {name} = {shown(best)}, least phase margin {least[best]:.4g} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
