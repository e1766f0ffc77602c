# ----------------------------------------------------------------------------
# rawfile.py   Reader for ngspice raw files
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from measure import MeasureError


class Plot:
    """One analysis of a raw file: its name and its vectors by lower-case name."""

    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise MeasureError(f"vector {key} is not in plot '{self.name}' "
                               f"(it holds {', '.join(self.vectors)})") from None

    def __contains__(self, key):
        return key.lower() in self.vectors


def read(path):
    """Every plot in an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: the raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path}: the raw file holds no plot")
    return plots


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: the raw file ends early")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(data, position, path):
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position, path)
        if not line.strip() and not fields:
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise MeasureError(f"{path}: the raw file has data before its variables")
        fields[key] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the raw file header lacks its variable or point count") from None
    complex_data = "complex" in fields.get("flags", "").lower()
    if count < 1:
        raise MeasureError(f"{path}: the raw file declares no variable")

    for _ in range(count):
        line, position = _header_line(data, position, path)
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise MeasureError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(words[1].lower())

    line, position = _header_line(data, position, path)
    kind = line.strip().lower()
    width = 2 if complex_data else 1
    if kind == "binary:":
        size = points * count * width * 8
        block = data[position:position + size]
        if len(block) < size:
            raise MeasureError(f"{path}: the raw file is truncated ({len(block)} of {size} data bytes)")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
        position += size
    elif kind == "values:":
        values, position = _ascii_values(data, position, points, count, width, path)
    else:
        raise MeasureError(f"{path}: expected 'Binary:' or 'Values:', found '{line.strip()}'")

    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: the raw file holds values that are not finite")
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    return Plot(fields.get("plotname", ""), vectors), position


def _ascii_values(data, position, points, count, width, path):
    rows = []
    number = re.compile(r"[-+0-9.eE]+")
    for _ in range(points):
        row = []
        while len(row) < count * width:
            line, position = _header_line(data, position, path)
            words = line.replace(",", " ").split()
            if not words:
                continue
            if len(row) == 0:
                words = words[1:]
            for word in words:
                if not number.fullmatch(word):
                    raise MeasureError(f"{path}: unreadable value '{word}'")
                row.append(float(word))
        rows.append(row[:count * width])
    return np.array(rows, dtype=float).reshape(points, count * width), position
