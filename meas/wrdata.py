"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be given from the data at hand."""


@dataclass
class Record:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def real(self, name):
        values = self._get(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, expected real")
        return values

    def complex(self, name):
        values = self._get(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is real, expected a complex pair")
        return values

    def _get(self, name):
        if name not in self.vectors:
            have = " ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no column {name} (have: {have})")
        return self.vectors[name]


def _group_columns(path, names):
    # A complex vector is written as two adjacent columns under one name.
    groups = []
    position = 0
    while position < len(names):
        name = names[position]
        width = 1
        while position + width < len(names) and names[position + width] == name:
            width += 1
        if width > 2:
            raise MeasureError(f"{path}: column {name} repeated {width} times")
        if any(name == seen for seen, _, _ in groups):
            raise MeasureError(f"{path}: column {name} appears twice")
        groups.append((name, position, width))
        position += width
    return groups


def read_wrdata(path, scale=None, min_rows=2):
    """Read one wrdata table; the scale must rise and every cell must be a finite number."""
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file or no header line")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: scale column is {names[0]}, expected {scale}")
    if len(names) < 2:
        raise MeasureError(f"{path}: no data columns after the scale")
    groups = _group_columns(path, names[1:])

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            raise MeasureError(f"{path}:{number}: blank line inside the table (several sweeps in one file?)")
        if len(cells) != len(names):
            kind = "short" if len(cells) < len(names) else "long"
            raise MeasureError(f"{path}:{number}: {kind} row, {len(cells)} cells for {len(names)} columns")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in row: {line.strip()[:60]}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < max(min_rows, 1):
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {max(min_rows, 1)} needed")
    table = np.array(rows)

    scale_values = table[:, 0]
    if np.any(np.diff(scale_values) < 0):
        raise MeasureError(f"{path}: {names[0]} falls somewhere in the table")

    vectors = {}
    for name, position, width in groups:
        column = 1 + position
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return Record(path=path, scale_name=names[0], scale=scale_values, vectors=vectors)


def write_wrdata(path, scale_name, scale, vectors):
    """Write a table in the same layout, a complex vector as two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
