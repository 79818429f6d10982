#!/usr/bin/env python3
"""Supply pushing of the ring's bands in use, from two ring bench tables (ring_window.csv) 10 mV apart.

usage: pushing.py BASE_CSV MOVED_CSV SUPPLY_STEP_V"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import ringwindow
from lugsail.measure import MeasureError


def middle_frequencies(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise MeasureError(f"{path} holds no band")
    try:
        return {int(row["band"]): float(row["f_middle_ghz"]) * 1e9 for row in rows}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error


def main(base_path, moved_path, step):
    base = middle_frequencies(base_path)
    moved = middle_frequencies(moved_path)
    shared = sorted(set(base) & set(moved))
    pushed = ringwindow.pushing({band: base[band] for band in shared}, {band: moved[band] for band in shared}, step)
    for band in shared:
        print(f"pushing_band{band:02d}_mhz_per_mv = {pushed[band] / 1e9:.3f}")
    print(f"pushing_mhz_per_mv = {max(pushed.values(), key=abs) / 1e9:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        sys.exit(1)
