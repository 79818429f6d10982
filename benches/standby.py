#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, netlist, power, spice, standby  # noqa: E402

# the filter capacitor's voltage through standby, near the middle of the control window
HELD = 0.35
CTRL_SHARE = 0.05
BAND = decks.PRESET_BAND
LOAD = "logic_load"
GROUPS = [*power.BLOCKS, LOAD]

# the operating point alone settles the detector's flip-flops and reset gate at a metastable point
# between the rails (106 uA at tt), and a .nodeset does not move it. So the operating point is taken
# with both flip-flops forced reset, and a short transient releases them and lets the supply settle
FORCED = {"xcore.xpfd.up_q": "0", "xcore.xpfd.dn_q": "0"}
RELEASE = 2e-9
TMAX = 2e-12
# the currents are read at the end, where the supply current must have stopped moving
STEADY = 0.5e-9
STEADY_UA = 0.05
# logic nodes that must end at a rail, with the ring's phases
RAILS = ["xcore.up", "xcore.upb", "xcore.dn", "xcore.dnb", "wide", "xcore.xpfd.up_q", "xcore.xpfd.dn_q"]

# the sequencer's outputs in STANDBY: the ring and divider stopped, rstb low with ring_en, the pump
# parked by hold with pump_en left high, the bias running, and the detector's comparator idle at the
# select code of the window check. The reference is held low, so its gates draw no switching current.
STANDBY = {"bias_en": "hi", "pump_en": "hi", "ring_en": "lo", "div_en": "lo", "hold": "hi",
           "preset": "lo", "rstb": "lo", "sel3": "hi", "dclk": "lo", "ref": "lo"}


def source(group):
    return f"vsupply_{group}"


def deck():
    """The whole core in standby, each group of blocks on its own supply through a 0 V source, with C1's
    node held at HELD by a source that carries only its leakage."""
    split = power.split_supplies((decks.ROOT / "analog" / "pll_core.sp").read_text())
    split = standby.hold_node(split, power.SPLIT_CELL, "held", HELD)
    nets = {**STANDBY, "vdd": power.supply_net(LOAD)}
    core = decks.core(band=BAND, nets=nets, cell=power.SPLIT_CELL,
                      supplies=[power.supply_net(group) for group in power.BLOCKS])
    # trapezoidal integration rings the source currents from step to step on this steady state
    lines = ["vdd vdd 0 {vdd}", ".option method=gear"]
    lines += [f"{source(group)} {power.supply_net(group)} vdd 0" for group in GROUPS]
    lines += [split, core]
    lines.append(".ic " + " ".join(f"v({node})={volts}" for node, volts in FORCED.items()))
    return "\n".join(lines)


def vectors():
    return ["i(vdd)", *(f"i({source(group)})" for group in GROUPS), "v(ctrl)",
            *(f"v(xcore.p{phase})" for phase in range(8)), *(f"v({node})" for node in RAILS)]


def main():
    spice.refuse_mismatch("standby")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    wave = spice.run_transient(deck(), folder, "standby", RELEASE, TMAX, 4 * RELEASE / TMAX, vectors(), uic=False)
    values = standby.last_values(wave, vectors())
    standby.check_steady(wave, "i(vdd)", STEADY, STEADY_UA * 1e-6)

    standby.check_held([values[f"v(xcore.p{phase})"] for phase in range(8)], vdd)
    standby.check_rails({node: values[f"v({node})"] for node in RAILS}, vdd)
    ctrl = values["v(ctrl)"]
    print(f"ctrl_v = {ctrl:.4f}")
    if abs(ctrl - HELD) > CTRL_SHARE:
        raise measure.MeasureError(f"ctrl at {ctrl:.4f} V is not held near {HELD} V")

    parts = standby.drawn_ua(values, {group: source(group) for group in GROUPS})
    total = -values["i(vdd)"] * 1e6
    standby.check_total(parts, total)
    for group, value in parts.items():
        print(f"{group}_ua = {value:.4f}")
    print(f"core_ua = {total:.4f}")
    print(f"core_uw = {total * vdd:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, RuntimeError) as error:
        spice.print_cpu_minutes()
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
