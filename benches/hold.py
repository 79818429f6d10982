#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, measure, spice  # noqa: E402

NOMINAL = (0.25, 0.45)
SHUNT = 1e11
LONG = 1e-3


def operating_point(folder, volt, shunt, add_back):
    """Current into a source holding held at volt, with shunt on every node; add_back removes the current
    the held node's own shunt draws from the source."""
    lines = blocks._standby() + [f".option rshunt={shunt:g}", f"vheld held 0 {volt:.6f}", ".control", "op",
                                 "print i(vheld)", "rusage all", ".endc"]
    name = f"op_{round(volt * 1e4)}_{shunt:.0e}".replace("+", "")
    log = spice.run_deck("\n".join(["* held operating point", spice.includes(), "\n".join(lines), ".end"]), folder, name)
    return measure.printed_value(log, "i(vheld)") + (volt / shunt if add_back else 0.0)


def weakest(folder, volt):
    for shunt in (1e15, 1e13, 1e11):
        try:
            return operating_point(folder, volt, shunt, True), shunt
        except spice.SimulationError:
            continue
    raise measure.MeasureError("no operating point with any shunt")


def standby(folder, volt, stop, shunt=None):
    """Droop of a standby transient started from the shunted operating point, with or without the shunt."""
    nodes, _ = blocks._standby_start(folder, volt, (SHUNT,))
    start = ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in nodes.items()) + f" v(held)={volt:.6f}"
    lines = blocks._standby() + ([f".option rshunt={shunt:g}"] if shunt else []) + [start]
    name = f"standby_{round(volt * 1e4)}_{round(stop * 1e6)}us" + (f"_{shunt:.0e}".replace("+", "") if shunt else "")
    wave = spice.run_transient("\n".join(lines), folder, name, stop, blocks.STANDBY_STEP,
                               20 * stop / blocks.STANDBY_STEP, ["v(held)"], uic=False)
    return blocks.droop_rate(wave["time"], wave["v(held)"], 0.1 * stop)


def main():
    spice.refuse_mismatch("hold")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    text = Path(spice.environment()["SIGNOFF_NETLIST"]).read_text()
    _, c1, _ = blocks.filter_values(text, spice.corner_value("rscale"), spice.corner_value("cscale"))
    ends = blocks.bias_levels(folder)
    points = {"lo": ends["vlo"], "hi": ends["vhi"], "025": NOMINAL[0], "045": NOMINAL[1]}
    shared, _ = blocks.hold_leakage(folder, list(points.values()))
    for (label, volt), current in zip(points.items(), shared):
        print(f"held_{label}_v = {volt:.4f}")
        print(f"op_shunted_{label}_v_per_s = {operating_point(folder, volt, SHUNT, False) / c1:.4g}")
        value, shunt = weakest(folder, volt)
        print(f"op_added_back_{label}_v_per_s = {value / c1:.4g}")
        print(f"op_added_back_{label}_shunt = {shunt:.0e}")
        print(f"standby_shunted_{label}_v_per_s = {standby(folder, volt, blocks.STANDBY, SHUNT):.4g}")
        print(f"standby_{label}_v_per_s = {current / c1:.4g}")
        print(f"standby_1ms_{label}_v_per_s = {standby(folder, volt, LONG):.4g}", flush=True)
    spice.print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.print_cpu_minutes()
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
