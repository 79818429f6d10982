import re
import tomllib
from pathlib import Path

from lugsail import records, tables


class DatasheetError(ValueError):
    pass


CORNERS = ("tt", "ss", "ff")
CROSSINGS = ("ss_cold", "ff_hot_low", "ff_slow_rc", "ss_fast_rc")
ABSENT = "not in the records"

# source of each bench's figures, the schematic for any bench not named
SOURCES = {"model": "model", "logic": "logic around the model", "flow": "flow"}
ROW_SOURCES = {"model_agreement": "schematic against model", "jitter": "model, estimate"}

# area of one fin: the kit's INVx1_ASAP7_75t_L cell (0.162 um by 0.27 um) holds two devices of 3 fins
FIN_AREA_UM2 = 0.162 * 0.27 / 6
GATE_LENGTH_NM = 20
CAPACITOR_DENSITY_FF_PER_UM2 = 10.0


def read_rows(limits, config):
    """Every [[spec]] row in order: the specification's from the locked limits, then the project's own."""
    rows = []
    for path, owner in ((limits, "specification"), (config, "project")):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"no configuration {path}")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"row {spec['name']} has no limit")
            rows.append({"name": spec["name"], "figure": spec["figure"], "min": spec.get("min"),
                         "max": spec.get("max"), "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch")),
                         "corners": tuple(spec.get("corners", CORNERS)), "owner": owner})
    if not rows:
        raise DatasheetError("no row in the configuration")
    return rows


def read_pending(path):
    """Reason of every open row of signoff/pending, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    pending = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("lugsail:spec:"):
            pending[key.split(":", 2)[2]] = reason.strip()
    return pending


def short_reason(reason):
    """The first clause of a pending reason."""
    clause = re.split(r" \(|: |; |, so ", reason, maxsplit=1)[0]
    return clause.strip().rstrip(".,")


def source_of(row):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    return SOURCES.get(row["figure"].split(".")[0], "schematic")


def number(value):
    return f"{value:.4g}"


def corner_figure(values):
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def status(row, values, pending):
    """met, missed or not measured over the row's corners, with the pending reason where it is open."""
    missing = [corner for corner in row["corners"] if not values.get(corner)]
    missed = [corner for corner in row["corners"]
              if any(tables.margin(value, row["min"], row["max"]) < 0 for value in values.get(corner, []))]
    parts = []
    if missed:
        parts.append("missed at " + ", ".join(missed))
    if missing:
        parts.append("not measured at " + ", ".join(missing))
    text = " and ".join(parts) if parts else "met"
    if row["stretch"]:
        text = f"stretch, {text}"
    if row["name"] in pending:
        text += f" (pending: {short_reason(pending[row['name']])})"
    return text


def crossing_summary(records_by_run):
    """Row name to a few words on the four crossings, from records[(bench, crossing)] = (file name, text)."""
    found = {}
    for (bench, crossing), (name, text) in records_by_run.items():
        if crossing not in CROSSINGS:
            raise DatasheetError(f"{name} names no crossing")
        rows = tables.read_printed(text)
        if not rows:
            raise DatasheetError(f"{name} has no row line")
        for row, state, _, rest in rows:
            found.setdefault(row, {})[crossing] = (state, rest.split(" (")[0])
    summary = {}
    for row, cells in found.items():
        missed = [f"{crossing} ({detail})" for crossing, (state, detail) in cells.items() if state == "missed"]
        unmeasured = [crossing for crossing, (state, _) in cells.items() if state == "not measured"]
        absent = [crossing for crossing in CROSSINGS if crossing not in cells]
        parts = []
        if missed:
            parts.append("missed at " + ", ".join(missed))
        if unmeasured:
            parts.append("not measured at " + ", ".join(unmeasured))
        if absent:
            parts.append("no record at " + ", ".join(absent))
        summary[row] = " and ".join(parts) if parts else "met at all four"
    return summary


def fill_values(rows, values, figures):
    """values.csv of the run, with each judged corner that it leaves out taken from the figures the bench printed
    there, because the sign-off tool drops a row's values when one of its runs gave none."""
    filled = list(values)
    held = {(name, corner) for name, corner, _, _ in values}
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        for corner in row["corners"]:
            if (row["name"], corner) in held:
                continue
            for run_bench, run_corner, run_name, value in figures:
                if (run_bench, run_corner, run_name) == (bench, corner, name):
                    filled.append((row["name"], corner, value, row["unit"]))
    return filled


def row_table(rows, normal, doubled, crossings, pending):
    """Markdown table of every row: figures at each corner, limit, margin, its change with doubled wire loads,
    the crossings, the source and the state."""
    limits = {row["name"]: (row["min"], row["max"], row["unit"], row["stretch"]) for row in rows}
    first = tables.worst(normal, limits)
    second = tables.worst(doubled, limits)
    lines = ["| Row | Figure | tt | ss | ff | Limit | Margin | With doubled wire loads | Crossings | Source | State |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        values = {}
        for name, corner, value, _ in normal:
            if name == row["name"]:
                values.setdefault(corner, []).append(value)
        cells = [row["name"], f"`{row['figure']}`"]
        for corner in CORNERS:
            if corner not in row["corners"]:
                cells.append("not judged")
            else:
                cells.append(corner_figure(values[corner]) if values.get(corner) else "not measured")
        cells.append(tables.limit_text(row["min"], row["max"], row["unit"]))
        cells.append(f"{number(first[row['name']][2])} at {first[row['name']][0]}" if row["name"] in first else "none")
        if row["name"] in second:
            corner, _, room = second[row["name"]]
            change = f", {room - first[row['name']][2]:+.4g}" if row["name"] in first else ""
            cells.append(f"{number(room)} at {corner.split()[0]}{change}")
        else:
            cells.append(ABSENT)
        cells.append(crossings.get(row["name"], "not run"))
        cells.append(source_of(row))
        cells.append(status(row, values, pending))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def figure(figures, bench, name, corner=None):
    """The last value a bench printed under name (at corner when given), None when it printed none."""
    found = [value for run_bench, run_corner, run_name, value in figures
             if run_bench == bench and run_name == name and (corner is None or run_corner == corner)]
    return found[-1] if found else None


def subcircuit_lines(text, blocks):
    """(subcircuit, line, words) for every element line inside a .subckt, each subcircuit entered in blocks at 0."""
    block = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = words[1]
            blocks.setdefault(block, 0.0)
        elif words[0].lower() == ".ends":
            block = None
        elif block is not None:
            yield block, line, words


def device_fins(text):
    """Fins of every device in a subcircuit deck, each weighted by its length in gate lengths, by subcircuit."""
    fins = {}
    for block, line, words in subcircuit_lines(text, fins):
        if words[0][0] in "Nn":
            settings = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("$"))
            if "nfin" not in settings or "l" not in settings:
                raise DatasheetError(f"device without nfin or l: {line.strip()}")
            length = float(settings["l"].lower().rstrip("n"))
            fins[block] += int(settings["nfin"]) * max(1.0, length / GATE_LENGTH_NM)
    return fins


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def capacitors_ff(text):
    """Sum of the ideal capacitors of each subcircuit in fF, leaving out the wire loads {cwire}."""
    total = {}
    for block, line, words in subcircuit_lines(text, total):
        if words[0][0] in "Cc" and "{cwire}" not in line:
            found = re.match(r"\{([0-9.]+)([fpn])\*cscale\}", words[3])
            if not found:
                raise DatasheetError(f"capacitor value not read: {line.strip()}")
            total[block] += float(found.group(1)) * _SCALE[found.group(2)] * 1e15
    return total


def instances(core_text):
    """Subcircuit name to its number of instances in the analog top."""
    counts = {}
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    if not counts:
        raise DatasheetError("no instance in the analog top")
    return counts


def area_estimate(decks, core_text):
    """(block, instances, weighted fins, capacitance in fF, area in um2) of every block of the analog top."""
    fins, capacitance = {}, {}
    for text in decks:
        fins.update(device_fins(text))
        capacitance.update(capacitors_ff(text))
    rows = []
    for block, count in instances(core_text).items():
        if block not in fins:
            raise DatasheetError(f"no deck holds subcircuit {block}")
        area = count * (fins[block] * FIN_AREA_UM2 + capacitance[block] / CAPACITOR_DENSITY_FF_PER_UM2)
        rows.append((block, count, count * fins[block], count * capacitance[block], area))
    return rows


_PORT = re.compile(r"^\s*(input|output|inout)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\\?\w+)\s*,?\s*$")


def logic_ports(text):
    """(name, direction, width) of every port of a module header, in order."""
    ports = []
    for line in text.split(");", 1)[0].splitlines():
        found = _PORT.match(line)
        if found:
            width = int(found.group(3)) - int(found.group(4)) + 1 if found.group(2) else 1
            ports.append((found.group(5).lstrip("\\"), found.group(1), width))
    if not ports:
        raise DatasheetError("no port read from the module header")
    return ports


def core_ports(text):
    """Port names of the pll_core subcircuit, in order."""
    found = re.search(r"^\.subckt pll_core (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError("no .subckt pll_core")
    return found.group(1).replace("\n+", " ").split()


def group_ports(names):
    """Consecutive names that differ only in their digits, as (first, last, count)."""
    groups = []
    for name in names:
        key = re.sub(r"\d+", "#", name)
        if groups and groups[-1][0] == key and key != name:
            groups[-1][2].append(name)
        else:
            groups.append((key, name, [name]))
    return [(members[0], members[-1], len(members)) for _, _, members in groups]


def pin_table(ports, functions):
    """Markdown table of (name, direction, width) ports grouped by their numbered names; every group needs a function."""
    lines = ["| Pin | Direction | Function |", "|---|---|---|"]
    direction = {port[0]: port[1] for port in ports}
    width = {port[0]: port[2] for port in ports}
    for first, last, count in group_ports([port[0] for port in ports]):
        key = re.sub(r"\d+", "#", first) if count > 1 else first
        if key not in functions:
            raise DatasheetError(f"no function given for pin {key}")
        pin = f"`{first}`" if count == 1 else f"`{first}` to `{last}`"
        if count == 1 and width[first] > 1:
            pin += f" [{width[first] - 1}:0]"
        lines.append(f"| {pin} | {direction[first]} | {functions[key]} |")
    return "\n".join(lines) + "\n"


def core_pin_list(names, directions):
    """(name, direction, 1) of each analog top pin, its direction looked up by its numbered name."""
    ports = []
    for name in names:
        key = re.sub(r"\d+", "#", name)
        if name in directions:
            ports.append((name, directions[name], 1))
        elif key in directions:
            ports.append((name, directions[key], 1))
        else:
            raise DatasheetError(f"no direction given for pin {name}")
    return ports


_RESET = re.compile(r"^\s*(\w+) <= (?:(\d+)'d(\d+)|1'b([01])|\{(\d+)\{(\d+)'d(\d+)\}\});")
_OUTPUT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)")


def register_resets(text):
    """Reset value and width of every register output of the register block."""
    widths = {}
    for line in text.splitlines():
        found = _OUTPUT.match(line)
        if found:
            widths[found.group(3)] = int(found.group(1)) - int(found.group(2)) + 1 if found.group(1) else 1
    block = text.split("if (!reset_n) begin", 1)
    if len(block) != 2:
        raise DatasheetError("no reset block in the register block")
    resets = {}
    for line in block[1].split("end else", 1)[0].splitlines():
        found = _RESET.match(line)
        if not found:
            continue
        name = found.group(1)
        if found.group(3) is not None:
            value = int(found.group(3))
        elif found.group(4) is not None:
            value = int(found.group(4))
        else:
            value = int(found.group(7))
        resets[name] = value
    if not resets:
        raise DatasheetError("no reset value read from the register block")
    return resets, widths


def register_table(text, registers):
    """Markdown table of the registers; each writable field takes its reset value and width from the RTL."""
    resets, widths = register_resets(text)
    lines = ["| Address | Name | Access | Bits | Reset | Function |", "|---|---|---|---|---|---|"]
    for address, name, access, fields in registers:
        if f"5'd{str(address).split()[0]}:" not in text and f"5'd{str(address).split()[0]}," not in text:
            raise DatasheetError(f"address {address} is not decoded in the register block")
        for index, (bits, signal, reset, words) in enumerate(fields):
            if signal is not None:
                if signal not in resets:
                    raise DatasheetError(f"no reset value for {signal} in the register block")
                width = widths[signal] if signal != "trim_set" else 5
                high, _, low = bits.partition(":")
                if (int(high) - int(low or high) + 1) != width:
                    raise DatasheetError(f"{signal} is {width} bits wide, not bits {bits}")
                reset = resets[signal]
            first = index == 0
            lines.append(f"| {address if first else ''} | {name if first else ''} | {access if first else ''} "
                         f"| {bits} | {reset} | {words} |")
    return "\n".join(lines) + "\n"


def tuning_lines(rows):
    """Per corner, the (band, ctrl ends, frequency ends) of every band, bands in order."""
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append(
            (int(row["band"]), (row["ctrl_low_v"], row["ctrl_high_v"]), (row["f_low_ghz"], row["f_high_ghz"])))
    for corner, bands in curves.items():
        bands.sort()
        if [band for band, _, _ in bands] != list(range(16)):
            raise DatasheetError(f"the band table at {corner} does not hold bands 0 to 15 once each")
    return curves


def lock_transient(rows):
    """Per corner, cycles and the settling run's and the model's phase error in ps."""
    curves = {}
    for row in rows:
        curve = curves.setdefault(row["corner"], ([], [], []))
        curve[0].append(int(row["cycle"]))
        curve[1].append(row["settling_run_ps"])
        curve[2].append(row["model_ps"])
    for corner, (cycles, _, _) in curves.items():
        if cycles != list(range(len(cycles))):
            raise DatasheetError(f"the agreement table at {corner} skips or repeats a cycle")
    return curves


def trim_spread(rows):
    """Per corner and output, duties before and after trim over the seeds, with the worst after trim."""
    spread = {}
    for row in rows:
        corner = spread.setdefault(row["corner"], {})
        before, after = corner.setdefault(int(row["output"]), ([], []))
        before.append(row["untrimmed_pct"])
        after.append(row["trimmed_pct"])
    summary = {}
    for corner, outputs in spread.items():
        after = [value for _, values in outputs.values() for value in values]
        before = [value for values, _ in outputs.values() for value in values]
        summary[corner] = (min(before), max(before), min(after), max(after),
                           max(after, key=lambda value: abs(value - 50.0)))
    return spread, summary


def standby_currents(text):
    """Standby currents from the CSV that make standby writes (lines starting with # left out, header
    corner,block,current_ua), as {corner: [(block, microamperes), ...]} in the order given. Every corner
    must end with its total."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "corner,block,current_ua":
        raise DatasheetError("the standby table has no corner, block and current_ua columns")
    corners = {}
    for line in lines[1:]:
        fields = line.strip().split(",")
        try:
            corner, block, value = fields
            current = float(value)
        except ValueError:
            raise DatasheetError(f"standby table: unreadable line {line!r}") from None
        if not current == current or not corner or not block:
            raise DatasheetError(f"standby table: unreadable line {line!r}")
        corners.setdefault(corner, []).append((block, current))
    if not corners:
        raise DatasheetError("the standby table holds no corner")
    for corner, blocks in corners.items():
        if blocks[-1][0] != "total":
            raise DatasheetError(f"the standby table has no total at {corner}")
    return corners


def table_run(path, ci_commit):
    """Run that a recorded table names on its first line, as words for a caption."""
    commit, date = records.read_source(path)
    if commit == ci_commit:
        return f"CI run of commit {commit}, {date}"
    return f"run of `signoff sim` outside CI, commit {commit}, {date}"


def budget_figures(text):
    """Figures that benches/budget.py printed, from its record."""
    if "printed by benches/budget.py:" not in text:
        raise DatasheetError("the budget record holds no printed figures")
    return dict(records.printed_figures(text.split("printed by benches/budget.py:", 1)[1]))
