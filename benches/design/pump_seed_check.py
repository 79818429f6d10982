#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lugsail import mismatch, spice  # noqa: E402

# One seed of the pump's mismatch case with the offsets of the named cp devices set to zero. The draws
# stay in their order, so every other device keeps its offset of the full case. Run it in the
# environment that signoff gives a command bench: pump_seed_check.py SEED [DEVICE_PREFIX ...]

spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)


def main(seed, zeroed):
    environment = spice.environment()
    folder = Path(environment["SIGNOFF_DIR"])
    text = mismatch.offsets(Path(environment["SIGNOFF_NETLIST"]).read_text())
    lines, cell = [], None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
        if cell == "cp" and any(line.startswith(prefix) for prefix in zeroed):
            line = line.replace("delvtrand={agauss", "delvtrand={0*agauss")
        lines.append(line)
    path = folder / "cells_check.spice"
    path.write_text("\n".join(lines) + "\n")
    includes = f'{mismatch.seed_option(seed)}\n.include "{environment["SIGNOFF_HEADER"]}"\n.include "{path}"\n'
    up, dn = pump.sweep(folder, spice.corner_value("vdd"), pump.MISMATCH_LEVELS, includes, f"check{seed}")
    for level, source, sink in zip(pump.MISMATCH_LEVELS, up, dn):
        print(f"up_dn_ua_{round(level * 100):02d} = {source * 1e6:.3f} {sink * 1e6:.3f}")
    print(f"mismatch_pct = {pump.mismatch_pct(up, dn):.3f}")


if __name__ == "__main__":
    main(int(sys.argv[1]), sys.argv[2:])
