import math
import re
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
UNITS = ("", "v", "a", "f", "s", "h", "hz", "ohm")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.I)
PREFIXES = [(1e12, "t"), (1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
            (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


class ParamError(Exception):
    pass


# numbers

def parse_number(text):
    """A SPICE number such as 20m, 1u, 1.5p or 2.2meg; a unit may follow the scale (20mA)."""
    word = str(text).strip()
    match = NUMBER.fullmatch(word)
    if not match or match[3].lower() not in UNITS:
        raise ParamError(f"not a SPICE number: {text!r}")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ParamError(f"not a finite number: {text!r}")
    return value


def format_number(value, digits=4):
    if not math.isfinite(value):
        raise ParamError(f"cannot write {value!r} as a SPICE number")
    if value == 0:
        return "0"
    size = abs(value)
    scale, prefix = next(((scale, prefix) for scale, prefix in PREFIXES if size >= scale * (1 - 1e-12)), PREFIXES[-1])
    mantissa = f"{value / scale:.{digits}g}"
    if "e" in mantissa:
        mantissa = f"{value / scale:.{digits}f}".rstrip("0").rstrip(".")
    return mantissa + prefix


# subckt lines

TOKEN = re.compile(r"(\w+)(\s*=\s*)(\{[^}]*\}|'[^']*'|[^\s;]+)|(\S+)")


def _statements(text):
    """Each .subckt statement as its name and the spans of its lines, continuation lines included."""
    lines = text.splitlines(keepends=True)
    starts, position = [], 0
    for line in lines:
        starts.append(position)
        position += len(line)
    found = []
    for index, line in enumerate(lines):
        if not re.match(r"\s*\.subckt\s", line, re.I):
            continue
        spans = [(starts[index], starts[index] + len(line.rstrip("\r\n")))]
        following = index + 1
        while following < len(lines):
            stripped = lines[following].lstrip()
            if stripped.startswith("+"):
                begin = starts[following] + len(lines[following]) - len(stripped) + 1
                spans.append((begin, starts[following] + len(lines[following].rstrip("\r\n"))))
            elif not stripped.startswith("*"):
                break
            following += 1
        found.append(spans)
    return found


def _fields(text, spans):
    """The name of the subckt, and each key=value with the span of its value."""
    words, params = [], {}
    for begin, end in spans:
        chunk = text[begin:end]
        cut = re.search(r";|\s\$\s|\s\$$", chunk)
        chunk = chunk[:cut.start()] if cut else chunk
        for match in TOKEN.finditer(chunk):
            if match[1]:
                key = match[1].lower()
                if key in params:
                    raise ParamError(f"parameter {key} is given twice")
                params[key] = (match[3], begin + match.start(3), begin + match.end(3))
            else:
                words.append(match[4])
    if len(words) < 2:
        raise ParamError("a .subckt line without a name")
    return words[1].lower(), params


def read_params(path):
    text = Path(path).read_text()
    result = {}
    for spans in _statements(text):
        name, params = _fields(text, spans)
        if name in result:
            raise ParamError(f"{path}: subckt {name} is defined twice")
        result[name] = {key: value for key, (value, _, _) in params.items()}
    return result


def write_params(path, subckt, values):
    """Set defaults on one .subckt line in place. The rest of the file is kept byte for byte."""
    path = Path(path)
    with open(path, newline="") as stream:
        text = stream.read()
    wanted = subckt.lower()
    chosen = None
    for spans in _statements(text):
        name, params = _fields(text, spans)
        if name == wanted:
            if chosen is not None:
                raise ParamError(f"{path}: subckt {subckt} is defined twice")
            chosen = params
    if chosen is None:
        raise ParamError(f"{path}: no subckt {subckt}")
    edits = []
    for key, value in values.items():
        if key.lower() not in chosen:
            raise ParamError(f"{path}: subckt {subckt} has no parameter {key}")
        _, begin, end = chosen[key.lower()]
        edits.append((begin, end, value if isinstance(value, str) else format_number(value)))
    for begin, end, word in sorted(edits, reverse=True):
        text = text[:begin] + word + text[end:]
    with open(path, "w", newline="") as stream:
        stream.write(text)
    return {key: word for (key, _), (_, _, word) in zip(values.items(), edits)}
