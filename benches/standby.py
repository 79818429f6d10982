#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, netlist, power, spice, standby  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = bench_module("loop")

# the filter capacitor's voltage through standby, near the middle of the control window
HELD = 0.35
CTRL_SHARE = 0.05
BAND = decks.PRESET_BAND
LOAD = "logic_load"
GROUPS = [*power.BLOCKS, LOAD]

# the operating point settles the detector's flip-flops and reset gate at a metastable point between
# the rails (106 uA at tt), and neither a .nodeset nor forcing them with .ic moves it reliably (.ic left
# ff_slow_rc without an operating point). The reference goes on in standby, so one reference pulse of
# half a period settles the detector, and the currents are read after the reference has fallen.
REF_RISE = 0.2e-9
REF_FALL = REF_RISE + decks.REFERENCE_PERIOD / 2
STOP = REF_FALL + 1.8e-9
TMAX = 2e-12
NO_SOLUTION = "The operating point could not be simulated successfully"
# the currents are read at the end, where the supply current must have stopped moving
STEADY = 0.5e-9
STEADY_UA = 0.05
# logic nodes that must end at a rail, with the ring's phases
RAILS = ["xcore.up", "xcore.upb", "xcore.dn", "xcore.dnb", "wide", "xcore.xpfd.up_q", "xcore.xpfd.dn_q"]

# the sequencer's outputs in STANDBY: the ring and divider stopped, rstb low with ring_en, the pump
# parked by hold with pump_en left high, the bias running, and the detector's comparator idle at the
# select code of the window check
STANDBY = {"bias_en": "hi", "pump_en": "hi", "ring_en": "lo", "div_en": "lo", "hold": "hi",
           "preset": "lo", "rstb": "lo", "sel3": "hi", "dclk": "lo"}


def source(group):
    return f"vsupply_{group}"


def guide(folder):
    """.nodeset lines from the loop bench's operating point of bias, pump and filter at HELD and from the
    held ring."""
    ic, _, _ = loop.pump_state(folder, spice.corner_value("vdd"), HELD)
    return "\n".join([ic.replace(".ic ", ".nodeset "), loop.HELD.replace(".ic ", ".nodeset ")])


def held_guide():
    """.nodeset lines for the held ring and the detector's window inputs alone."""
    return loop.HELD.replace(".ic ", ".nodeset ")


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
    lines += reference_pulse()
    return "\n".join(lines)


def reference_pulse():
    """The reference, high from REF_RISE to REF_FALL with 20 ps tanh edges. It is driven without the
    other benches' 1 kohm and 10 fF, with which ngspice found no operating point at ff_slow_rc."""
    edge = decks.EDGE / 2
    return [f"bref ref 0 v={{vdd*0.5*(tanh((time-{REF_RISE:.4e})/{edge:.4e})"
            f"-tanh((time-{REF_FALL:.4e})/{edge:.4e}))}}"]


def solve(folder):
    """The run, first without a guide, then with the held ring alone as a guide, then with the bias and
    pump as well, each only if ngspice found no operating point before it. Which one converges changes
    from corner to corner (the whole guide was needed at ss_cold, and at ff with the transmission-gate
    hold switch only the ring's guide converged), and the checks that follow judge the state either way."""
    attempts = [("standby", lambda: ""), ("standby_held", held_guide), ("standby_guided", lambda: guide(folder))]
    for name, extra in attempts:
        try:
            wave = spice.run_transient(deck() + "\n" + extra(), folder, name, STOP, TMAX, 4 * STOP / TMAX,
                                       vectors(), uic=False)
        except spice.SimulationError:
            log = folder / f"{name}.log"
            if name == attempts[-1][0] or not log.is_file() or NO_SOLUTION not in log.read_text():
                raise
            continue
        print(f"guided = {[attempt for attempt, _ in attempts].index(name)}")
        return wave


def vectors():
    return ["i(vdd)", *(f"i({source(group)})" for group in GROUPS), "v(ctrl)",
            *(f"v(xcore.p{phase})" for phase in range(8)), *(f"v({node})" for node in RAILS)]


def main():
    spice.refuse_mismatch("standby")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    wave = solve(folder)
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
    (folder / "standby.csv").write_text(standby.table(parts, total))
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
