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


def offsets(text, sigma=SIGMA):
    """The netlist with a threshold offset drawn for every transistor of every instance.

    ngspice expands a subcircuit once for each instance and evaluates the agauss on each
    expansion, so every device of every instance gets its own draw from the deck's seed."""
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
    draw = f" delvtrand={{agauss(0,{sigma:g},1)}}"
    for statement in statements:
        if _DEVICE.match(statement[0]):
            joined = " ".join(part.lstrip()[1:] if index else part for index, part in enumerate(statement))
            body, comment = (joined.split("$", 1) + [None])[:2]
            if "delvtrand" in body.lower():
                raise MismatchError(f"device already has an offset: {body.split()[0]}")
            line = body.rstrip() + draw
            if comment is not None:
                line += " $" + comment
            lines.append(line)
            devices += 1
        else:
            lines.extend(statement)
    if devices == 0:
        raise MismatchError("the netlist has no transistor")
    return "\n".join(lines) + "\n"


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
