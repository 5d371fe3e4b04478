import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "litos.limits.toml"


class CornerError(Exception):
    pass


def load(path=LIMITS):
    """The corners of the specification's limits file, by name, in the file's order."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            corners[name] = {
                "vin": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "vlogic": float(entry["params"]["vlogic"]),
                "mos": f"mos_{process}",
                "res": f"res_{entry.get('res', 'typ')}",
                "cap": f"cap_{entry.get('cap', 'typ')}",
            }
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner {entry.get('name', '?')} in {path} is incomplete: {error}") from None
    if not corners:
        raise CornerError(f"no [[corner]] in {path}")
    return corners


CORNERS = load()
