"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name: array} of a real transient raw file written by ngspice."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    reading_vars = False
    for line in header:
        if reading_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            reading_vars = False
        if line.startswith("Variables:"):
            reading_vars = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")

    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size < count * points:
        raise RawError(f"{path}: {body.size // count} of {points} points present")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, k].copy() for k, name in enumerate(names)}
