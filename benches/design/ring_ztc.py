#!/usr/bin/env python3
"""Zero-temperature points of the LVT devices: the gate voltage where the drain current at -40 C equals the one
at 125 C, with 0.35 V across the device, and the current and its mean change per degree below that point.

usage: ring_ztc.py WORK_FOLDER"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
DEVICES = {
    "nmos 20 nm": "Ndut drain gate 0 0 nmos_lvt l=20n nfin=1",
    "nmos 50 nm": "Ndut drain gate 0 0 nmos_lvt l=50n nfin=1",
    "nmos 150 nm": "Ndut drain gate 0 0 nmos_lvt l=150n nfin=1",
    "pmos 20 nm": "Ndut drain low top top pmos_lvt l=20n nfin=1",
    "pmos 50 nm": "Ndut drain low top top pmos_lvt l=50n nfin=1",
}
TEMPERATURES = (-40, 25, 125)
GATES = (0.30, 0.35, 0.40, 0.45)


def sweep(work, model, temperature, device):
    """Drain current (A) against the gate drive from 0 to 0.7 V, with 0.35 V on the drain; a pmos has its source at 0.7 V."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = "\n".join([
        "* zero-temperature point", f".include {pdk}/asap7/models/ngspice/{model}", f".temp {temperature}",
        "vgate gate 0 0", "vtop top 0 0.7", "elow low 0 top gate 1",
        "vdrain drain_source 0 0.35",
        "vsense drain_source drain 0", device,
        ".control", "dc vgate 0 0.7 0.005", "wrdata sweep.txt i(vsense)", ".endc", ".end", ""])
    (work / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed:\n{result.stdout}{result.stderr}")
    data = np.loadtxt(work / "sweep.txt")
    return data[:, 0], np.abs(data[:, 1])


def main():
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    for corner, model in MODELS.items():
        for name, device in DEVICES.items():
            curves = {temperature: sweep(work, model, temperature, device) for temperature in TEMPERATURES}
            gate, cold = curves[-40]
            hot = curves[125][1]
            difference = hot - cold
            index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
            points = [gate[i] + (gate[i + 1] - gate[i]) * difference[i] / (difference[i] - difference[i + 1]) for i in index]
            typical = curves[25][1]
            figures = []
            for value in GATES:
                at = [float(np.interp(value, gate, curves[temperature][1])) for temperature in TEMPERATURES]
                figures.append(f"{value:.2f} V {float(np.interp(value, gate, typical)) * 1e6:.2f} uA {(at[2] / at[0] - 1) / 165 * 1e6:+.0f} ppm/C")
            print(f"{corner} {name}: zero-temperature point " + ", ".join(f"{value:.3f} V" for value in points) + "; " + "; ".join(figures))


if __name__ == "__main__":
    main()
