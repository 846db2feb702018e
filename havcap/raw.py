# ============================================================================
# raw.py   Reader for ngspice binary and ASCII raw files
# ============================================================================
import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as handle:
        blob = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables listed")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut off")
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")
    points = int(header.get("no. points", "-1"))
    if points <= 0 or not names:
        raise RawError(f"{path}: no points")

    if kind == "binary":
        expected = points * len(names) * 8
        data = blob[position:position + expected]
        if len(data) != expected:
            raise RawError(f"{path}: {len(data)} bytes of data, {expected} expected")
        table = np.frombuffer(data, dtype="<f8").reshape(points, len(names))
    else:
        numbers = blob[position:].decode("ascii", "replace").split()
        rows = []
        index = 0
        try:
            for _ in range(points):
                index += 1
                rows.append([float(value) for value in numbers[index:index + len(names)]])
                index += len(names)
        except ValueError as error:
            raise RawError(f"{path}: garbled value ({error})") from error
        table = np.array(rows)
        if table.shape != (points, len(names)):
            raise RawError(f"{path}: data cut off")

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(data, name):
    """Look a vector up by its plain or v(...) name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in data:
            return data[key]
    raise RawError(f"vector {name} is missing")
