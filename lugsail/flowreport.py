import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "typical"

# a plain decimal number, so that nan, inf and run-together digits are refused
_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    return path.read_text(errors="replace")


def _one(pattern, text, what):
    """The single value that pattern captures in text, where the line must be whole and its number plain."""
    lines = [match for match in re.finditer(pattern, text, re.M)]
    if not lines:
        raise FlowReportError(f"no line for {what}")
    if len(lines) > 1:
        raise FlowReportError(f"{len(lines)} lines for {what}")
    value = lines[0].group(1)
    if not re.fullmatch(_NUMBER, value):
        raise FlowReportError(f"{what}: unparsed number {value!r}")
    return float(value)


def corner_section(text, corner):
    """The part of a final timing log that follows its 'corner NAME' line."""
    heads = [match for match in re.finditer(r"^corner (\S+)\s*$", text, re.M)]
    names = [match.group(1) for match in heads]
    if names.count(corner) != 1:
        raise FlowReportError(f"the log has {names.count(corner)} sections for the {corner} corner")
    index = names.index(corner)
    end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
    return text[heads[index].end():end]


def worst_slack_ps(text, kind):
    """Worst slack of report_worst_slack -max (setup) or -min (hold), in the library's unit of ps."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    return _one(rf"^worst slack {kind}\s+(\S+)\s*$", text, f"worst slack {kind}")


def design_area_um2(text):
    return _one(r"^Design area\s+(\S+)\s+um\^2\s+\S+% utilization\.\s*$", text, "design area")


def total_power_mw(text):
    """Total of report_power, whose columns are in watts."""
    return 1e3 * _one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%\s*$", text, "total power")


def route_violations(metrics):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"route metrics: {key} is {value!r}")
    return value


def synthesis_cells(text):
    value = _one(r"^\s+(\S+)\s+\S+\s+cells\s*$", text, "cell count")
    if value != int(value):
        raise FlowReportError(f"cell count {value} is not whole")
    return int(value)


def figures(work):
    """Figures of the flow bench from a work tree as flow/run.sh leaves it, and the reasons for those
    that could not be read; a figure whose report is missing or unparsed is left out."""
    work = Path(work)
    base = ("asap7", "lugsail", "base")
    logs = work.joinpath("logs", *base)
    reports = work.joinpath("reports", *base)

    def timing(corner):
        return corner_section(_read(work / f"timing-{corner}.log"), corner)

    readers = {
        "setup_slack_ps": lambda: min(worst_slack_ps(timing(corner), "max") for corner in CORNERS),
        "hold_slack_ps": lambda: min(worst_slack_ps(timing(corner), "min") for corner in CORNERS),
        "route_violations": lambda: route_violations(_read(logs / "5_2_route.json")),
        "area_um2": lambda: design_area_um2(timing(POWER_CORNER)),
        "power_mw": lambda: total_power_mw(timing(POWER_CORNER)),
        "cells": lambda: synthesis_cells(_read(reports / "synth_stat.txt")),
    }
    values = {}
    errors = []
    for name, reader in readers.items():
        try:
            values[name] = reader()
        except FlowReportError as error:
            errors.append(f"{name}: {error}")
    return values, errors
