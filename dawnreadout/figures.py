"""Reading the 'name = value' figures that ngspice decks print."""
import math
import os
import re

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")


class FigureError(ValueError):
    pass


def read(text, names):
    """The named figures of a log, each printed once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise FigureError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise FigureError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    return found


def run_log():
    """The folder of the signoff run of a deck and the text of its run.log."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise FigureError("not run by signoff: SIGNOFF_DIR unset")
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            return directory, handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def read_table(path, columns):
    """Rows of numbers written by ngspice's wrdata: each row has 'columns' numbers.

    A first line of vector names (set wr_vecnames) is skipped.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if number == 1 and not _is_number(fields[0]):
                continue
            if len(fields) != columns:
                raise FigureError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(v) for v in row):
                raise FigureError(f"{path}:{number}: not finite")
            rows.append(row)
    if not rows:
        raise FigureError(f"{path} holds no rows")
    return rows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
