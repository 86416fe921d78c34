import os

import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")


class RawError(Exception):
    pass


class Raw:
    def __init__(self, path, plotname, names, data):
        self.path = path
        self.plotname = plotname
        self.names = names
        self.data = data
        self.index = {name.lower(): k for k, name in enumerate(names)}

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        k = self._find(name)
        if k is None:
            raise RawError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")
        return self.data[:, k]

    def _find(self, name):
        key = name.strip().lower()
        bare = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
        if key.startswith("i(") or key.endswith("#branch"):
            bare = bare.removesuffix("#branch")
            candidates = [f"i({bare})", f"{bare}#branch"]
        else:
            candidates = [key, f"v({bare})", bare]
        for candidate in candidates:
            if candidate in self.index:
                return self.index[candidate]
        return None


def _count(header, key, path):
    text = header[key]
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}: {key!r} is not a count: {text!r}") from None


def _line(blob, position, path, missing):
    """The text line that starts at position, and the position after it."""
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: {missing}")
    return blob[position:end].decode("latin-1"), end + 1


def read(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None

    # header lines up to the variable table
    header = {}
    position = 0
    while True:
        line, position = _line(blob, position, path, "header ends before 'Variables:'")
        line = line.strip()
        if not line:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unreadable header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)}")
    if "complex" in header["flags"].lower():
        raise RawError(f"{path}: complex data is not supported (Flags: {header['flags']})")
    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if variables < 1:
        raise RawError(f"{path}: no variables")
    if points < 1:
        raise RawError(f"{path}: zero points")

    # variable table
    names = []
    while len(names) < variables:
        line, position = _line(blob, position, path, "variable table is cut short")
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise RawError(f"{path}: bad variable line {' '.join(fields)!r}")
        names.append(fields[1])

    # data section
    while True:
        line, position = _line(blob, position, path, "no 'Binary:' or 'Values:' line")
        line = line.strip().lower()
        if line:
            break
    size = variables * points
    if line == "binary:":
        expected = 8 * size
        have = len(blob) - position
        if have < expected:
            raise RawError(f"{path}: data cut short ({have} of {expected} bytes)")
        if have > expected and not blob[position + expected:].lstrip().startswith(b"Title:"):
            raise RawError(f"{path}: {have - expected} stray bytes after the data")
        values = np.frombuffer(blob, "<f8", size, position)
    elif line == "values:":
        tokens = blob[position:].decode("latin-1").split()
        if len(tokens) < size + points:
            raise RawError(f"{path}: data cut short ({len(tokens)} of {size + points} fields)")
        table = np.array(tokens[: size + points], dtype=object).reshape(points, variables + 1)
        try:
            values = table[:, 1:].astype(float)
            order = table[:, 0].astype(int)
        except ValueError:
            raise RawError(f"{path}: non-numeric value in the data") from None
        if not np.array_equal(order, np.arange(points)):
            raise RawError(f"{path}: point numbers out of order, the data is garbled")
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    data = np.array(values, dtype=float).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: non-finite value in the data")
    return Raw(path, header["plotname"], names, data)
