import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from litos.wrdata import WrdataError, column, read  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/litos.toml"
OUT = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"

# bench, its --at settings, the data file that the deck writes
RUNS = {
    "loop_1ma": ("loop", ["iload=1e-3", "esr=0.01"], "loop_ac.txt"),
    "loop_20ma": ("loop", ["iload=20e-3", "esr=0.01"], "loop_ac.txt"),
    "psrr": ("psrr", [], "psrr_ac.txt"),
    "startup_1ma": ("startup", ["iload=1e-3"], "startup_tran.txt"),
    "startup_20ma": ("startup", ["iload=20e-3"], "startup_tran.txt"),
    "loadstep": ("loadstep", [], "loadstep_tran.txt"),
    "startup_sink": ("startup", ["iload=20e-3", "sink=1"], "startup_tran.txt"),
    "limit": ("limit", [], "limit_dc.txt"),
    "short": ("short", [], "short_tran.txt"),
}


class PlotError(Exception):
    pass


def simulate(key, corner):
    bench, settings, data = RUNS[key]
    out = OUT / key
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    subprocess.run(command, cwd=ROOT, check=False)
    found = sorted(out.glob(f"spec/{bench}/*/{data}"))
    if not found:
        raise PlotError(f"{key}: no {data} under {out}")

    # rows with more settings (startup's supply resistance) add runs; the
    # plain one has the shortest folder name
    return read(min(found, key=lambda path: len(path.parent.name)))


def figure(width=4.2, height=2.8):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / name)
    plt.close(fig)


def plot_loop(data):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(4.2, 4.0), dpi=100, sharex=True)
    for label, columns in data.items():
        frequency = column(columns, "frequency")
        gain.semilogx(frequency, column(columns, "loop_db"), label=label)
        phase.semilogx(frequency, column(columns, "loop_deg"), label=label)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7)
    save(fig, "loop.png")


def plot_psrr(columns):
    fig, axis = figure()
    axis.semilogx(column(columns, "frequency"), column(columns, "psrr_db"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    save(fig, "psrr.png")


def plot_startup(data):
    fig, axis = figure()
    for label, columns in data.items():
        time_us = [t * 1e6 for t in column(columns, "time")]
        axis.plot(time_us, column(columns, "v(vout)"), label=f"vout, {label}")
    columns = next(iter(data.values()))
    time_us = [t * 1e6 for t in column(columns, "time")]
    axis.plot(time_us, column(columns, "v(en)"), linewidth=0.6, label="en")
    axis.plot(time_us, column(columns, "v(ready)"), linewidth=0.6, label="ready")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7)
    save(fig, "startup.png")


def plot_loadstep(columns):
    fig, axis = figure()
    time_us = [t * 1e6 for t in column(columns, "time")]
    axis.plot(time_us, [v * 1e3 for v in column(columns, "v(vout)")])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (mV)")
    save(fig, "loadstep.png")


def plot_inrush(data):
    fig, axis = figure()
    for label, columns in data.items():
        time_us = [t * 1e6 for t in column(columns, "time")]
        axis.plot(time_us, column(columns, "supply_ma"), linewidth=0.8, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("supply current (mA)")
    axis.legend(fontsize=7)
    save(fig, "inrush.png")


def plot_limit(columns):
    fig, axis = figure()
    axis.plot([i * 1e3 for i in column(columns, "load")], column(columns, "v(vout)"))
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("vout (V)")
    save(fig, "limit.png")


def plot_short(columns):
    fig, (voltage, current) = plt.subplots(2, 1, figsize=(4.2, 4.0), dpi=100, sharex=True)
    time_us = [t * 1e6 for t in column(columns, "time")]
    voltage.plot(time_us, column(columns, "v(vout)"), label="vout")
    voltage.plot(time_us, column(columns, "v(pgood)"), linewidth=0.6, label="pgood")
    current.plot(time_us, column(columns, "supply_ma"))
    voltage.set_ylabel("voltage (V)")
    current.set_ylabel("supply current (mA)")
    current.set_xlabel("time (us)")
    for axis in (voltage, current):
        axis.grid(True, which="both", linewidth=0.3)
    voltage.legend(fontsize=7)
    save(fig, "short.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        runs = {key: simulate(key, args.corner) for key in RUNS}
        plot_loop({"1 mA": runs["loop_1ma"], "20 mA": runs["loop_20ma"]})
        plot_psrr(runs["psrr"])
        plot_startup({"1 mA": runs["startup_1ma"], "20 mA": runs["startup_20ma"]})
        plot_loadstep(runs["loadstep"])
        plot_inrush({"1 mA": runs["startup_1ma"], "20 mA": runs["startup_20ma"],
                     "20 mA sink": runs["startup_sink"]})
        plot_limit(runs["limit"])
        plot_short(runs["short"])
    except (PlotError, WrdataError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
