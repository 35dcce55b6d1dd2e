"""ngspice raw files."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name in lower case: array} of a binary or ASCII raw file with one real plot."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"no raw file {path}: {error.strerror}") from None
    header, names, points, variables = {}, [], None, None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header has no Binary: or Values: line")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "flags":
            header["flags"] = value.strip().lower()
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: Variables before No. Variables")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise RawError(f"{path}: the header names no vectors or points")
    if "complex" in header.get("flags", ""):
        raise RawError(f"{path}: a complex plot, where a transient was expected")
    if key == "binary":
        need = 8 * variables * points
        if len(data) - position < need:
            raise RawError(f"{path}: {len(data) - position} bytes of data, {need} expected")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position).reshape(points, variables)
    else:
        words = data[position:].decode("latin-1").split()
        table = np.empty((points, variables))
        try:
            index = 0
            for point in range(points):
                index += 1
                for variable in range(variables):
                    table[point, variable] = float(words[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError):
            raise RawError(f"{path}: the ASCII values are cut short or garbled") from None
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def write(path, vectors):
    """Write {name: array} as a binary raw file, time first (for tests)."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as file:
        file.write(("\n".join(lines) + "\nBinary:\n").encode())
        file.write(table.astype("<f8").tobytes())
