import re
from dataclasses import dataclass

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    """One plot of a raw file.

    vectors maps the lower-case vector name to its values, complex in a
    complex plot except the scale. scale_name names the first vector, whose
    values are also in scale.
    """

    title: str
    name: str
    scale_name: str
    vectors: dict

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def __contains__(self, name):
        return name.lower() in self.vectors


_REQUIRED = ("plotname", "flags", "no. variables", "no. points")
_KEY_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):(.*)")
_VARIABLE_LINE = re.compile(r"\s*(\d+)\s+(\S+)\s+(\S+)(.*)")


def read(path):
    """Return the plots of an ngspice raw file, binary or ascii, in file order.

    Every plot must hold exactly the points its header declares, so a file cut
    short or with bytes left over raises RawFileError. A vector that ngspice
    tags dims=N with N below the point count (a .meas result, say) holds its
    first N values, since the rest are padding.
    """
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)
    return plots


def _read_plot(data, position):
    if not data.startswith(b"Title:", position):
        raise RawFileError("does not start with a Title line")

    ends = [data.find(marker, position) for marker in (b"\nBinary:\n", b"\nValues:\n")]
    ends = [end for end in ends if end >= 0]
    if not ends:
        raise RawFileError("no Binary: or Values: line")
    end = min(ends)
    binary = data.startswith(b"\nBinary:\n", end)
    header = data[position:end].decode("latin-1").split("\n")
    position = end + len(b"\nBinary:\n")

    # header keys
    fields = {}
    line_number = 0
    while line_number < len(header) and header[line_number].strip() != "Variables:":
        match = _KEY_LINE.fullmatch(header[line_number].rstrip("\r"))
        if not match:
            raise RawFileError(f"garbled header line {header[line_number]!r}")
        key = match.group(1).strip().lower()
        if key in fields:
            raise RawFileError(f"header line {key!r} given twice")
        fields[key] = match.group(2).strip()
        line_number += 1
    for key in _REQUIRED:
        if key not in fields:
            raise RawFileError(f"header has no {key!r} line")

    flags = fields["flags"].lower().split()
    if flags not in (["real"], ["complex"]):
        raise RawFileError(f"unsupported flags {fields['flags']!r}")
    is_complex = flags == ["complex"]
    count = _header_count(fields, "no. variables")
    points = _header_count(fields, "no. points")
    if count < 1 or points < 1:
        raise RawFileError(f"{count} variables and {points} points")

    # variable table
    lines = header[line_number + 1:]
    if len(lines) != count:
        raise RawFileError(f"{len(lines)} variable lines for {count} variables")
    names = []
    lengths = []
    for index, line in enumerate(lines):
        match = _VARIABLE_LINE.fullmatch(line.rstrip("\r"))
        if not match or int(match.group(1)) != index:
            raise RawFileError(f"garbled variable line {line!r}")
        name = match.group(2).lower()
        if name in names:
            raise RawFileError(f"variable {name!r} given twice")
        names.append(name)
        lengths.append(_declared_length(match.group(4), points))

    # data
    if binary:
        values, position = _binary_values(data, position, count, points, is_complex)
    else:
        values, position = _ascii_values(data, position, count, points, is_complex)
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(f"unexpected bytes after {points} points")

    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = values[:lengths[index], index].copy()
    scale_name = names[0]
    if is_complex:
        scale = vectors[scale_name]
        if np.any(scale.imag != 0):
            raise RawFileError(f"complex scale {scale_name!r}")
        vectors[scale_name] = scale.real.copy()

    plot = Plot(title=fields.get("title", ""), name=fields["plotname"],
                scale_name=scale_name, vectors=vectors)
    return plot, position


def _header_count(fields, key):
    text = fields[key]
    if not text.isdigit():
        raise RawFileError(f"garbled {key!r} value {text!r}")
    return int(text)


def _declared_length(parameters, points):
    match = re.search(r"\bdims=(\S+)", parameters)
    if not match or "," in match.group(1):
        return points
    text = match.group(1)
    if not text.isdigit() or not 1 <= int(text) <= points:
        raise RawFileError(f"garbled dims {text!r}")
    return int(text)


def _binary_values(data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    if position + size > len(data):
        raise RawFileError(f"truncated: {len(data) - position} data bytes of {size}")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _ascii_values(data, position, count, points, is_complex):
    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    lines = _LineReader(data, position)
    for point in range(points):
        line = lines.next_nonblank()
        if line is None:
            raise RawFileError(f"truncated: {point} points of {points}")
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(point):
            raise RawFileError(f"garbled line {line!r} at point {point}")
        values[point, 0] = _ascii_number(fields[1], is_complex)
        for index in range(1, count):
            line = lines.next()
            if line is None or not line[:1].isspace() or len(line.split()) != 1:
                raise RawFileError(f"truncated or garbled at point {point}")
            values[point, index] = _ascii_number(line.strip(), is_complex)
    lines.skip_blank()
    return values, lines.position


def _ascii_number(text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"garbled number {text!r}") from None


class _LineReader:
    def __init__(self, data, position):
        self.data = data
        self.position = position

    def next(self):
        if self.position >= len(self.data):
            return None
        end = self.data.find(b"\n", self.position)
        if end < 0:
            # a last line without its newline means the file was cut
            return None
        line = self.data[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return line

    def next_nonblank(self):
        self.skip_blank()
        return self.next()

    def skip_blank(self):
        while True:
            end = self.data.find(b"\n", self.position)
            if end < 0 or self.data[self.position:end].strip():
                return
            self.position = end + 1
