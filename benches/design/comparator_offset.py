#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lugsail import blocks, measure, spice  # noqa: E402

# The model bench's window-comparator offset alone, at vlo from the bias block, without the rest of
# that bench. Run it through benches/comparator.toml.


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vlo = blocks.bias_levels(folder)["vlo"]
    print(f"vlo_v = {vlo:.5f}")
    print(f"comparator_offset_mv = {1e3 * blocks.comparator_offset(folder, vlo):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.print_cpu_minutes()
        print(f"comparator offset: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
