#!/usr/bin/env python3
"""Phase margin, bandwidth and relock of candidate loop filters on the model bench's own run folders.

Each folder holds the bench's loop.params and its printed gains (command.log). A candidate scales the
filter's R, C1 and C2 from the values in the folder, and the pump current with them where the bias moves
with R (ip). The gains, the pump current and every other block stay as measured, and the droop of C1
scales with 1/C1. Relock runs the bench's own sweep of the ring's frequency around the logic in Icarus.

usage: zero_placement.py [--relock] [--candidate r,c1,c2,ip ...] FOLDER ..."""
import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from lugsail import logicsim, loopmodel  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "model.py"
GAIN = re.compile(r"^kv_n(\d+)_(lo|v29|v35|v41|hi)_mhz_per_v = (\S+)$", re.M)
PROCESS = re.compile(r"^(tt|ss|ff)")


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gains(folder):
    found = GAIN.findall((Path(folder) / "command.log").read_text())
    if len(found) != 15:
        raise SystemExit(f"{folder}: {len(found)} of 15 gains printed")
    table = {}
    for n, point, value in found:
        table.setdefault(int(n), []).append(float(value) * 1e6 * int(n))
    return table


def candidate_values(values, r, c1, c2, ip):
    moved = dict(values)
    moved["r"], moved["c1"], moved["c2"] = values["r"] * r, values["c1"] * c1, values["c2"] * c2
    for key in ("ip_up", "ip_dn", "ip_up_lo", "ip_dn_lo", "ip_up_hi", "ip_dn_hi"):
        moved[key] = values[key] * ip
    for key in ("droop_lo", "droop_hi"):
        moved[key] = values[key] / c1
    return moved


def margins(values, table, model):
    bandwidths, phases, worst = [], [], None
    for n, ring_gains in sorted(table.items()):
        for point, gain in zip(model.GAIN_POINTS, ring_gains):
            loop = loopmodel.loop_from_parameters(values, n, gain)
            margin, crossing = loopmodel.phase_margin(loop)
            bandwidths.append(loopmodel.bandwidth(loop))
            phases.append(margin)
            zero = 1 / (2 * math.pi * values["r"] * values["c1"])
            if worst is None or margin < worst[0]:
                worst = (margin, n, point, crossing / zero)
    return model.least_margin_bandwidth(bandwidths), min(bandwidths), max(bandwidths), worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--relock", action="store_true")
    parser.add_argument("--candidate", action="append", default=[])
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args()
    candidates = [tuple(float(part) for part in text.split(",")) for text in arguments.candidate] or [(1, 1, 1, 1)]
    model = bench()
    for folder in map(Path, arguments.folders):
        values = loopmodel.read_parameters(folder / "loop.params")
        table = gains(folder)
        corner = folder.name
        process = PROCESS.match(corner).group(1)
        for r, c1, c2, ip in candidates:
            moved = candidate_values(values, r, c1, c2, ip)
            bandwidth, low, high, (margin, n, point, ratio) = margins(moved, table, model)
            line = (f"{corner} r x{r:g} c1 x{c1:g} c2 x{c2:g} ip x{ip:g}: R {moved['r'] / 1e3:.3f}k C1 "
                    f"{moved['c1'] * 1e12:.2f}p C2 {moved['c2'] * 1e12:.3f}p, bw_mhz {bandwidth / 1e6:.3f} "
                    f"({low / 1e6:.3f} to {high / 1e6:.3f}), pm_deg {margin:.2f} (N = {n}, {point}, crossover "
                    f"{ratio:.2f} times the zero)")
            if arguments.relock:
                params = Path("build/zero_placement") / f"{corner}_{r:g}_{c1:g}_{c2:g}_{ip:g}"
                params.mkdir(parents=True, exist_ok=True)
                loopmodel.write_parameters(params / "loop.params", moved)
                outcomes = []
                for n, scale in model.relock_cases(process):
                    try:
                        outcome = logicsim.relock(params / "loop.params", params / f"n{n}_{model.scale_label(scale)}",
                                                  n=n, scale=scale)
                    except (logicsim.BandStepped, logicsim.NoRelock) as error:
                        outcome = error
                    outcomes.append((n, scale, outcome))
                figures = dict(line.split(" = ") for line in model.relock_figures(outcomes))
                held = [float(value) for key, value in figures.items() if key.startswith("relock_n") and key.endswith("x100_us")]
                line += (f", relock_us {figures.get('relock_us', 'none')} (scale {figures['relock_scale']}, "
                         f"N = {figures['relock_n']}, band steps {figures['relock_band_steps']}, "
                         f"at scale 1 {' '.join(f'{value:.3f}' for value in held)})")
            print(line, flush=True)


if __name__ == "__main__":
    main()
