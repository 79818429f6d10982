from pathlib import Path

import numpy as np

from . import mismatch, spice
from .measure import MeasureError, read_table


def includes(cells=None, seed=None, merged=True):
    """The tool's header and a netlist, with the seed line ahead of the header when one is given.

    cells is the netlist with offsets from mismatch.netlist; without it the tool's own netlist is read."""
    values = spice.environment()
    lines = []
    if seed is not None:
        if cells is None:
            raise MeasureError("a seeded deck needs the netlist with offsets")
        lines.append(mismatch.seed_option(seed))
    elif cells is not None:
        raise MeasureError("the netlist with offsets needs a seed")
    lines.append(f'.include "{values["SIGNOFF_HEADER"]}"')
    if cells is None:
        cells = spice.merged_netlist() if merged else values["SIGNOFF_NETLIST"]
    lines.append(f'.include "{cells}"')
    return "\n".join(lines) + "\n"


def run_transient(body, folder, name, tstop, tmax, steps, vectors, cells=None, seed=None, uic=True):
    """spice.run_transient with an optional seed and netlist with offsets."""
    data = f"{name}.txt"
    control = spice.transient(tstop, tmax, steps, vectors, data, uic)
    text = "\n".join([f"* {name}", includes(cells, seed), body, control, ".end"])
    spice.run_deck(text, folder, name, tstop)
    return read_table(Path(folder) / data)


def run_deck(body, folder, name, cells=None, seed=None, merged=True):
    """A deck of title, includes and body (with its own control block), run once."""
    return spice.run_deck("\n".join([f"* {name}", includes(cells, seed, merged), body, ".end"]), folder, name)


def extremes(values):
    """Least and greatest of one figure over the seeds; a seed that gave no figure fails."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no seed gave a figure")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a seed gave no finite figure")
    return float(values.min()), float(values.max())


def worst_seed(values, seeds):
    """The seed whose figure is largest in magnitude, and that figure."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(seeds),) or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("one finite figure is needed for every seed")
    index = int(np.argmax(np.abs(values)))
    return seeds[index], float(values[index])
