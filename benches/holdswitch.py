#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, measure, spice  # noqa: E402

TEST_CURRENT = 1e-6
LEVELS = {"0p22": 0.22, "0p48": 0.48}


def resistances(folder, volts):
    """Hold switch resistance, loop running, at each held voltage: 1 uA through rzero and the switch into
    a source on held, read from a dc sweep.

    A sweep, because a fresh operating point at 0.231 V found a second solution with series 0.18 V below
    held at tt."""
    lines = [blocks.decks.SHUNT, "vdd vdd 0 {vdd}", "vheld held 0 0.35", "vlo lo 0 0", "vvmid vmid 0 0.35",
             f"itest 0 ctrl {TEST_CURRENT:g}", "xlpf ctrl held lo lo vmid vdd 0 lpf",
             ".control", "option numdgt=12", "dc vheld 0.18 0.52 0.0005",
             f"let ohm = (v(xlpf.series) - v(held)) / {TEST_CURRENT:g}"]
    for index, volt in enumerate(volts):
        lines += [f"meas dc switch_{index} find ohm at={volt:.5f}"]
    lines += ["rusage all", ".endc"]
    log = spice.run_deck("\n".join(["* hold switch", spice.includes(), *lines, ".end"]), folder, "hold_switch")
    values = [measure.printed_value(log, f"switch_{index}") for index in range(len(volts))]
    if any(not 0 < value < 1e6 for value in values):
        raise measure.MeasureError(f"hold switch resistance out of range: {values}")
    return values


def main():
    spice.refuse_mismatch("switch")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    ends = blocks.bias_levels(folder)
    points = {"vlo": ends["vlo"], "vhi": ends["vhi"], **LEVELS}
    for (label, volt), ohm in zip(points.items(), resistances(folder, list(points.values()))):
        print(f"held_{label}_v = {volt:.4f}")
        print(f"switch_{label}_ohm = {ohm:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.print_cpu_minutes()
        print(f"switch bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
