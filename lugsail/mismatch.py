import os
import re
import threading
from pathlib import Path

from . import measure, spice

SIGMA = 0.012
SEEDS = tuple(range(1, 21))


class MismatchError(ValueError):
    pass


_DEVICE = re.compile(r"^\s*n\S*\s", re.I)


def offsets(text, sigma=SIGMA, merge=True):
    """The netlist with a threshold offset drawn for every transistor of every instance.

    ngspice expands a subcircuit once for each instance and evaluates the agauss on each
    expansion, so every device of every instance gets its own draw from the deck's seed.

    With merge, a run of consecutive transistors that share terminals, model and every parameter but
    nfin is written as one transistor with their fins summed, whose offset is the fin-weighted mean of
    the run's own draws. ngspice evaluates the agauss terms of one expression left to right, so the
    merged deck takes the same numbers from the seed as the deck of single devices, and the merged
    device carries the same current and charge to first order in the offsets."""
    if sigma <= 0:
        raise MismatchError(f"sigma must be positive, not {sigma}")
    statements = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and statements:
            statements[-1].append(raw)
        else:
            statements.append([raw])
    lines = []
    devices = 0
    draw = f"agauss(0,{sigma:g},1)"
    run = []

    def flush():
        if not run:
            return
        words, comment = run[0][0], run[0][2]
        fins = [entry[1] for entry in run]
        total = sum(fins)
        if len(run) == 1:
            offset = draw
        else:
            terms = "+".join(draw if count == 1 else f"{count:g}*{draw}" for count in fins)
            offset = f"({terms})/{total:g}"
        line = " ".join([*words, *([f"nfin={total:g}"] if len(run) > 1 or run[0][3] else []),
                         f"delvtrand={{{offset}}}"])
        if comment is not None:
            line += " $" + comment
        lines.append(line)
        run.clear()

    for statement in statements:
        if not _DEVICE.match(statement[0]):
            flush()
            lines.extend(statement)
            continue
        joined = " ".join(part.lstrip()[1:] if index else part for index, part in enumerate(statement))
        body, comment = (joined.split("$", 1) + [None])[:2]
        if "delvtrand" in body.lower():
            raise MismatchError(f"device already has an offset: {body.split()[0]}")
        devices += 1
        words = body.split()
        fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
        others = [word for word in words[6:] if not word.lower().startswith("nfin=")]
        count = _fins(fins[0]) if len(fins) == 1 else 1.0 if not fins else None
        if not merge or count is None or len(words) < 6:
            flush()
            lines.append(body.rstrip() + f" delvtrand={{{draw}}}" + (" $" + comment if comment is not None else ""))
            continue
        key = tuple(word.lower() for word in words[1:6]) + tuple(sorted(word.lower() for word in others))
        if run and run[0][4] != key:
            flush()
        run.append((words[:6] + others, count, comment, bool(fins), key))
    flush()
    if devices == 0:
        raise MismatchError("the netlist has no transistor")
    return "\n".join(lines) + "\n"


def _fins(word):
    try:
        return float(word.split("=", 1)[1])
    except ValueError:
        return None


def seed_option(seed):
    """The seed line of a mismatch deck. ngspice keeps the first seed option it reads, so this
    line must come before the tool's header, whose seed is the same for every run."""
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed must be a positive integer, not {seed}")
    return f".option seed={int(seed)}"


def netlist(folder, sigma=SIGMA):
    """Write the tool's netlist with offsets into folder and return its path."""
    source = os.environ.get("SIGNOFF_NETLIST", "")
    if not source or not Path(source).is_file():
        raise MismatchError(f"SIGNOFF_NETLIST names no file: {source!r}")
    target = Path(folder) / "cells_mismatch.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    # runs side by side read this file while another writes it, so it is replaced whole
    draft = target.with_name(f"{target.name}.{threading.get_ident()}")
    draft.write_text(offsets(Path(source).read_text(), sigma))
    os.replace(draft, target)
    return target


def requested():
    """True for make blocks MISMATCH=1; anything but empty, 0 or 1 is refused."""
    value = os.environ.get("MISMATCH", "").strip()
    if value in ("", "0"):
        return False
    if value == "1":
        return True
    raise MismatchError(f"MISMATCH={value}: give 0 or 1")


def includes(folder, seed, sigma=SIGMA):
    """Deck lines for one seed: the seed, then the tool's header, then its netlist with offsets."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if not header or not Path(header).is_file():
        raise MismatchError(f"SIGNOFF_HEADER names no file: {header!r}")
    path = netlist(folder, sigma)
    return f'{seed_option(seed)}\n.include "{header}"\n.include "{path}"\n'


def run_transient(body, folder, name, tstop, tmax, steps, vectors, seed, uic=True):
    """lugsail.spice.run_transient on the netlist with offsets drawn from seed."""
    data = f"{name}.txt"
    text = "\n".join([f"* {name}", includes(folder, seed), body,
                      spice.transient(tstop, tmax, steps, vectors, data, uic), ".end"])
    spice.run_deck(text, folder, name, tstop)
    return measure.read_table(Path(folder) / data)
