# ==============================================================================
# waveform.py  Readers for ngspice wrdata tables and raw files
# ==============================================================================

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """An output file that is missing, empty or not clean."""


def _contents(path):
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------
class Waveform:
    """Named vectors of one wrdata table, indexable by name."""

    def __init__(self, path, scale_name, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self._vectors = vectors

    @property
    def scale(self):
        return self._vectors[self.scale_name]

    @property
    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return name in self._vectors

    def __getitem__(self, name):
        try:
            return self._vectors[name]
        except KeyError:
            raise WaveformError(
                f"{self.path}: no vector {name!r}, the file holds "
                + ", ".join(self._vectors)) from None

    def __len__(self):
        return len(self.scale)


def _columns(names):
    """Group header names into (name, first column, is complex)."""
    groups = []
    i = 0
    while i < len(names):
        name = names[i]
        if i > 0 and i + 1 < len(names) and names[i + 1] == name:
            groups.append((name, i, True))
            i += 2
        else:
            groups.append((name, i, False))
            i += 1
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise WaveformError(f"vector {name!r} is named twice in the header")
        seen.add(name)
    return groups


def read_wrdata(path):
    """Return a Waveform holding every vector of a wrdata file, written after
    ``set wr_singlescale`` and ``set wr_vecnames``.

    The first line holds the vector names and every further line one row of
    numbers, scale first. A complex vector is written as two columns under the
    same name, real part first, and is returned as one complex array.
    """
    path = Path(path)
    text = _contents(path).decode(errors="replace")

    lines = [(number, line) for number, line in
             enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the file is empty")

    header_number, header = lines[0]
    names = header.split()
    if _is_number(names[0]):
        raise WaveformError(
            f"{path}: line {header_number} holds numbers, not vector names "
            "(was wr_vecnames set?)")
    if len(lines) == 1:
        raise WaveformError(f"{path}: the file holds a header and no data")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} columns, "
                f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(
                f"{path}: line {number} is not a row of numbers: "
                f"{line.strip()[:60]!r}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: the table holds nan or inf")

    vectors = {}
    for name, column, is_complex in _columns(names):
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]

    scale_name = names[0]
    if np.any(np.diff(vectors[scale_name]) < 0):
        raise WaveformError(f"{path}: the scale {scale_name!r} runs backwards")
    return Waveform(path, scale_name, vectors)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a real ngspice raw file, ASCII or binary, by name."""
    path = Path(path)
    data = _contents(path)

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: the header ends before the values")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            kind = line.strip().rstrip(":")
            break
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise WaveformError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: the header lacks the variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise WaveformError(f"{path}: complex values, where a real file is read")
    if count != len(names) or count < 2 or points < 2:
        raise WaveformError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a variable is listed twice")

    if kind == "Binary":
        body = data[position:]
        if len(body) != 8 * count * points:
            raise WaveformError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
        values = np.frombuffer(body, dtype="<f8")
    else:
        tokens = data[position:].decode(errors="replace").split()
        if len(tokens) != (count + 1) * points:
            raise WaveformError(f"{path}: {len(tokens)} fields of values, {(count + 1) * points} expected")
        rows = [tokens[i:i + count + 1] for i in range(0, len(tokens), count + 1)]
        if [row[0] for row in rows] != [str(point) for point in range(points)]:
            raise WaveformError(f"{path}: points missing or out of order")
        try:
            values = np.array([float(token) for row in rows for token in row[1:]])
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from None

    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: the values hold nan or inf")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
