# ==============================================================================
# waveform.py  Reader for ngspice wrdata tables
# ==============================================================================

"""Read tables that ngspice writes with ``wrdata`` after ``set wr_singlescale``
and ``set wr_vecnames``.

The first line holds the vector names and every further line one row of
numbers, scale (time or frequency) first. A complex vector is written as two
columns under the same name, real part first, and is returned as one complex
array.
"""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A wrdata file that is missing, empty or not a clean table."""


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
    """Return a Waveform holding every vector of a wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None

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
