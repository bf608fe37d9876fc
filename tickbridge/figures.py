import math
import re


class FigureError(ValueError):
    pass


_FIGURE = re.compile(r"\s*([A-Za-z_@][^\s=]*)\s*=\s*(.*?)\s*")
_FAILED_MEAS = re.compile(r"\s*\.?meas\s+\S+\s+(\S+)\s.*\bfailed!?\s*", re.IGNORECASE)
_TRAILERS = (("at",), ("from", "to"), ("targ", "trig"))

# ngspice ends a batch run with a memory report, and one of its lines
# ("Stack = 0 bytes.") looks like a figure, so it is skipped by name
_REPORT = re.compile(r"\s*Stack\s*=\s*\S+\s+bytes\.?\s*")


def parse(text):
    """Figures printed by a bench, as name -> list of floats in output order.

    A figure line is `name = number`, as ngspice's print and meas write it,
    and meas may follow the number with `at= t`, `from= t to= t` or
    `targ= t trig= t`. ngspice's report of a failed meas, and a figure line
    whose number is garbled, nan or infinite, raise FigureError. Other lines
    are ignored.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        failed = _FAILED_MEAS.fullmatch(line)
        if failed:
            raise FigureError(f"line {number}: measurement {failed.group(1)} failed")
        match = _FIGURE.fullmatch(line)
        if not match or _REPORT.fullmatch(line):
            continue
        name, rest = match.groups()
        figures.setdefault(name.lower(), []).append(_figure_value(name, rest, number))
    return figures


def _figure_value(name, rest, number):
    fields = rest.split()
    if not fields:
        raise FigureError(f"line {number}: {name} has no value")
    value = _number(fields[0])
    if value is None or not math.isfinite(value):
        raise FigureError(f"line {number}: {name} = {rest!r} is not a number")

    # meas trailers
    keys = []
    for key, text in zip(fields[1::2], fields[2::2]):
        if not key.endswith("=") or _number(text) is None:
            keys = None
            break
        keys.append(key[:-1].lower())
    if keys is None or len(fields) % 2 == 0 or (keys and tuple(keys) not in _TRAILERS):
        raise FigureError(f"line {number}: {name} = {rest!r} is garbled")
    return value


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def table(columns):
    """Text table of figures with one column per corner.

    columns maps corner -> bench -> figure name -> value (a float or a list
    of floats, as parse returns them). Corners keep the order of the dict,
    rows are sorted by bench and then name, and numbers have 4 significant
    digits. A corner without a figure has a blank cell.
    """
    corners = list(columns)
    rows = sorted({(bench, name)
                   for benches in columns.values()
                   for bench, figures in benches.items()
                   for name in figures})

    lines = [["bench", "figure"] + [str(corner) for corner in corners]]
    for bench, name in rows:
        cells = [bench, name]
        for corner in corners:
            value = columns[corner].get(bench, {}).get(name)
            cells.append("" if value is None else _format(value))
        lines.append(cells)

    widths = [max(len(line[index]) for line in lines) for index in range(len(lines[0]))]
    text = []
    for line in lines:
        cells = [cell.ljust(width) if index < 2 else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text) + "\n"


def _format(value):
    values = value if isinstance(value, (list, tuple)) else [value]
    return " ".join(f"{float(item):.4g}" for item in values)
