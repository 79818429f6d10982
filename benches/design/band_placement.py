#!/usr/bin/env python3
"""Settled control voltage of each band near N = 16 at the parameter file's temperature, and after 20 C
toward the nearer window end, from the model's band tables (lugsail.loopmodel.band_frequency).

usage: band_placement.py PARAMS"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from lugsail import loopmodel
values = loopmodel.read_parameters(sys.argv[1])
target = 16 / values["tref"]
t0 = values["temperature"]
vlo, vhi, vmid = values["vlo"], values["vhi"], values["vmid"]

def settle(band, temperature):
    low = loopmodel.band_frequency(values, band, vlo, temperature)
    high = loopmodel.band_frequency(values, band, vhi, temperature)
    return vlo + (target - low) / (high - low) * (vhi - vlo)

for band in range(16):
    v = settle(band, t0)
    if vlo - 0.1 < v < vhi + 0.1:
        # toward the nearer end: the temperature that moves v away from vmid
        moved = {d: settle(band, t0 + d) for d in (20, -20)}
        toward = max(moved.values(), key=lambda x: abs(x - vmid))
        print(f"band {band}: ctrl {v:.4f} V at {t0:g} C, after 20 C toward the nearer end {toward:.4f} V "
              f"(+20 C {moved[20]:.4f}, -20 C {moved[-20]:.4f}), window {vlo:.4f} to {vhi:.4f}")
