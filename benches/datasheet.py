#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from datetime import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import datasheet, records, tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "doc" / "runs"
PLOTS = ROOT / "doc" / "plots"
TARGET = ROOT / "doc" / "datasheet.md"

RECORDS = {
    "values": RUNS / "ci-values.csv",
    "figures": RUNS / "ci-figures.csv",
    "run": RUNS / "ci-run.txt",
    "doubled": RUNS / "wireload" / "values.csv",
    "crossings": RUNS / "crossings",
    "budget": RUNS / "budget-tt.txt",
}
OPTIONAL = {
    "bands": RUNS / "ci-ring-bands.csv",
    "agreement": RUNS / "ci-agreement.csv",
    "duty": RUNS / "ci-duty-codes.csv",
    "power": RUNS / "power-tt.csv",
    "power_run": RUNS / "power-tt.txt",
    "standby": RUNS / "standby.csv",
    "standby_run": RUNS / "standby.txt",
}

CORE_PINS = {
    "ref": ("in", "reference clock, 250 MHz, to the detector"),
    "bias_en": ("in", "bias enable"),
    "pump_en": ("in", "pump enable, low steers both currents into the dummy branch"),
    "ring_en": ("in", "ring enable, low holds stage 1 and stops the ring"),
    "div_en": ("in", "divide-by-2 enable"),
    "hold": ("in", "opens the hold switch in series with C1 and runs the keeper (standby)"),
    "preset": ("in", "connects ctrl and C1 to vmid"),
    "rstb": ("in", "divider reset, low asserted"),
    "band#": ("in", "band code, higher is faster"),
    "nsel#": ("in", "divider ratio, 00, 01 and 10 for N = 12, 14 and 16"),
    "trim#_#": ("in", "trim code of each output (trimP_0 to trimP_4 for output P), 16 is the middle, a higher code lowers the duty"),
    "sel#": ("in", "duty detector select, output sel2..sel0 with sel3 low, or ctrl against vlo or vhi (sel0) with sel3 high"),
    "chop": ("in", "duty comparator chopper state"),
    "dclk": ("in", "duty comparator clock"),
    "out#": ("out", "phase outputs, 45 degrees apart, each for a 20 fF load"),
    "wide": ("out", "high for one reference cycle after a detector pulse longer than about 100 ps"),
    "dec": ("out", "duty detector decision"),
    "ctrl": ("analog", "control voltage, window 0.22 to 0.48 V"),
    "fb": ("out", "divider output, compared with the reference on falling edges"),
    "tap": ("out", "buffered p0 that drives the divide-by-2"),
    "vdd": ("supply", "0.7 V"),
    "vss": ("supply", "ground"),
}

LOGIC_PINS = {
    "ref": "reference clock, 250 MHz, clocks every register outside the feedback counter",
    "reset_n": "reset, low asserted, released synchronously",
    "addr": "register address",
    "wdata": "write data",
    "write": "writes `wdata` to `addr` on the next reference edge",
    "rdata": "read data, one cycle after `addr`",
    "fb": "divider output, counted on its falling edge",
    "wide": "detector flag, synchronized",
    "dec": "duty detector decision, synchronized",
    "bias_en": "bias enable",
    "pump_en": "pump enable, high from closing the loop on, also in standby",
    "ring_en": "ring enable, low in standby",
    "div_en": "divide-by-2 enable, follows `ring_en`",
    "hold": "standby hold of the filter capacitor",
    "preset": "preset of ctrl to vmid",
    "rstb": "divider reset, low while the ring is stopped and for two cycles after it starts",
    "band#": "band code",
    "nsel#": "divider ratio",
    "trim#_#": "trim code of each output",
    "sel#": "duty detector select",
    "chop": "chopper state, changed only while `dclk` is low",
    "dclk": "comparator clock, one reference cycle high for each decision",
}

# address, name, access, fields of (bits, signal in rtl/registers.sv or None, reset where no signal, function)
REGISTERS = [
    (0, "control", "read and write", [
        ("0:0", "enable", None, "enable, low returns every output to off"),
        ("1:1", "standby", None, "standby, taken in the running state"),
        ("2:2", "band_override", None, "skip the band search and steps, use `band_set`"),
        ("3:3", "trim_override", None, "skip the trim, use `trim_set`"),
        ("4:4", "preset_on_wake", None, "preset ctrl to vmid when leaving standby")]),
    (1, "ratio", "read and write", [("4:0", "ratio", None, "N, where a write of any value but 12, 14 or 16 is ignored")]),
    (2, "band_set", "read and write", [("3:0", "band_set", None, "band under override")]),
    (3, "bias_wait", "read and write", [("7:0", "bias_wait", None, "cycles from `bias_en` to the preset")]),
    (4, "preset_wait", "read and write", [("11:0", "preset_wait", None, "cycles of preset before the first count")]),
    (5, "compare_wait", "read and write",
     [("7:0", "compare_wait", None, "cycles from a select or trim change to the comparator clock")]),
    (6, "lock_timeout", "read and write",
     [("11:0", "lock_timeout", None, "cycles to wait for lock before the window check")]),
    ("8 to 15", "trim_set", "read and write", [("4:0", "trim_set", None, "trim code of output 0 to 7 under override")]),
    (16, "status", "read", [
        ("0:0", None, 0, "lock"),
        ("1:1", None, 0, "calibration failure"),
        ("2:2", None, 0, "ctrl inside the window at the last check"),
        ("7:4", None, 0, "sequencer state")]),
    (17, "band", "read", [("3:0", None, 8, "band code in use")]),
    ("24 to 31", "trim", "read", [("4:0", None, 16, "trim code in use for output 0 to 7")]),
]


def need(path):
    if not Path(path).exists():
        raise datasheet.DatasheetError(f"no record {Path(path).relative_to(ROOT)}")
    return path


def relative(path):
    return str(Path(path).relative_to(ROOT))


def optional_table(key, columns, ci_commit):
    path = OPTIONAL[key]
    if not path.is_file():
        return None, None
    return records.read_table(path, columns), datasheet.table_run(path, ci_commit)


def missing_corners(rows):
    found = {row["corner"] for row in rows}
    absent = [corner for corner in datasheet.CORNERS if corner not in found]
    if not absent:
        return ""
    names = absent[0] if len(absent) == 1 else ", ".join(absent[:-1]) + " and " + absent[-1]
    return f" The records hold no run at {names}."


def plot_tuning(rows, path):
    curves = datasheet.tuning_lines(rows)
    corners = [corner for corner in datasheet.CORNERS if corner in curves]
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for band, volts, frequencies in curves[corner]:
            axis.plot(volts, frequencies, color=plt.cm.viridis(band / 15), linewidth=1)
        for target in (3.0, 3.5, 4.0):
            axis.axhline(target, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("ctrl (V)")
    axes[0][0].set_ylabel("oscillator (GHz), bands 0 to 15")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_lock(rows, path):
    curves = datasheet.lock_transient(rows)
    corners = [corner for corner in datasheet.CORNERS if corner in curves]
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        cycles, settling, model = curves[corner]
        axis.plot(cycles, settling, "o", markersize=2.5, label="settling run")
        axis.plot(cycles, model, "-", linewidth=1, label="model")
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_title(corner)
        axis.set_xlabel("reference cycle")
    axes[0][0].set_ylabel("phase error (ps)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_trim(rows, path):
    spread, _ = datasheet.trim_spread(rows)
    corners = [corner for corner in datasheet.CORNERS if corner in spread]
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for output, (before, after) in sorted(spread[corner].items()):
            axis.plot([output - 0.15] * len(before), before, "o", color="tab:grey", markersize=2.5,
                      label="code 16" if output == 0 else None)
            axis.plot([output + 0.15] * len(after), after, "o", color="tab:blue", markersize=2.5,
                      label="trimmed" if output == 0 else None)
        for limit in (48, 52):
            axis.axhline(limit, color="tab:red", linestyle=":", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("output")
        axis.set_xticks(range(8))
    axes[0][0].set_ylabel("duty (%)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def block_diagram():
    text = (ROOT / "README.md").read_text()
    found = re.search(r"```\n(.*?)```", text, re.DOTALL)
    if not found:
        raise datasheet.DatasheetError("the README holds no block diagram")
    return "```\n" + found.group(1) + "```\n"


def corner_table():
    limits = tomllib.loads((ROOT / "signoff" / "lugsail.limits.toml").read_text())
    lines = ["| Corner | Models | Supply | Temperature | rscale, cscale | Wire load per net |", "|---|---|---|---|---|---|"]
    for corner in limits["corner"]:
        params = corner["params"]
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                     f"| {params['rscale']:g} | {params['cwire'] * 1e15:g} fF |")
    return "\n".join(lines) + "\n"


def crossing_records():
    found = {}
    for path in sorted(need(RECORDS["crossings"]).glob("*.txt")):
        bench, _, corner = path.stem.partition("-")
        found[(bench, corner)] = (path.name, path.read_text())
    if not found:
        raise datasheet.DatasheetError("no crossing record")
    return datasheet.crossing_summary(found)


def power_section(figures, values, run):
    lines = ["## Power", ""]
    loop = [value for row, corner, value, _ in values if row == "power" and corner == "tt"]
    logic = datasheet.figure(figures, "flow", "power_mw")
    blocks = None
    if OPTIONAL["power"].is_file():
        with open(OPTIONAL["power"], newline="") as table:
            text = [line for line in table if not line.startswith("#")]
        reader = csv.DictReader(text)
        if reader.fieldnames != ["block", "power_uw"]:
            raise datasheet.DatasheetError("power-tt.csv has no block and power_uw columns")
        blocks = []
        for line in reader:
            try:
                blocks.append((line["block"], float(line["power_uw"])))
            except (TypeError, ValueError):
                raise datasheet.DatasheetError(f"power-tt.csv: unreadable line {line}") from None
        if not blocks:
            raise datasheet.DatasheetError("power-tt.csv holds no block")
    if blocks:
        source = ""
        if OPTIONAL["power_run"].is_file():
            head = OPTIONAL["power_run"].read_text()
            commit = re.search(r"commit (\w+)", head)
            date = re.search(r"\d{4}-\d{2}-\d{2}", head)
            source = f", commit {commit.group(1) if commit else 'not recorded'}, {date.group(0) if date else 'date not recorded'}"
        lines += [f"The power of each analog block at 4 GHz at tt comes from `make power CORNER=tt` (schematic{source}, "
                  "`doc/runs/power-tt.txt`).", ""]
    else:
        lines += ["The power of each analog block is not in the records.", ""]
    lines += ["| Part | Power | Source |", "|---|---|---|"]
    # the table's own total row is the bench's sum, checked there against the supply
    names = {"pump": "pump and filter", "dividers": "div2 and div678", "outbuf": "eight output buffers into 20 fF",
             "logic_load": "logic gates on wide and dec"}
    for block, microwatts in blocks or []:
        if block != "total":
            lines.append(f"| {names.get(block, block)} | {microwatts:.2f} uW | schematic, `make power` |")
    if blocks:
        total = dict(blocks).get("total", sum(value for _, value in blocks))
        lines.append(f"| analog blocks, sum | {total / 1e3:.4g} mW | sum of the rows above |")
    lines.append(f"| whole loop at 4 GHz, logic not included (`loop.power_mw`) | "
                 f"{f'{loop[0]:.4g} mW' if loop else datasheet.ABSENT} | schematic, short run of the loop bench ({run}) |")
    lines.append(f"| logic (`flow.power_mw`) | {f'{logic:.4g} mW' if logic is not None else datasheet.ABSENT} | "
                 f"flow ({run}) |")
    if loop and logic is not None:
        lines.append(f"| loop and logic | {loop[0] + logic:.4g} mW | sum of the two rows above |")
    else:
        lines.append(f"| loop and logic | {datasheet.ABSENT} | needs both rows above |")
    lines += ["", "The specification's limit is 20 mW at 4 GHz at tt.", ""]
    return lines + standby_section()


def standby_section():
    lines = ["### Standby", ""]
    if not OPTIONAL["standby"].is_file():
        return lines + ["The standby current is not in the records.", ""]
    corners = datasheet.standby_currents(OPTIONAL["standby"].read_text())
    source = ""
    if OPTIONAL["standby_run"].is_file():
        head = OPTIONAL["standby_run"].read_text()
        commit = re.search(r"commit (\w+)", head)
        date = re.search(r"\d{4}-\d{2}-\d{2}", head)
        source = f", commit {commit.group(1) if commit else 'not recorded'}, {date.group(0) if date else 'date not recorded'}"
    lines += ["In standby the ring and the dividers are stopped and gated, the hold switch isolates C1, and the bias "
              "and the pump's keeper stay on. The supply current of each block in that state comes from "
              f"`make standby` (schematic{source}, `doc/runs/standby.txt`), with ctrl held near 0.35 V and the "
              "reference low after one pulse.", ""]
    names = {"pump": "pump and filter", "dividers": "div2 and div678", "outbuf": "eight output buffers",
             "logic_load": "logic gates on wide and dec", "total": "whole core"}
    order = list(corners)
    blocks = [block for block, _ in corners[order[0]]]
    lines += ["| Part | " + " | ".join(f"{corner} (uA)" for corner in order) + " |",
              "|---|" + "---|" * len(order)]
    for block in blocks:
        cells = []
        for corner in order:
            value = dict(corners[corner]).get(block)
            cells.append(f"{value:.4g}" if value is not None else datasheet.ABSENT)
        lines.append(f"| {names.get(block, block)} | " + " | ".join(cells) + " |")
    return lines + [""]


def area_section(figures, run):
    decks = [path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")) if path.name != "pll_core.sp"]
    estimate = datasheet.area_estimate(decks, (ROOT / "analog" / "pll_core.sp").read_text())
    logic = datasheet.figure(figures, "flow", "area_um2")
    cells = datasheet.figure(figures, "flow", "cells")
    lines = ["## Area", ""]
    if logic is not None:
        lines += [f"The logic takes {logic:.4g} um2 after routing in the ASAP7 flow"
                  + (f", in {cells:.0f} cells" if cells is not None else "") + f" (flow bench, {run}).", ""]
    else:
        lines += [f"The logic's area after the flow is {datasheet.ABSENT}.", ""]
    lines += [
        "Nothing analog is drawn, so the area of the analog blocks is an estimate from their devices. Every fin counts "
        f"{datasheet.FIN_AREA_UM2:.5f} um2, the area of the kit's INVx1_ASAP7_75t_L cell (0.162 um by 0.27 um, two "
        "3-fin devices) shared among its six fins, and a device longer than 20 nm counts its fins times its length over "
        "20 nm. The ideal capacitors count at an assumed "
        f"{datasheet.CAPACITOR_DENSITY_FF_PER_UM2:g} fF/um2. Resistors, wiring, guard rings and spacing between blocks "
        "are not included, so a drawn layout will be larger. The figures are read from the subcircuits in `analog/` "
        "when this file is generated.", "",
        "| Block | Instances | Fins (length-weighted) | Capacitance | Estimated area |", "|---|---|---|---|---|"]
    for block, count, fins, capacitance, area in estimate:
        lines.append(f"| {block} | {count} | {fins:.0f} | {capacitance / 1e3:.3g} pF | {area:.4g} um2 |")
    total = sum(row[4] for row in estimate)
    lines.append(f"| analog, sum | | {sum(row[2] for row in estimate):.0f} | "
                 f"{sum(row[3] for row in estimate) / 1e3:.3g} pF | {total:.4g} um2 |")
    if logic is not None:
        lines.append(f"| with the logic | | | | {total + logic:.4g} um2 |")
    lines.append("")
    return lines


def budget_section():
    text = need(RECORDS["budget"]).read_text()
    printed = datasheet.budget_figures(text)
    stamp = re.search(r"^\w{3} \w{3} +\d+ [\d:]+ UTC \d{4}$", text, re.MULTILINE)
    when = datetime.strptime(stamp.group(0), "%a %b %d %H:%M:%S UTC %Y").strftime("%Y-%m-%d") if stamp else "date not recorded"
    sources = [("ring stages", "ring"), ("ring tail and control", "ring_tail"), ("pump and bias", "pump"),
               ("filter", "filter"), ("dividers (budgeted, not measured)", "divider"), ("reference (assumed)", "reference")]
    lines = ["## Phase noise and jitter", "",
             f"The random jitter is an estimate from .noise and impulse-sensitivity simulations of the schematic, never "
             f"a measured random jitter. `make budget` makes it at tt, N = 16 and 4.0 GHz (`signoff sim benches/budget.toml "
             f"budget --corner tt`, {when}, commit not recorded, `doc/runs/budget-tt.txt`), integrated from 1 to 125 MHz.", "",
             "| Source | Jitter | Share |", "|---|---|---|"]
    for words, key in sources:
        if f"{key}_ps" not in printed or f"{key}_share_pct" not in printed:
            raise datasheet.DatasheetError(f"the budget record lacks {key}_ps or {key}_share_pct")
        lines.append(f"| {words} | {printed[f'{key}_ps']:.3f} ps | {printed[f'{key}_share_pct']:.1f} % |")
    if "jitter_ps" not in printed:
        raise datasheet.DatasheetError("the budget record lacks jitter_ps")
    lines += [f"| total | {printed['jitter_ps']:.3f} ps | |", ""]
    stopped = RUNS / "budget-tt-current-fed.txt"
    if stopped.exists():
        lines += [f"This record is of the ring whose stages ran on the rails, in band {printed.get('ring_band', 0):.0f}. On the "
                  "current-fed ring `make budget` stops at its check of the sensitivity's mean against a steady current "
                  "(`doc/runs/budget-tt-current-fed.txt`, pending row jitter-ring-share), and the jitter row above is the model "
                  "bench's estimate on that ring.", ""]
    lines += [
              "The phase noise by source is drawn by the same run and has no committed table, so it is shown as drawn.", "",
              "![Phase noise by source, estimate at tt](plots/phase-noise.png)", ""]
    if not (PLOTS / "phase-noise.png").is_file():
        raise datasheet.DatasheetError("no doc/plots/phase-noise.png")
    return lines


def main():
    for path in RECORDS.values():
        need(path)
    run_entries = records.read_run(RECORDS["run"])
    run = f"CI run of commit {run_entries['commit']}, {run_entries['date']}"
    values = tables.read_values(RECORDS["values"])
    figures = records.read_figures(RECORDS["figures"])
    figures_commit, _ = records.read_source(RECORDS["figures"])
    if figures_commit != run_entries["commit"]:
        raise datasheet.DatasheetError(f"ci-figures.csv names commit {figures_commit}, ci-run.txt {run_entries['commit']}")
    doubled = tables.read_values(RECORDS["doubled"])
    rows = datasheet.read_rows(ROOT / "signoff" / "lugsail.limits.toml", ROOT / "signoff" / "lugsail.toml")
    values = datasheet.fill_values(rows, values, figures)
    pending = datasheet.read_pending(ROOT / "signoff" / "pending")
    crossings = crossing_records()
    PLOTS.mkdir(parents=True, exist_ok=True)
    written = []

    sources = [RECORDS["values"], RECORDS["figures"], RECORDS["run"], RECORDS["doubled"], RECORDS["crossings"],
               RECORDS["budget"]] + [path for path in OPTIONAL.values() if path.exists()]
    lines = [f"Generated by make datasheet (benches/datasheet.py) from {', '.join(relative(path) for path in sources)}. "
             "Do not edit.", "",
             "# lugsail-clock datasheet", "",
             "lugsail-clock is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12, 14 or 16 to 3.0, "
             "3.5 or 4.0 GHz and delivers eight phases 45 degrees apart. It is a schematic design on the ASAP7 LVT FinFET "
             "models at 0.7 V plus or minus 5 %, for -40 to 125 C, with its control logic in SystemVerilog. Nothing is drawn "
             "or extracted, so every figure below comes from the schematic (transistors in ngspice), from the loop model "
             "with parameters measured on the schematic at the same corner, or from the logic's flow, as its row says.", "",
             "A three-state detector acting on falling edges drives a 50 uA current-steering pump into a series R "
             "(6.8 kOhm) and C1 (10 pF) with C2 (0.5 pF) in shunt at the control node ctrl. The oscillator is a four-stage "
             "pseudo-differential ring whose eight nodes are the eight phases, with a 4-bit band bank that places sixteen "
             "overlapping bands over the control window of 0.22 to 0.48 V. A divide-by-2 and a divide-by-6, 7 or 8 "
             "counter close the loop. Each phase has an output buffer whose duty cycle is trimmed by switched loads, "
             "and a duty detector compares the selected output's average with half the supply.", "",
             "The logic, clocked from the reference, starts the bias, presets ctrl, searches the band with 256-cycle "
             "counts, closes the loop, detects lock, checks ctrl against the window and trims the eight duty cycles. "
             "In standby the ring stops and the filter capacitor is held while the band and trim codes are kept, so "
             "leaving standby is a short relock without a new search.", "",
             f"The figures are those of the {run} (`signoff run signoff/lugsail.toml`, verdict {run_entries['verdict']}).", "",
             "## Block diagram", "", block_diagram(),
             "## Operating conditions", "", corner_table(),
             "## Pins", "", "### Analog core (`pll_core`)", "",
             datasheet.pin_table(datasheet.core_pin_list(datasheet.core_ports((ROOT / "analog" / "pll_core.sp").read_text()),
                                                         {key: value[0] for key, value in CORE_PINS.items()}),
                                 {key: value[1] for key, value in CORE_PINS.items()}),
             "### Logic (`lugsail_logic`)", "",
             "`ref` is declared as the escaped identifier `\\ref` because it is a keyword of SystemVerilog.", "",
             datasheet.pin_table(datasheet.logic_ports((ROOT / "rtl" / "lugsail_logic.sv").read_text()), LOGIC_PINS),
             "## Registers", "",
             "Writes take effect on the reference edge that samples `write`, and reads return one cycle after `addr`. "
             "Unused addresses read zero. The reset values of the writable registers are read from `rtl/registers.sv`.", "",
             datasheet.register_table((ROOT / "rtl" / "registers.sv").read_text(), REGISTERS),
             "## Performance", "",
             f"The table gives every row of the specification, then the project's own rows, with the figures of the {run}. Where a bench "
             "prints several values at a corner the range is given. A figure that the bench printed but the run's values leave out, because another corner of its row gave no value, is taken as printed. The margin is the distance inside the limit, in the "
             "row's unit, at the corner where it is least, and a negative margin is a miss. The doubled wire-load column "
             "gives the same margin with every local net at 0.3 fF and its change (`make wireload`, records in "
             "`doc/runs/wireload/`, each naming its commit). The crossings column gives what each block's bench found at "
             "the four crossings of slow and cold, fast and hot at low supply, and passives against transistors "
             "(`make crossings`, records in `doc/runs/crossings/`). A row open in `signoff/pending` shows its reason.", "",
             datasheet.row_table(rows, values, doubled, crossings, pending)]
    lines += power_section(figures, values, run)
    lines += area_section(figures, run)

    lines += ["## Tuning curves", ""]
    bands, bands_run = optional_table("bands", ["corner", "band", "ctrl_low_v", "f_low_ghz", "ctrl_high_v", "f_high_ghz"],
                                       run_entries["commit"])
    if bands:
        plot_tuning(bands, PLOTS / "tuning.png")
        written.append(PLOTS / "tuning.png")
        lines += [f"Every band at both ends of the control window, joined by a straight line (schematic, ring bench, "
                  f"{bands_run}, `doc/runs/ci-ring-bands.csv`). The dotted lines are 3.0, 3.5 and 4.0 GHz."
                  + missing_corners(bands), "", "![Tuning curves](plots/tuning.png)", ""]
    else:
        lines += [f"The ring bench's band table is {datasheet.ABSENT}.", ""]

    lines += ["## Lock transient", ""]
    agreement, agreement_run = optional_table("agreement", ["corner", "cycle", "settling_run_ps", "model_ps",
                                                            "model_from_preset_ps"], run_entries["commit"])
    if agreement:
        plot_lock(agreement, PLOTS / "lock.png")
        written.append(PLOTS / "lock.png")
        lines += ["Phase error of the feedback against the reference at each reference cycle after the 100 ps phase step, in the "
                  "loop bench's settling run (schematic detector, pump, filter and bias around the fitted oscillator and "
                  f"divider) and in the model started from the same state ({agreement_run}, "
                  "`doc/runs/ci-agreement.csv`)." + missing_corners(agreement), "", "![Lock transient](plots/lock.png)", ""]
    else:
        lines += [f"The loop bench's agreement table is {datasheet.ABSENT}.", ""]

    lines += budget_section()

    lines += ["## Duty trim", ""]
    duty, duty_run = optional_table("duty", ["corner", "seed", "output", "code", "untrimmed_pct", "trimmed_pct"],
                                    run_entries["commit"])
    if duty:
        plot_trim(duty, PLOTS / "trim.png")
        written.append(PLOTS / "trim.png")
        _, summary = datasheet.trim_spread(duty)
        lines += ["Duty of every output at the middle code 16 and at the code that the logic's search chose, over the 20 "
                  f"mismatch seeds (schematic, duty bench, {duty_run}, `doc/runs/ci-duty-codes.csv`)."
                  + missing_corners(duty), "",
                  "| Corner | At code 16 | Trimmed | Farthest from 50 % |", "|---|---|---|---|"]
        for corner in datasheet.CORNERS:
            if corner in summary:
                low, high, trimmed_low, trimmed_high, worst = summary[corner]
                lines.append(f"| {corner} | {low:.3f} to {high:.3f} % | {trimmed_low:.3f} to {trimmed_high:.3f} % "
                             f"| {worst:.3f} % |")
        lines += ["", "![Duty before and after trim](plots/trim.png)", ""]
    else:
        lines += [f"The duty bench's table of codes and duties is {datasheet.ABSENT}.", ""]

    TARGET.write_text("\n".join(lines).rstrip() + "\n")
    written.insert(0, TARGET)
    for path in written:
        print(f"wrote {relative(path)}")


if __name__ == "__main__":
    try:
        main()
    except (datasheet.DatasheetError, records.RecordError, tables.TableError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
