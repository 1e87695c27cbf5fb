"""Reading ngspice raw files, binary or ASCII."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that can't be read whole."""


class Plot:
    """One analysis of a raw file: its vectors by lower-case name."""

    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.vectors = {key.lower(): data[:, index] for index, key in enumerate(names)}

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"no vector {key} in the plot '{self.name}' (it has {', '.join(self.names)})") from None

    def __contains__(self, key):
        return key.lower() in self.vectors

    @property
    def points(self):
        return len(next(iter(self.vectors.values())))


def read(path):
    """Every plot of the file, in order. A short file, a bad header or a complex plot raise RawError."""
    blob = Path(path).read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def transient(path):
    """The last transient plot of the file."""
    found = [plot for plot in read(path) if plot.name.lower().startswith("transient")]
    if not found:
        raise RawError(f"{path} holds no transient analysis")
    return found[-1]


def _plot(blob, offset, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: the list of variables is cut short")
                words = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: a variable line has no name")
                names.append(words[1])
            continue
        if key in ("binary", "values"):
            break
        if key:
            header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")

    if key == "binary":
        size = 8 * count * points
        if offset + size > len(blob):
            raise RawError(f"{path}: {points} points announced, only {(len(blob) - offset) // (8 * count)} present")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        offset += size
    else:
        data, offset = _ascii(blob, offset, count, points, path)
    return Plot(header.get("plotname", ""), names, np.array(data)), offset


def _ascii(blob, offset, count, points, path):
    text = blob[offset:].decode("latin-1")
    first, other = re.compile(r"\s*(\d+)\s+(\S+)"), re.compile(r"\s*(\S+)")
    numbers, cursor = [], 0
    for point in range(points):
        for column in range(count):
            match = (first if column == 0 else other).match(text, cursor)
            if not match:
                raise RawError(f"{path}: point {point} of {points} is cut short")
            try:
                numbers.append(float(match[match.lastindex].split(",")[0]))
            except ValueError:
                raise RawError(f"{path}: '{match[match.lastindex]}' is not a number") from None
            cursor = match.end()
    while cursor < len(text) and text[cursor].isspace():
        cursor += 1
    return np.array(numbers).reshape(points, count), offset + len(text[:cursor].encode("latin-1"))


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no '{key}'") from None
