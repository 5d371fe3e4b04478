import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# run as a script from any folder, it still finds the project's package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from litos import corners  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = "ihp-sg13g2"

CORNERS = {
    name: {"sections": {"mos": corner["mos"], "res": corner["res"], "cap": corner["cap"]},
           "params": {"vin": corner["vin"], "vlogic": corner["vlogic"]}, "temp": corner["temp"]}
    for name, corner in corners.CORNERS.items()
}

SECTION = re.compile(r"\b(mos_tt|mos_ss|mos_ff|res_typ|res_wcs|res_bcs|cap_typ|cap_wcs|cap_bcs)\b", re.I)
LIB_LINE = re.compile(r"^\s*\.lib\s", re.I)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
PARAM_LINE = re.compile(r"^\s*\.param\s", re.I)
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+", re.I)
OPTION_TEMP = re.compile(r"(^\s*\.options?\b.*?\btemp\s*=\s*)([^\s]+)", re.I)
ASSIGNMENT = re.compile(r"(\b\w+)(\s*=\s*)(\{[^}]*\}|'[^']*'|[^\s]+)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
ERROR = re.compile(r"^\s*error\b|\berror:|\bfatal\b|simulation interrupted|timestep too small|singular matrix", re.I)

MEAS_NAME = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.I)
ECHO_NAME = re.compile(r"^\s*echo\s+\"?\s*([A-Za-z_]\w*)\s*=", re.I)
PRINT_NAME = re.compile(r"^\s*print\s+([A-Za-z_]\w*)\s*$", re.I)


class BlockRunError(Exception):
    pass


def _corner_sections(text, corner):
    sections = CORNERS[corner]["sections"]

    def swap(match):
        return sections[match.group(1)[:3].lower()]

    return "\n".join(SECTION.sub(swap, line) if LIB_LINE.match(line) else line for line in text.splitlines())


def _absolute_includes(text):
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = match.group(2).strip("\"'")
            candidate = ROOT / target
            if not os.path.isabs(target) and candidate.exists():
                line = f"{match.group(1)}{candidate}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def _set_params(text, values, required):
    left = {name.lower(): value for name, value in values.items()}

    def assign(match):
        name = match.group(1).lower()
        if name not in left:
            return match.group(0)
        return f"{match.group(1)}{match.group(2)}{left.pop(name)}"

    lines = [ASSIGNMENT.sub(assign, line) if PARAM_LINE.match(line) else line for line in text.splitlines()]
    missing = sorted(name for name in left if name in required)
    if missing:
        raise BlockRunError(f"no .param for {', '.join(missing)}")
    return "\n".join(lines)


def _set_temp(text, temp):
    lines = text.splitlines()
    found = False
    for index, line in enumerate(lines):
        if TEMP_LINE.match(line):
            lines[index] = f".temp {temp}"
            found = True
        elif OPTION_TEMP.match(line):
            lines[index] = OPTION_TEMP.sub(lambda match: f"{match.group(1)}{temp}", line)
            found = True
    if not found:
        # the title line must stay first
        lines.insert(1, f".temp {temp}")
    return "\n".join(lines)


def expected_figures(text):
    names = []
    for line in text.splitlines():
        for pattern in (MEAS_NAME, ECHO_NAME, PRINT_NAME):
            match = pattern.match(line)
            if match and match.group(1).lower() not in names:
                names.append(match.group(1).lower())
    return names


def parse_figures(output, expected):
    for line in output.splitlines():
        if ERROR.search(line):
            raise BlockRunError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name, value = match.group(1).lower(), match.group(2)
        # meas appends the crossing point, as in "x = 1e-3 at= 2e-6"
        number = NUMBER.match(value)
        if not number or value[number.end():].strip() and not value[number.end():].strip().lower().startswith(("at=", "from=")):
            raise BlockRunError(f"garbled figure: {line.strip()!r}")
        if name in figures:
            raise BlockRunError(f"{name} printed twice")
        figures[name] = float(number.group(0))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BlockRunError(f"missing figures: {', '.join(missing)}")
    return figures


def run(deck, corner="tt", params=None, timeout=300):
    if corner not in CORNERS:
        raise BlockRunError(f"unknown corner {corner}")
    path = Path(deck)
    if not path.is_absolute() and not path.exists():
        path = ROOT / "tests" / "cases" / path
    if not path.is_file():
        raise BlockRunError(f"no deck {deck}")
    if shutil.which("ngspice") is None:
        raise BlockRunError("ngspice is not installed")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BlockRunError(f"no {spiceinit}")

    # a deck may leave out a corner parameter it has no use for, never one asked for by name
    values = dict(CORNERS[corner]["params"])
    values.update(params or {})
    required = {name.lower() for name in params or {}} - {"temp"}
    temp = values.pop("temp", CORNERS[corner]["temp"])
    text = path.read_text()
    expected = expected_figures(text)
    if not expected:
        raise BlockRunError(f"{path.name} prints no figures")
    text = _corner_sections(text, corner)
    text = _absolute_includes(text)
    text = _set_params(text, values, required)
    text = _set_temp(text, temp)

    with tempfile.TemporaryDirectory(prefix="blockrun_") as folder:
        work = Path(folder)
        shutil.copy(spiceinit, work / ".spiceinit")
        (work / path.name).write_text(text + "\n")
        environment = dict(os.environ, PDK=PDK, PDK_ROOT=pdk_root)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise BlockRunError(f"{path.name} ran past {timeout} s") from error
    output = result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        raise BlockRunError(f"ngspice exited with {result.returncode}\n{output[-3000:]}")
    try:
        return parse_figures(output, expected)
    except BlockRunError as error:
        raise BlockRunError(f"{path.name} at {corner}: {error}\n{output[-3000:]}") from None


if __name__ == "__main__":
    import sys

    for argument in sys.argv[2:] or ["tt"]:
        print(f"{sys.argv[1]} {argument}")
        for name, value in run(sys.argv[1], argument).items():
            print(f"  {name} = {value:.6g}")
