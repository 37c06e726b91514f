"""Reading of ngspice ASCII raw files and run logs."""

import numpy as np


class SpiceOutputError(RuntimeError):
    """An ngspice result is missing, cut short or cannot be read."""


def read_raw(path):
    """Return {name: array} from an ASCII raw file written by ngspice's write command.

    Names are lower case, as ngspice prints them (time, v(node), i(source)).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceOutputError(f"cannot read {path}: {error}") from error

    header = {}
    row = 0
    while row < len(lines) and not lines[row].startswith("Variables:"):
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    if row == len(lines):
        raise SpiceOutputError(f"{path}: no Variables section")
    if "complex" in header.get("Flags", ""):
        raise SpiceOutputError(f"{path}: complex data is not read here")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceOutputError(f"{path}: header lacks the variable or point count") from error

    names = []
    for line in lines[row + 1:row + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SpiceOutputError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    row += 1 + count
    if row >= len(lines) or not lines[row].startswith("Values:"):
        raise SpiceOutputError(f"{path}: no Values section after the variables")

    numbers = []
    for line in lines[row + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise SpiceOutputError(f"{path}: bad value line {line!r}") from error
    if points == 0 or len(numbers) != points * count:
        raise SpiceOutputError(
            f"{path}: {len(numbers)} values for {points} points of {count} variables")

    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def unique_time(time):
    """Strictly rising time and the mask that keeps it, dropping repeated points."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], keep


def check_log(path):
    """Raise if an ngspice log shows an error or a failed operating point."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceOutputError(f"cannot read {path}: {error}") from error
    for marker in ("Error", "error:", "Transient op", "aborted", "Timestep too small"):
        if marker in text:
            line = next(row for row in text.splitlines() if marker in row)
            raise SpiceOutputError(f"{path}: {line.strip()}")
    return text
