#!/usr/bin/env python3
"""The ring alone, running, with en dropped at six instants 30 ps apart; prints whether the phases end
in the held state 1.85 to 2 ns after each fall, and the header and foot of stage 1.
usage: signoff sim benches/design/ring_standby_entry.toml entry --corner tt"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from lugsail import spice  # noqa: E402

FALLS = [2.0e-9, 2.03e-9, 2.06e-9, 2.09e-9, 2.12e-9, 2.15e-9]
STOP = 4e-9
NODES = ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "xring.head1", "xring.foot1"]


def body(fall):
    return "\n".join([
        "vdd vdd_ring 0 {vdd}",
        f"ben en_source 0 v={{vdd*0.5*(1-tanh((time-{fall:.4e})/10p))}}",
        "ren en_source en 1k",
        "cen en 0 1f",
        "vctrl ctrl 0 0.35",
        "vband0 band0 0 0",
        "vband1 band1 0 {vdd}",
        "xring ctrl band0 band1 band0 band1 en p0 p1 p2 p3 p4 p5 p6 p7 tap vdd_ring 0 ring",
        ".ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}",
        ".option method=trap",
    ])


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    vectors = [f"v({node})" for node in NODES]
    wrong = 0
    for index, fall in enumerate(FALLS):
        wave = spice.run_transient(body(fall), folder, f"entry{index}", STOP, 1e-12, 20000, vectors)
        last = {node: float(wave[f"v({node})"][-1]) for node in NODES}
        held = all(last[f"p{phase}"] < 0.1 * vdd for phase in range(4))
        held = held and all(last[f"p{phase}"] > 0.9 * vdd for phase in range(4, 8))
        wrong += not held
        print(f"fall{index}_ns = {fall * 1e9:.2f}")
        print(f"fall{index}_held = {int(held)}")
        print(f"fall{index}_head1_v = {last['xring.head1']:.4f}")
        print(f"fall{index}_foot1_v = {last['xring.foot1']:.4f}")
    print(f"not_held = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, RuntimeError) as error:
        print(f"entry run failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
