import csv
import re
import tomllib
from pathlib import Path


class TableError(ValueError):
    pass


def _specs(config):
    """The [[spec]] tables of a configuration and of the files it includes, the included first."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"no configuration {config}")
    data = tomllib.loads(config.read_text())
    specs = []
    if "include" in data:
        root = config.parent
        while not (root / data["include"]).is_file() and root != root.parent:
            root = root.parent
        specs += _specs(root / data["include"])
    return specs + list(data.get("spec", []))


def rows_of(config):
    """Each [[spec]] row of a configuration and of the files it includes: name to (min, max, unit, stretch)."""
    rows = {}
    for spec in _specs(config):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"row {spec['name']} has no limit")
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), bool(spec.get("stretch")))
    return rows


def named_corners(config):
    """Rows of a configuration and its includes that are judged at named corners only: name to the corners."""
    rows = {}
    for spec in _specs(config):
        if "corners" in spec:
            if not isinstance(spec["corners"], list) or not spec["corners"]:
                raise TableError(f"row {spec['name']} names no corner")
            rows[spec["name"]] = list(spec["corners"])
    return rows


def read_values(path):
    """(row, corner, value, unit) from a values.csv that the sign-off tool leaves."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        values = []
        for line in reader:
            try:
                values.append((line["row"], line["where"], float(line["value"]), line["unit"]))
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {line}") from None
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def margin(value, low, high):
    """Distance of value inside its limits, in the row's unit; negative when it misses."""
    if low is None and high is None:
        raise TableError("a margin needs a limit")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def worst(values, limits):
    """Row name to (corner, value, margin) at its least margin over the values given."""
    found = {}
    for row, corner, value, _ in values:
        if row not in limits:
            continue
        low, high, _, _ = limits[row]
        room = margin(value, low, high)
        if row not in found or room < found[row][2]:
            found[row] = (corner, value, room)
    return found


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def wireload_table(normal, doubled, limits):
    """Markdown table of each row's margin at its worst corner, with normal and with doubled wire loads."""
    first = worst(normal, limits)
    second = worst(doubled, limits)
    if not first:
        raise TableError("no row of the normal run has a limit")
    lines = ["| Row | Limit | Normal wire load | Margin | Doubled wire load | Margin | Margin change |",
             "|---|---|---|---|---|---|---|"]
    for row in sorted(set(first) | set(second), key=list(limits).index):
        low, high, unit, stretch = limits[row]
        cells = [row + (" (stretch)" if stretch else ""), limit_text(low, high, unit)]
        for found in (first.get(row), second.get(row)):
            if found is None:
                cells += ["not measured", ""]
            else:
                corner, value, room = found
                cells += [f"{value:g} {unit} at {corner}".replace("  ", " "), f"{room:.4g}"]
        if row in first and row in second:
            cells.append(f"{second[row][2] - first[row][2]:+.4g}")
        else:
            cells.append("")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


_ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the \w+)?: (.*)$")
_FIGURE = re.compile(r"^([-+0-9.eE]+) ?(\S*) \((.*)\) at (\S+?)(?:;.*)?$")


def read_printed(text):
    """Rows that one printed run of the sign-off tool's sim gives: (row, status, value or None, detail)."""
    rows = []
    for line in text.splitlines():
        found = _ROW.match(line.strip())
        if not found:
            continue
        name, status, rest = found.groups()
        value = None
        if status != "not measured":
            figure = _FIGURE.match(rest)
            if not figure:
                raise TableError(f"unread row line: {line}")
            value = float(figure.group(1))
        rows.append((name, status, value, rest))
    return rows


def crossings_table(records, corners, skip=()):
    """Markdown table of every row at every crossing from records[(bench, corner)] = (file name, printed text),
    less the rows in skip."""
    benches = sorted({bench for bench, _ in records})
    missing = [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in records]
    if missing:
        raise TableError("no record for " + ", ".join(f"{bench} at {corner}" for bench, corner in missing))
    lines = ["| Bench | Row | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        table = {}
        for corner in corners:
            name, text = records[(bench, corner)]
            rows = read_printed(text)
            if not rows:
                raise TableError(f"{name} has no row line")
            for row, status, value, rest in rows:
                if row in skip:
                    continue
                if status == "not measured":
                    cell = f"not measured ({name})"
                else:
                    cell = f"{rest.split(' (')[0]}, {status} ({name})"
                table.setdefault(row, {})[corner] = cell
        for row, cells in table.items():
            lines.append(f"| {bench} | {row} | " + " | ".join(cells.get(corner, "no line") for corner in corners) + " |")
    return "\n".join(lines) + "\n"
