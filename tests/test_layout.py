import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from litos import layout_rules  # noqa: E402

SCRIPT = ROOT / "layout" / "litos_amp.py"
CELLS = ["litos_erramp", "litos_trimdac", "litos_upshift", "litos_downshift", "litos_divider", "litos_bias"]
METAL_LABELS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def subckt_ports(cell):
    words = []
    reading = False
    for line in (ROOT / "spice" / (cell + ".sp")).read_text().splitlines():
        if line.lower().startswith(".subckt " + cell):
            words = line.split()[2:]
            reading = True
        elif reading and line.startswith("+"):
            words += line[1:].split()
        elif reading:
            break
    return [word for word in words if "=" not in word]


def labels(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    tops = [top.name for top in layout.top_cells()]
    assert tops == [cell]
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in METAL_LABELS:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_every_port_label(drawn, cell):
    ports = subckt_ports(cell)
    assert len(ports) >= 3
    assert labels(drawn / (cell + ".gds"), cell) == set(ports)


def test_subckt_ports_known_answer():
    assert subckt_ports("litos_divider") == ["vout", "fb", "vss"]
    assert subckt_ports("litos_upshift") == ["vin", "vss", "vlogic", "in", "out", "outb"]
    assert len(subckt_ports("litos_trimdac")) == 14


def test_dac_groups_binary_and_centred():
    source = SCRIPT.read_text()
    start = source.index("DAC_MAP = [")
    end = source.index("]", start)
    scope = {}
    exec(source[start:end + 1], scope)
    grid = scope["DAC_MAP"]
    count = {}
    for row, line in enumerate(grid):
        for column, symbol in enumerate(line):
            count.setdefault(symbol, []).append((row, column))
    assert {symbol: len(places) for symbol, places in count.items()} == {
        "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "D": 1}
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for symbol in "4321":
        places = count[symbol]
        mean = (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))
        assert mean == centre, symbol


def test_port_without_wire_fails(tmp_path):
    program = (
        "import sys; sys.path.insert(0, 'layout'); import litos_amp as drawing\n"
        "rows = [dict(type='n', tap_net='vss', items=drawing.mos('n', 'out', 'in', 'vss', 'vss', (1.0, 0.45)))]\n"
        "drawing.draw('probe', rows, ['out', 'in', 'vss', 'missing'])\n")
    result = subprocess.run([sys.executable, "-c", program], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "ports with no wire: ['missing']" in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell_meets_own_rule_checks(drawn, cell):
    name, figures = layout_rules.check(drawn / (cell + ".gds"))
    assert name == cell
    assert figures == {"lu_b_violations": 0, "wide_space_violations": 0}


def test_free_slot_spaces_tracks():
    program = (
        "import sys; sys.path.insert(0, 'layout'); import litos_amp as drawing\n"
        "print(drawing.track_positions(['d3', 'vss', 'd4'], ['vss', 'nbias', '', 'd4', '', 'd3', '', 'd2']))\n")
    result = subprocess.run([sys.executable, "-c", program], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "({'vss': 0, 'd4': 2, 'd3': 4}, 5)"


def run_program(program):
    result = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'layout'); import litos_amp as drawing\n"
                             + program], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_string_turns_every_other_unit():
    output = run_program("print([(unit['bottom'], unit['top']) for unit in drawing.string(['a', 'b', 'c', 'd'], (0.5, 10.0))])")
    assert output == "[('a', 'b'), ('c', 'b'), ('c', 'd')]"


def test_local_nets_only_between_neighbours():
    program = (
        "units = drawing.string(['a', 'b', 'c', 'd', 'e'], (0.5, 10.0))\n"
        "rows = [dict(type='r', items=units), dict(type='n', tap_net='vss', items=drawing.mos('n', 'vss', 'd', 'vss', 'vss', (1.0, 1.0)))]\n"
        "print(sorted(drawing.local_nets(rows, ['a', 'e'])))\n"
        "print(sorted(drawing.local_nets(rows, ['a', 'b', 'e'])))\n"
        "apart = drawing.resistor('a', 'b', (0.5, 10.0)) + drawing.resistor('c', 'd', (0.5, 10.0)) + drawing.resistor('e', 'b', (0.5, 10.0))\n"
        "print(sorted(drawing.local_nets([dict(type='r', items=apart)], [])))\n")
    assert run_program(program).splitlines() == ["['b', 'c']", "['c']", "[]"]


def test_divider_halves_share_centroid():
    program = (
        "units = drawing.divider_units()\n"
        "print(len(units), len({(unit['w'], unit['l']) for unit in units}))\n"
        "for net in ('upper', 'lower'):\n"
        "    places = [index for index, unit in enumerate(units) if net in (unit['top'], unit['bottom'])]\n"
        "    print(net, len(places), sum(places) / len(places))\n")
    assert run_program(program).splitlines() == ["6 1", "upper 2 2.5", "lower 2 2.5"]
