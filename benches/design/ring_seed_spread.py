#!/usr/bin/env python3
"""The ring alone at 0.35 V in the band of 4.0 GHz under mismatch seeds 1 to 8; prints each seed's
frequency and the spread, to size the header bias against the 12 mV sigma offsets.
usage: signoff sim benches/design/ring_seed_spread.toml spread --corner tt"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from lugsail import measure, mismatch, spice  # noqa: E402

BAND = {"tt": 9, "ss": 14, "ff": 6}
SEEDS = range(1, 9)
STOP = 1.6e-9


def body(band):
    bits = [f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4)]
    return "\n".join(["vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vctrl ctrl 0 0.35", *bits,
                      "xring ctrl band0 band1 band2 band3 en p0 p1 p2 p3 p4 p5 p6 p7 tap vdd 0 ring",
                      *[f"cload{phase} p{phase} 0 1f" for phase in range(8)],
                      ".ic " + " ".join(f"v(p{phase})={{{'vdd' if phase >= 4 else 0}}}" for phase in range(8)),
                      ".option method=trap"])


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    corner = spice.environment().get("SIGNOFF_CORNER", "tt")
    band = BAND[corner]
    calls = [lambda seed=seed: mismatch.run_transient(body(band), folder, f"spread_s{seed}", STOP, 2e-12, 5000,
                                                      ["v(p0)"], seed) for seed in SEEDS]
    frequencies = []
    for seed, wave in zip(SEEDS, spice.side_by_side(calls)):
        rises = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2, "rise")
        rises = rises[rises > 0.8e-9]
        frequency = (rises.size - 1) / (rises[-1] - rises[0])
        frequencies.append(frequency)
        print(f"seed_{seed}_ghz = {frequency / 1e9:.4f}")
    frequencies = np.array(frequencies)
    print(f"spread_pct = {100 * np.std(frequencies) / np.mean(frequencies):.2f}")
    print(f"range_pct = {100 * np.ptp(frequencies) / np.mean(frequencies):.2f}")


if __name__ == "__main__":
    main()
    spice.print_cpu_minutes()
