#!/usr/bin/env python3
"""Ring frequency at -40, 25 and 125 C with the tail changed, on a model bench run folder's ring_base deck.

usage: ring_tail_temperature.py RUN_FOLDER WORK_FOLDER
RUN_FOLDER holds ring_base.sp, header.spice and cells.spice of a model bench run (band 10 at vmid at tt).
Runs one ngspice at a time, with the kit's start-up file written into WORK_FOLDER."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TAIL = "rtail tail vss {2.8k*rscale}\n"
VARIANTS = {
    "as drawn": None,
    "4-fin nmos from tail, gate at 0.2 V": (TAIL, TAIL + "rcb1 vdd tcb {50k*rscale}\nrcb2 tcb vss {20k*rscale}\n"
                                            "Ncomp tail tcb vss vss nmos_lvt l=20n nfin=4\n"),
    "no lift pmos": ("Nlift tail ctrl vdd vdd pmos_lvt l=60n nfin=3\n", ""),
    "no tail resistor": (TAIL, ""),
}
TEMPERATURES = (-40, 25, 125)


def frequency(run, work, cells, temperature):
    header = re.sub(r"^\.temp\s+\S+", f".temp {temperature}", (run / "header.spice").read_text(), flags=re.M)
    (work / "header.spice").write_text(header)
    deck = (run / "ring_base.sp").read_text()
    deck = re.sub(r'\.include "[^"]*header[^"]*"', f'.include "{work / "header.spice"}"', deck)
    deck = re.sub(r'\.include "[^"]*cells\.spice"', f'.include "{cells}"', deck)
    deck = re.sub(r"wrdata \S+ v\(en\)", "wrdata wave.txt v(en)", deck)
    (work / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    if result.returncode != 0 or "lugsail_end_time" not in result.stdout:
        raise SystemExit(f"ngspice failed at {temperature} C")
    data = np.loadtxt(work / "wave.txt", skiprows=1)
    time, p0 = data[:, 0], data[:, 2]
    vdd = float(re.search(r"\.param vdd=(\S+)", header).group(1))
    above = p0 > vdd / 2
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[rises] + (vdd / 2 - p0[rises]) / (p0[rises + 1] - p0[rises]) * (time[rises + 1] - time[rises])
    edges = edges[edges > 0.6e-9]
    return (len(edges) - 1) / (edges[-1] - edges[0])


def main():
    run, work = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    base = (run / "cells.spice").read_text()
    for name, change in VARIANTS.items():
        text = base if change is None else base.replace(*change)
        if change is not None and text == base:
            raise SystemExit(f"{name}: the netlist has no line to change")
        cells = work / "cells.spice"
        cells.write_text(text)
        f = [frequency(run, work, cells, temperature) for temperature in TEMPERATURES]
        print(f"{name}: " + ", ".join(f"{value / 1e9:.4f} GHz at {t} C" for value, t in zip(f, TEMPERATURES))
              + f"; {(f[1] / f[0] - 1) / 65 * 1e6:.0f} ppm/C from -40 to 25 C, {(f[2] / f[1] - 1) / 100 * 1e6:.0f} ppm/C from 25 to 125 C")


if __name__ == "__main__":
    main()
