"""Reader for ngspice raw files, binary and ASCII, real and complex."""

import os
from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    title: str = ""
    is_complex: bool = False
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def names(self):
        return list(self.vectors)

    def __getitem__(self, name):
        return self.vector(name)

    def vector(self, name):
        """Look a vector up by its name, ignoring case, or without the v() or i() that ngspice
        wraps around node names and let vectors (out for v(out), i_vinj for i(i_vinj))."""
        if name in self.vectors:
            return self.vectors[name]
        lowered = {key.lower(): key for key in self.vectors}
        for candidate in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if candidate in lowered:
                return self.vectors[lowered[candidate]]
        raise RawFileError(
            f"no vector '{name}' in plot '{self.name}' (has: {', '.join(self.vectors)})")


HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "option", "dimensions")


def read_raw(path):
    """Return every plot in the file, in the order written."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def find_plot(plots, kind):
    """First plot whose name starts with kind (for example 'AC' or 'Transient')."""
    for plot in plots:
        if plot.name.lower().startswith(kind.lower()):
            return plot
    found = ", ".join(plot.name for plot in plots) or "none"
    raise RawFileError(f"no '{kind}' plot in the raw file (plots: {found})")


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header line is not text at byte {position}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(path, data, position):
    header = {}
    variables = []
    section = None
    while section is None:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before its data section")
        line, position = _next_line(path, data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line}'")
        if key in ("binary", "values"):
            section = key
        elif key == "variables":
            variables, position = _read_variables(path, data, position, header)
        elif key in HEADER_KEYS:
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unknown header line '{line}'")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if not variables:
        raise RawFileError(f"{path}: header has no variable list")
    is_complex = _parse_flags(path, header["flags"])
    count = _parse_count(path, header, "no. points")

    if section == "binary":
        values, position = _read_binary(path, data, position, len(variables), count, is_complex)
    else:
        values, position = _read_ascii(path, data, position, len(variables), count, is_complex)

    plot = Plot(name=header["plotname"], title=header.get("title", ""), is_complex=is_complex)
    for index, name in enumerate(variables):
        plot.vectors[name] = values[:, index].copy()
    return plot, position


def _parse_count(path, header, key):
    text = header[key]
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a number: '{text}'") from None
    if count < 0:
        raise RawFileError(f"{path}: '{key}' is negative")
    return count


def _parse_flags(path, text):
    words = text.lower().split()
    kinds = [word for word in words if word in ("real", "complex")]
    others = [word for word in words if word not in ("real", "complex", "padded")]
    if len(kinds) != 1 or others:
        raise RawFileError(f"{path}: unknown flags '{text}'")
    return kinds[0] == "complex"


def _read_variables(path, data, position, header):
    if "no. variables" not in header:
        raise RawFileError(f"{path}: variable list comes before 'No. Variables'")
    expected = _parse_count(path, header, "no. variables")
    names = []
    for index in range(expected):
        line, position = _next_line(path, data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable name in '{header.get('plotname')}'")
    return names, position


def _read_binary(path, data, position, width, count, is_complex):
    doubles = width * count * (2 if is_complex else 1)
    size = doubles * 8
    if position + size > len(data):
        got = (len(data) - position) // (8 * width * (2 if is_complex else 1))
        raise RawFileError(f"{path}: binary data truncated ({got} of {count} points)")
    flat = np.frombuffer(data, dtype="<f8", count=doubles, offset=position)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(count, width), position + size


def _read_ascii(path, data, position, width, count, is_complex):
    values = np.zeros((count, width), dtype=complex if is_complex else float)
    for point in range(count):
        for index in range(width):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise RawFileError(
                        f"{path}: ASCII data truncated ({point} of {count} points)")
                line, position = _next_line(path, data, position)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: garbled data line '{line}' at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: garbled data line '{line}' at point {point}")
                text = fields[0]
            values[point, index] = _parse_value(path, text, is_complex)
    return values, position


def _parse_value(path, text, is_complex):
    try:
        if is_complex:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: value '{text}' is not a number") from None
