"""The datasheet's table of electrical characteristics, from a signoff run.

    python3 -m dawnreadout.datasheet_table VALUES_CSV RUN_NAME > doc/characteristics.rst

VALUES_CSV is the spec/values.csv that `signoff run` or `signoff sim` leaves,
RUN_NAME names that run in the sentence above the table. The rows and their
limits are read from the configuration and the files it includes, in file
order; stretch rows are left out. A row with no value at one of its corners
is printed as not measured, and the command then exits 1 after writing.
The source column takes a transistor bench to run on the extracted cells,
which signoff's CSV calls the configured netlists; any other word in the
CSV's netlist column (schematic) is put in brackets beside it.
"""
import argparse
import csv
import math
import os
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/dawnreadout.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
COMMAND = "python3 -m dawnreadout.datasheet_table"

NOT_MEASURED = "not measured"
BENCH_SOURCES = {"model": "model", "sequencer": "RTL, Icarus", "flow": "routed layout, OpenROAD"}

TRANSISTOR_SOURCE = "extracted cells"
CONFIGURED = "configured"  # the netlist word of a run on the configured (extracted) netlists


class TableError(ValueError):
    pass


# ROWS

def load(config, root=ROOT):
    """Rows of the configuration and its included files in file order, the corners,
    the typical corner and the names of the stretch rows."""
    rows, stretch, corners = [], [], []
    for path in _files(config, root, []):
        document = _toml(path)
        corners.extend(document.get("corner", []))
        for spec in document.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{path}: a row has no name or figure")
            (stretch if spec.get("stretch", False) else rows).append(spec)
    names = [corner["name"] for corner in corners]
    if not names:
        raise TableError(f"{config} names no corner")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise TableError(f"row {row['name']} has no limit")
        unknown = [corner for corner in row.get("corners", []) if corner not in names]
        if unknown:
            raise TableError(f"row {row['name']} names unknown corners: {', '.join(unknown)}")
    typical_name = next((corner["name"] for corner in corners if corner.get("process") == "tt"),
                        names[0])
    return rows, names, typical_name, [spec["name"] for spec in stretch]


def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def _files(config, root, seen):
    """The configuration's included files first, then itself."""
    path = config if os.path.isabs(config) else os.path.join(root, config)
    if path in seen:
        return []
    seen.append(path)
    included = _toml(path).get("include", [])
    if isinstance(included, str):
        included = [included]
    files = []
    for name in included:
        files.extend(_files(name, root, seen))
    return files + [path]


# VALUES

def read_values(path, rows, corners, ignored=()):
    """The CSV's values by row: a list of (where, value or None, netlist).

    An empty value is kept as None, so that it prints as not measured.
    """
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {name: [] for name in units}
    seen = set()
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header is {header}, expected {','.join(HEADER)}")
        for fields in reader:
            line = reader.line_num
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{line}: {len(fields)} fields, {len(HEADER)} expected")
            name, where, raw, unit, netlist = (field.strip() for field in fields)
            if name in ignored:
                continue
            if name not in units:
                raise TableError(f"{path}:{line}: row {name!r} is not in the configuration")
            if not where or where.split()[0] not in corners:
                raise TableError(f"{path}:{line}: {where!r} names no corner of the configuration")
            if unit != units[name]:
                raise TableError(f"{path}:{line}: unit {unit!r} where row {name} has {units[name]!r}")
            if (name, where) in seen:
                raise TableError(f"{path}:{line}: {name} at {where} is given twice")
            seen.add((name, where))
            values[name].append((where, _number(raw, f"{path}:{line}"), netlist))
    return values


def _number(raw, place):
    if raw == "":
        return None
    try:
        value = float(raw)
    except ValueError:
        raise TableError(f"{place}: value {raw!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{place}: value {raw!r} is not finite")
    return value


# JUDGEMENT

def margin(row, value):
    """Distance from the nearer limit, negative beyond it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, points):
    """The (where, value) nearest to or beyond the row's limit; the first of equals."""
    measured = [(where, value) for where, value, _ in points if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda point: margin(row, point[1]))


def missing_corners(row, points, corners, typical_name):
    """The row's corners with no value, or with fewer values than its samples."""
    wanted = row.get("corners", [typical_name] if "samples" in row else corners)
    counts = {corner: 0 for corner in wanted}
    for where, value, _ in points:
        corner = where.split()[0]
        if value is not None and corner in counts:
            counts[corner] += 1
    return [corner for corner in wanted if counts[corner] < row.get("samples", 1)]


# TEXT

def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"+-{number(row['max'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def typical(points, corner):
    at_corner = [value for where, value, _ in points
                 if where.split()[0] == corner and value is not None]
    if not at_corner:
        return NOT_MEASURED
    if len(at_corner) == 1:
        return number(at_corner[0])
    return f"{number(min(at_corner))} to {number(max(at_corner))}"


def source(row, points):
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    words = sorted({netlist for _, _, netlist in points if netlist and netlist != CONFIGURED})
    if not words:
        return TRANSISTOR_SOURCE
    return f"{TRANSISTOR_SOURCE} (labelled {', '.join(words)})"


def table_lines(rows, values, corners, typical_name):
    """The list-table's rows as cells, and the names of the rows left incomplete."""
    lines, incomplete = [], []
    for row in rows:
        points = values[row["name"]]
        found = worst(row, points)
        missing = missing_corners(row, points, corners, typical_name)
        if missing:
            incomplete.append(f"{row['name']} ({', '.join(missing)})")
        if found is None:
            worst_cell, where_cell = NOT_MEASURED, NOT_MEASURED
        else:
            where, value = found
            worst_cell = number(value) + (" (beyond limit)" if margin(row, value) < 0 else "")
            where_cell = where
            if missing:
                where_cell += f", {NOT_MEASURED} at {', '.join(missing)}"
        parameter = f"{row['about']} (``{row['name']}``)" if "about" in row else f"``{row['name']}``"
        lines.append([parameter, limit(row),
                      typical(points, typical_name), worst_cell, where_cell, source(row, points)])
    return lines, incomplete


def render(values_path, run_name, lines):
    intro = (f"The figures below come from {run_name}. Typical is the value at the typical "
             "corner, or the range of its samples and operating points. Worst is the value "
             "nearest to or beyond the row's limit over every corner, sample and operating "
             "point, and where names the corner of that value. Every transistor bench "
             "simulates the six extracted cells, and the kit's logic cells that drive the channel "
             "in the benches from the kit's own layout; a figure from any schematic would carry "
             "the word schematic in brackets.")
    out = [f".. Generated by {COMMAND} {values_path} from {run_name}; do not edit.",
           "",
           *textwrap.wrap(intro, 79),
           "",
           ".. list-table:: Electrical characteristics",
           "   :header-rows: 1",
           "   :widths: 34 13 12 14 14 13",
           "",
           "   * - Parameter",
           "     - Limit",
           "     - Typical",
           "     - Worst",
           "     - Where",
           "     - Source"]
    for cells in lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    options = argparse.ArgumentParser(description="RST table of electrical characteristics")
    options.add_argument("values", help="spec/values.csv of a signoff run")
    options.add_argument("run_name", help="names the run, e.g. 'the CI run at commit abc1234'")
    options.add_argument("--config", default=CONFIG, help=f"configuration (default {CONFIG})")
    arguments = options.parse_args(argv)
    try:
        rows, corners, typical_name, stretch = load(arguments.config)
        values = read_values(arguments.values, rows, corners, ignored=stretch)
        lines, incomplete = table_lines(rows, values, corners, typical_name)
    except TableError as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(render(arguments.values, arguments.run_name, lines))
    sys.stdout.flush()
    if incomplete:
        print("datasheet table: not measured: " + "; ".join(incomplete), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
