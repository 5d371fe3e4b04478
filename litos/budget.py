import argparse
import fnmatch
import re
import shutil
import subprocess
import sys
from pathlib import Path

from litos.modelbench import BenchError, ngspice, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/litos.toml"
OUT = ROOT / "build" / "budget"
CORNER = "tt"
ILOAD = 1e-3
CORE = "xcore"
LOAD = "rload"
BENCH = "bench"
TOLERANCE_UA = 2.0
SHOWN_UA = 0.005

# cell, branch and its devices as instance patterns, the first match taking a device
BRANCHES = (
    ("litos_bias", "IBIAS diode", "xmnd"),
    ("litos_bias", "PMOS bias diode", "xmnp"),
    ("litos_bias", "VIN-ok detector, VIN divider string", "xrd*"),
    ("litos_bias", "VIN-ok detector, REF threshold divider on VLOGIC", "xrt*"),
    ("litos_bias", "VIN-ok detector, comparators", "xmla xmma xmlb xmmb"),
    ("litos_bias", "VIN-ok detector, filter path", "xmc* xmg* xmnn"),
    ("litos_bias", "VIN-ok detector, IBIAS and VLOGIC loss detectors", "xmb* xml*"),
    ("litos_bias", "VIN-ok detector, inverters and VLOGIC reader", "xmi* xmo* xmr* xmv*"),
    ("litos_erramp", "amplifier tail, through the mirror", "xmnb xmna"),
    ("litos_erramp", "amplifier tail, through the fall clamp's reference", "xcs"),
    ("litos_erramp", "second stage load", "xmd"),
    ("litos_erramp", "rise clamp's replica of the second stage", "xqd"),
    ("litos_erramp", "slew clamps' mirrors, idle", "xcd xcb"),
    ("litos_trimdac", "trim DAC units, from the amplifier tail", "xu*"),
    ("litos_downshift", "down-shifter", "*"),
    ("litos_upshift", "up-shifters", "*"),
    ("litos_divider", "divider", "*"),
    ("litos_ilimit", "limit reference, trip string and sink", "xnr*"),
    ("litos_ilimit", "limit comparator, sense-side sink", "xns*"),
    ("litos_ilimit", "soft start, replica and injector", "xmpre xnpre* xppre xmi* xmc"),
    ("litos_pgood", "power-good string from VOUT", "xru* xrh* xrd*"),
    ("litos_pgood", "power-good comparator", "xmnd xmnm xmsn"),
    (BENCH, "kit buffers on VLOGIC", "xb*"),
    (BENCH, "output capacitor, still charging", "cload"),
)

# PSP terminal currents in node order, into the device for an NMOS and out of it for a PMOS
PSP = ("ide", "ige", "ise", "ibe")
KINDS = {"psp103va": PSP, "pspnqs103va": PSP}


class BudgetError(Exception):
    pass


# netlist

def parse_listing(text):
    """Models by name, with kind and type, and the elements of an expanded ngspice listing."""
    models = {}
    elements = []
    for line in text.splitlines():
        match = re.match(r"\s*\d+ : (\S+)\s+(.*)", line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2].split()
        if name == ".model":
            if len(rest) < 2:
                raise BudgetError(f"unreadable model line: {line.strip()[:80]}")
            kind = re.match(r"[a-z0-9_]*", rest[1].lower())[0]
            polarity = re.search(r"\btype=([+-]?1)\b", line)
            models[rest[0].lower()] = (kind, int(polarity[1]) if polarity else None)
        elif not name.startswith("."):
            elements.append((name, [word.lower() for word in rest]))
    if not elements:
        raise BudgetError("the listing holds no element")
    return models, elements


def ground_terms(models, elements):
    """(element, vector, sign) for every terminal current that flows into ground, less the load's."""
    terms = []
    for name, words in elements:
        letter = name[0]
        if name == LOAD or letter in "vibefgha":
            continue
        if letter in "rcl":
            for node, sign in zip(words[:2], (-1, 1)):
                if node == "0":
                    terms.append((name, f"@{name}[i]", sign))
        elif letter == "n":
            index = next((index for index, word in enumerate(words) if word in models), None)
            if index is None:
                raise BudgetError(f"{name}: no model in its line")
            kind, polarity = models[words[index]]
            nodes = words[:index]
            if kind == "r3_cmc":
                # ibody flows from the second end to the first, and the body carries none
                for node, sign in ((nodes[0], 1), (nodes[2], -1)):
                    if node == "0":
                        terms.append((name, f"@{name}[ibody]", sign))
            elif kind in KINDS and polarity in (1, -1):
                for node, current in zip(nodes, KINDS[kind]):
                    if node == "0":
                        terms.append((name, f"@{name}[{current}]", -polarity))
            else:
                raise BudgetError(f"{name}: no terminal currents known for model kind {kind}")
        elif "0" in words:
            raise BudgetError(f"{name}: an element on ground whose current is not read")
    if not terms:
        raise BudgetError("no element carries current into ground")
    return terms


def core_cells(deck):
    """Cell of every instance in litos_core, from the deck's own copy of the subcircuit."""
    deck = re.sub(r"\n\+", " ", deck)
    match = re.search(r"^\.subckt litos_core\b(.*?)^\.ends", deck, re.S | re.M | re.I)
    if not match:
        raise BudgetError("the deck has no litos_core")
    cells = {}
    for line in match[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            cells[words[0].lower()] = words[-1].lower()
    if not cells:
        raise BudgetError("litos_core instantiates no block")
    return cells


def place(element, cells):
    """Block, instance and device within the block of an element of the expanded netlist."""
    path = element.split(".")[1:] if "." in element else [element]
    if path[0] != CORE:
        return BENCH, BENCH, path[0]
    if len(path) < 3:
        return "litos_core", CORE, path[-1]
    if path[1] not in cells:
        raise BudgetError(f"{element}: instance {path[1]} is not in litos_core")
    return cells[path[1]], path[1], path[2]


# run logs

def figure(text, name, where):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not values:
        raise BudgetError(f"{where} printed no {name}")
    if len(values) > 1:
        raise BudgetError(f"{where} printed {name} {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BudgetError(f"{where}: unreadable {name}: {values[0]}") from None


def term_values(text, count, where):
    return [figure(text, f"term_{index}", where) for index in range(count)]


# table

def tabulate(terms, values, cells):
    """Lines (block, branch, devices, uA) and blocks (block, instances, uA), each current counted once."""
    if len(terms) != len(values):
        raise BudgetError(f"{len(values)} values for {len(terms)} terminal currents")
    lines = {}
    blocks = {cell: 0.0 for cell in cells.values()}
    instances = {}
    for instance, cell in cells.items():
        instances.setdefault(cell, set()).add(instance)
    for (element, _, sign), value in zip(terms, values):
        block, instance, device = place(element, cells)
        branch = next(((name, devices) for cell, name, devices in BRANCHES if cell == block
                       and any(fnmatch.fnmatchcase(device, pattern) for pattern in devices.split())),
                      ("rest", "others"))
        current = sign * value * 1e6
        lines[(block, *branch)] = lines.get((block, *branch), 0.0) + current
        blocks[block] = blocks.get(block, 0.0) + current
        instances.setdefault(block, set()).add(instance)

    cell_rank = {cell: index for index, cell in enumerate(dict.fromkeys(cell for cell, *_ in BRANCHES))}
    branch_rank = {(cell, name): index for index, (cell, name, _) in enumerate(BRANCHES)}

    def block_key(block):
        return block == BENCH, cell_rank.get(block, len(cell_rank)), block

    ordered = sorted(lines, key=lambda key: (*block_key(key[0]), branch_rank.get(key[:2], len(BRANCHES))))
    named = [(block, branch, devices, lines[(block, branch, devices)]) for block, branch, devices in ordered]
    totals = [(block, len(instances[block]) if block != BENCH else 0, blocks[block])
              for block in sorted(blocks, key=block_key)]
    return named, totals


def check(total, bench, tolerance=TOLERANCE_UA):
    if not abs(total - bench) <= tolerance:
        raise BudgetError(f"the lines sum to {total:.2f} uA and the bench's iq_ua is {bench:.2f} uA, "
                          f"{total - bench:+.2f} uA apart (at most {tolerance:g})")


def list_table(header, rows):
    text = ".. list-table::\n   :header-rows: 1\n\n"
    for row in [header, *rows]:
        text += "".join(f"   {'*' if index == 0 else ' '} - {cell}\n" for index, cell in enumerate(row))
    return text


def render(lines, totals, total, bench):
    def described(branch, devices):
        if branch == "rest":
            return "the others"
        return "every device" if devices == "*" else f"``{devices}``"

    shown = [(block, branch, described(branch, devices), f"{current:.2f}")
             for block, branch, devices, current in lines if branch != "rest" or abs(current) >= SHOWN_UA]
    by_branch = list_table(("Block", "Branch", "Devices", "Current (uA)"), shown)
    blocks = [(block if count < 2 else f"{block} ({count})", f"{current:.2f}") for block, count, current in totals]
    blocks += [("Sum of the lines", f"{total:.2f}"), ("Startup bench, iq_ua", f"{bench:.2f}"),
               ("Difference", f"{round(total - bench, 2) + 0.0:+.2f}")]
    by_block = list_table(("Block", "Current (uA)"), blocks)
    return f"{by_branch}\n{by_block}"


# runs

def bench_run(out):
    folder = out / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "startup", "--corner", CORNER, "--at", f"iload={ILOAD:g}",
               "--samples", "0", "--schematic", "-j", "2", "--out", str(folder)]
    with open(out / "bench.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    found = sorted(folder.glob(f"spec/startup/{CORNER}_iload_*/run.sp"))
    if not found:
        raise BudgetError(f"the startup bench left no run under {folder}, see {out / 'bench.log'}")

    # the plain run has the shortest folder name, rows with more settings add runs
    return min(found, key=lambda path: len(path.parent.name)).parent


def split_deck(deck):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck, re.S | re.M)
    if not match:
        raise BudgetError("the bench's deck has no control block")
    return deck[:match.start()], match[1]


def budget_control(control, terms):
    window = re.search(r"^meas tran ground_a avg ground (from=\S+ to=\S+)", control, re.M)
    tran = re.search(r"^tran .*$", control, re.M)
    if not window or not tran:
        raise BudgetError("the bench's control block has no tran or no ground_a window")
    vectors = list(dict.fromkeys(vector for _, vector, _ in terms))
    saves = "".join(f"save {vector}\n" for vector in vectors)
    averages = "".join(f"let trace_{index} = {vector}\nmeas tran term_{index} avg trace_{index} {window[1]}\n"
                       for index, vector in enumerate(vectors))
    return f".control\n{control[:tran.start()]}{saves}{control[tran.start():]}{averages}.endc\n.end\n", vectors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        source = bench_run(out)
        deck = (source / "run.sp").read_text()
        bench = figure((source / "run.log").read_text(), "iq_ua", "the startup bench")
        circuit, control = split_deck(deck)
        cells = core_cells(deck)

        # expanded netlist, then the bench again with every ground current saved
        folder = out / "run"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        spiceinit(folder)
        ngspice(folder, "listing", f"{circuit}.control\nlisting e > listing.txt\nquit 0\n.endc\n.end\n")
        models, elements = parse_listing((folder / "listing.txt").read_text())
        terms = ground_terms(models, elements)
        budget_deck, vectors = budget_control(control, terms)
        log = ngspice(folder, "budget", circuit + budget_deck)
        averages = dict(zip(vectors, term_values(log, len(vectors), "budget.sp")))
        rerun = figure(log, "iq_ua", "budget.sp")

        lines, totals = tabulate(terms, [averages[vector] for _, vector, _ in terms], cells)
        total = sum(current for *_, current in lines)
        table = render(lines, totals, total, bench)
        (out / "budget.rst").write_text(table)
        print(table)
        print(f"code = {figure(log, 'code', 'budget.sp'):g}")
        print(f"sum_ua = {total:.3f}")
        print(f"bench_iq_ua = {bench:.3f}")
        print(f"budget_run_iq_ua = {rerun:.3f}")
        print(f"difference_ua = {total - bench:+.3f}")
        check(total, bench)
    except (BudgetError, BenchError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
