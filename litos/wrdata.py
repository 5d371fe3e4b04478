from pathlib import Path

import numpy as np


class WrdataError(Exception):
    pass


def read(path, complex=False):
    """Vectors by name from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. ngspice writes a complex vector as two
    columns under one name, so complex asks for pairs and real refuses them.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WrdataError(f"{path}: fewer than two data rows")
    header = lines[0]
    if complex and (len(header) % 2 != 1 or header[1::2] != header[2::2]):
        raise WrdataError(f"{path}: header is not a scale and complex pairs")
    if not complex and len(set(header)) != len(header):
        raise WrdataError(f"{path}: a vector is written twice, complex data read as real")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: unreadable number ({error})") from None
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise WrdataError(f"{path}: non-finite value")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise WrdataError(f"{path}: {header[0]} does not rise")

    data = {header[0]: rows[:, 0]}
    if complex:
        for index in range(1, len(header), 2):
            data[header[index]] = rows[:, index] + 1j * rows[:, index + 1]
    else:
        for index in range(1, len(header)):
            data[header[index]] = rows[:, index]
    return data


def column(data, name):
    """One vector, by its name in any case, as ngspice treats vector names."""
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise WrdataError(f"no vector {name} (has {', '.join(data)})")
