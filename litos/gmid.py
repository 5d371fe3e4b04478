import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import corners

KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
SPICEINIT = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

CORNERS = {name: (corner["mos"], corner["temp"]) for name, corner in corners.CORNERS.items()}

DEVICES = {
    "sg13_hv_nmos": [0.45e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6],
    "sg13_hv_pmos": [0.4e-6, 1e-6, 2e-6, 4e-6, 8e-6],
}

WIDTH = 10e-6
VDS = [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4]
VGS_STOP = 3.6
VGS_STEP = 0.01
COLUMNS = ["l", "vds", "vgs", "id", "gm", "gds", "cgg"]
OUTPUTS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


class TableError(Exception):
    pass


# deck

def deck(device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    section, temp = CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* gm/id table {device} {corner}",
             f".lib {MODELS} {section}",
             f".temp {temp}",
             "vd d 0 0",
             "vg g 0 0"]
    for index, length in enumerate(DEVICES[device]):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH:.6g} l={length:.6g} ng=1")
    vectors = [f"@n.xm{index}.n{device}[{name}]" for index in range(len(DEVICES[device])) for name in OUTPUTS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for vds in VDS:
        lines += [f"alter vd dc = {sign * vds:g}",
                  f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
                  f"wrdata vds_{vds:g}.txt " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder):
    folder = Path(folder)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    # the kit's .spiceinit finds the OSDI models through $PDK, which may name another kit here
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise TableError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise TableError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def parse_wrdata(path, lengths):
    with open(path) as stream:
        header = stream.readline().split()
        rows = [[float(word) for word in line.split()] for line in stream if line.strip()]
    expected = 1 + len(lengths) * len(OUTPUTS)
    if len(header) != expected or not rows or any(len(row) != expected for row in rows):
        raise TableError(f"{path} does not hold {expected} columns")
    data = np.array(rows)
    points = []
    for index, length in enumerate(lengths):
        block = data[:, 1 + index * len(OUTPUTS):1 + (index + 1) * len(OUTPUTS)]
        ids, gm, gds, cgg, cgsol, cgdol = block.T
        # PSP reports cgg without the overlaps, so they are added back for the gate load
        total = cgg + cgsol + cgdol
        for vgs, values in zip(np.abs(data[:, 0]), zip(np.abs(ids), np.abs(gm), np.abs(gds), total)):
            points.append([length, None, vgs, *values])
    return points


# generation and cache

def table_path(device, corner, folder=None):
    return Path(folder or TABLES) / f"{device}_{corner}.csv"


def generate(device, corner, folder=None):
    path = table_path(device, corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    lengths = DEVICES[device]
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        run_ngspice(deck(device, corner), work)
        rows = []
        for vds in VDS:
            for point in parse_wrdata(Path(work) / f"vds_{vds:g}.txt", lengths):
                point[1] = vds
                rows.append(point)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)
    temporary.replace(path)
    return path


def ensure(device, corner, folder=None):
    path = table_path(device, corner, folder)
    if path.exists() and path.stat().st_mtime > Path(__file__).stat().st_mtime:
        return path
    return generate(device, corner, folder)


def load(device, corner, folder=None):
    return Table.read(ensure(device, corner, folder))


# lookup

class Table:
    def __init__(self, rows, source="table"):
        self.source = source
        self.curves = {}
        for row in rows:
            key = (row[0], row[1])
            self.curves.setdefault(key, []).append(row[2:])
        if not self.curves:
            raise TableError(f"{source} holds no points")
        for key, points in self.curves.items():
            points = np.array(sorted(points))
            if len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
                raise TableError(f"{source}: L={key[0]:g} VDS={key[1]:g} needs two or more distinct VGS points")
            self.curves[key] = points
        self.lengths = sorted({key[0] for key in self.curves})
        self.vds = sorted({key[1] for key in self.curves})
        missing = [(length, vds) for length in self.lengths for vds in self.vds if (length, vds) not in self.curves]
        if missing:
            raise TableError(f"{source} is not a full grid; missing L, VDS {missing[0]}")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}")
        rows = []
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != COLUMNS:
                raise TableError(f"{path}: header must be {','.join(COLUMNS)}")
            for number, row in enumerate(reader, 2):
                try:
                    values = [float(word) for word in row]
                except ValueError as error:
                    raise TableError(f"{path}:{number}: {error}") from None
                if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
                    raise TableError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers")
                rows.append(values)
        return cls(rows, str(path))

    def _bracket(self, grid, value, what):
        if not grid[0] * (1 - 1e-9) <= value <= grid[-1] * (1 + 1e-9):
            raise TableError(f"{self.source}: {what}={value:g} is outside {grid[0]:g} to {grid[-1]:g}")
        upper = min(max(int(np.searchsorted(grid, value)), 1), len(grid) - 1)
        return grid[upper - 1], grid[upper]

    def curve(self, length, vds):
        """Columns vgs, id, gm, gds, cgg, interpolated linearly in VDS and in log L."""
        l_low, l_high = self._bracket(self.lengths, length, "L") if len(self.lengths) > 1 else (self.lengths[0],) * 2
        v_low, v_high = self._bracket(self.vds, vds, "VDS") if len(self.vds) > 1 else (self.vds[0],) * 2
        if len(self.lengths) == 1 and not math.isclose(length, l_low, rel_tol=1e-9):
            raise TableError(f"{self.source} has L={l_low:g} alone, not {length:g}")
        if len(self.vds) == 1 and not math.isclose(vds, v_low, rel_tol=1e-9):
            raise TableError(f"{self.source} has VDS={v_low:g} alone, not {vds:g}")

        def along_vds(l_value):
            low, high = self.curves[(l_value, v_low)], self.curves[(l_value, v_high)]
            if not np.array_equal(low[:, 0], high[:, 0]):
                raise TableError(f"{self.source}: VGS points differ between VDS values")
            share = 0.0 if v_high == v_low else (vds - v_low) / (v_high - v_low)
            return low + share * (high - low)

        low, high = along_vds(l_low), along_vds(l_high)
        if l_high == l_low:
            return low
        share = math.log(length / l_low) / math.log(l_high / l_low)
        floor = 1e-30
        mixed = np.exp((1 - share) * np.log(np.maximum(low, floor)) + share * np.log(np.maximum(high, floor)))
        mixed[:, 0] = low[:, 0]
        return mixed

    def at(self, quantity, length, vds, vgs):
        points = self.curve(length, vds)
        column = COLUMNS.index(quantity) - 2
        if column < 1:
            raise TableError(f"unknown quantity {quantity}")
        if not points[0, 0] <= vgs <= points[-1, 0]:
            raise TableError(f"{self.source}: VGS={vgs:g} is outside the table")
        return float(np.interp(vgs, points[:, 0], points[:, column]))

    def vgs_for(self, current, length, vds):
        points = self.curve(length, vds)
        currents = points[:, 1]
        rising = np.maximum.accumulate(currents)
        if not currents[0] < current <= rising[-1]:
            raise TableError(f"{self.source}: {current:g} A is outside the table at L={length:g}")
        # interpolate log(id) from the first point above the floor, where the curve is monotonic
        start = int(np.argmax(currents > 0))
        logs = np.log(np.maximum.accumulate(np.maximum(currents[start:], 1e-30)))
        return float(np.interp(math.log(current), logs, points[start:, 0]))

    def operating_point(self, current, length, vds):
        vgs = self.vgs_for(current, length, vds)
        return {"vgs": vgs, **{name: self.at(name, length, vds, vgs) for name in ("id", "gm", "gds", "cgg")}}


def main():
    for device in DEVICES:
        for corner in CORNERS:
            print(ensure(device, corner))


if __name__ == "__main__":
    main()
