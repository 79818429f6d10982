#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from lugsail import measure, mismatch, phases, spice  # noqa: E402

TARGETS = (3.0e9, 3.5e9, 4.0e9)
PROBE_BANDS = (0, 5, 10, 15)
MIDDLE = 0.35
FIT_VOLTS = (0.25, 0.35, 0.45)
BAND_TRIES = 3
SETTLE = 0.5e-9
PERIODS = 3
MARGIN = 20e-12
# the step is held at 2 ps by tmax alone, where 1 ps cost twice the CPU time for the same errors
# within 0.01 ps, and 3 ps saved nothing more; the band and tuning runs take it too
TMAX = 2e-12
FREQUENCY_TOLERANCE = 0.02
# after 0.5 ns an output interval at ss still creeps by up to about 0.05 ps a period, so a
# change of a tenth of the row over the measured periods is taken as settled
DRIFT_LIMIT = 0.25e-12
NODES = {"ring": "p", "out": "out"}

# device groups for the breakdown run (--groups): cell and device name pattern
GROUPS = {
    "ring": ("ring", r"^N"),
    "input": ("outbuf", r"^N[np]a\d"),
    "driver": ("outbuf", r"^N[np]b\d"),
    "switches": ("outbuf", r"^N(sw|ps)\d"),
    "second": ("outbuf", r"^N[np]c\d"),
    "output": ("outbuf", r"^N[np]d\d"),
}
GROUP_SEEDS = (1, 2)

# trim switch gates at the middle code (16), set at the start because their 10 kOhm and
# 20 fF would otherwise take a nanosecond to charge and skew the buffers meanwhile
GATES = ".ic " + " ".join(f"v(xout{phase}.gate{bit})={{{'vdd' if bit == 4 else 0}}}"
                          for phase in range(8) for bit in range(5))


def label(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "ghz"


def band_guess(probes, target):
    """Band whose frequency at the window middle lies nearest target, from the probed bands.

    The bank adds capacitance in steps, so the period is taken as linear in the band code between probes."""
    bands = np.array([band for band, _ in probes], dtype=float)
    periods = np.array([1 / frequency for _, frequency in probes])
    if np.any(np.diff(periods) >= 0):
        raise measure.MeasureError("the probed bands do not rise in frequency with the band code")
    guess = np.interp(-1 / target, -periods, bands)
    return int(np.clip(round(float(guess)), 0, 15))


def tune(bands, name):
    """Frequency of each band in bands at each of FIT_VOLTS, on the netlist without offsets."""
    points = []
    for index, band in enumerate(sorted(bands)):
        volts = FIT_VOLTS if index % 2 == 0 else tuple(reversed(FIT_VOLTS))
        points += [(band, value) for value in volts]
    wave, segments, stop = ring.run(name, points, False, ring.MEASURE_SLOPES, tmax=TMAX)
    results, _ = ring.segment_frequencies(wave, segments, stop, spice.corner_value("vdd"))
    return {(band, round(volts, 3)): frequency for band, volts, frequency in results}


def operating_points():
    """Band, control voltage inside the window and the ring's gain there for each target, from runs
    without mismatch."""
    wave, segments, stop = ring.run("phases_probe", [(band, MIDDLE) for band in PROBE_BANDS], True, ring.MEASURE_BANDS,
                                    tmax=TMAX)
    results, _ = ring.segment_frequencies(wave, segments, stop, spice.corner_value("vdd"))
    guesses = {target: band_guess([(band, frequency) for band, _, frequency in results], target) for target in TARGETS}

    chosen = {}
    for attempt in range(BAND_TRIES):
        open_targets = [target for target in TARGETS if target not in chosen]
        if not open_targets:
            break
        table = tune({guesses[target] for target in open_targets}, f"phases_tune{attempt}")
        for target in open_targets:
            band = guesses[target]
            frequencies = [table[(band, round(volts, 3))] for volts in FIT_VOLTS]
            try:
                _, slope, curve, volts = measure.tuning_fit(FIT_VOLTS, frequencies, target, MIDDLE, FIT_VOLTS[0],
                                                            FIT_VOLTS[-1])
                chosen[target] = (band, volts, slope + 2 * curve * (volts - MIDDLE))
            except measure.MeasureError:
                step = 1 if target > max(frequencies) else -1
                if not 0 <= band + step <= 15:
                    raise measure.MeasureError(f"no band reaches {target / 1e9:.2f} GHz inside the window")
                guesses[target] = band + step
    missing = [target for target in TARGETS if target not in chosen]
    if missing:
        raise measure.MeasureError(f"no band found in {BAND_TRIES} tuning runs for "
                                   + ", ".join(f"{target / 1e9:.2f} GHz" for target in missing))
    return chosen


class OffTarget(measure.MeasureError):
    def __init__(self, name, frequency, target):
        super().__init__(f"{name}: runs at {frequency / 1e9:.4f} GHz, not {target / 1e9:.2f} GHz")
        self.frequency = frequency


def mismatch_run(seed, target, band, volts, vdd, group=None, suffix=""):
    """Spacing errors at the ring phases and the buffer outputs, rising and falling, for one seed;
    with a group, only that group's devices carry offsets."""
    folder = spice.environment()["SIGNOFF_DIR"]
    # a whole picosecond, so that the end time ngspice prints matches it
    stop = np.ceil((SETTLE + (PERIODS + 0.25) / target + MARGIN) * 1e12) * 1e-12
    body = "\n".join(ring.stimulus([(0.0, 0.0, band, volts)], restart=False) + ring.loads()
                     + [ring.HELD, GATES, ".option method=trap"])
    vectors = [f"v({prefix}{phase})" for prefix in NODES.values() for phase in range(8)]
    name = f"phases_s{seed}_{label(target)}{suffix}"
    steps = 2 * stop / TMAX + 1000
    if group is None:
        wave = mismatch.run_transient(body, folder, name, stop, TMAX, steps, vectors, seed)
    else:
        name = f"phases_{group}_s{seed}_{label(target)}"
        netlist = group_netlist(folder, group)
        head = f'{mismatch.seed_option(seed)}\n.include "{spice.environment()["SIGNOFF_HEADER"]}"\n.include "{netlist}"'
        text = "\n".join([f"* {name}", head, body, spice.transient(stop, TMAX, steps, vectors, f"{name}.txt"), ".end"])
        spice.run_deck(text, folder, name, stop)
        wave = measure.read_table(Path(folder) / f"{name}.txt")

    results = {}
    for node, prefix in NODES.items():
        for edge in ("rise", "fall"):
            edges = [measure.crossings(wave["time"], wave[f"v({prefix}{phase})"], vdd / 2, edge) for phase in range(8)]
            errors, period, drift = phases.spacing(edges, SETTLE, PERIODS)
            if drift > DRIFT_LIMIT:
                raise measure.MeasureError(f"{name}: {node} {edge} intervals still moved {drift * 1e12:.3f} ps "
                                           f"over {PERIODS} periods after {SETTLE * 1e9:.2f} ns")
            if abs(1 / period - target) > FREQUENCY_TOLERANCE * target:
                raise OffTarget(name, 1 / period, target)
            results[(node, edge)] = (errors, period, drift)
    return results


def seed_run(seed, target, band, volts, gain, vdd):
    """mismatch_run at the control voltage that the loop would hold for this seed, with that voltage.

    The offsets of the tail's mirrors move a seed's frequency by up to about 2 % at a fixed control
    voltage. A seed whose ring runs outside FREQUENCY_TOLERANCE of target runs once more, with the
    control voltage moved by its own frequency error over the nominal ring's gain, as the loop would
    move it."""
    try:
        return mismatch_run(seed, target, band, volts, vdd), volts
    except OffTarget as error:
        moved = volts + (target - error.frequency) / gain
        if not FIT_VOLTS[0] <= moved <= FIT_VOLTS[-1]:
            raise
        return mismatch_run(seed, target, band, moved, vdd, suffix="_tuned"), moved


def group_netlist(folder, group):
    """The tool's netlist with offsets on the devices of one group only."""
    cell, pattern = GROUPS[group]
    lines = []
    current = None
    drawn = 0
    for line in Path(spice.environment()["SIGNOFF_NETLIST"]).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            current = line.split()[1]
        if current == cell and re.match(pattern, line):
            line = mismatch.offsets(line).rstrip("\n")
            drawn += 1
        lines.append(line)
    if drawn == 0:
        raise measure.MeasureError(f"no device of group {group} in the netlist")
    path = Path(folder) / f"cells_{group}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def groups():
    """RMS spacing error at the ring phases and at the outputs with offsets on one device group at a time."""
    vdd = spice.corner_value("vdd")
    target = TARGETS[0]
    band, volts, _ = operating_points()[target]
    for group in GROUPS:
        errors = {node: [] for node in NODES}
        for seed in GROUP_SEEDS:
            for (node, _), (values, _, _) in mismatch_run(seed, target, band, volts, vdd, group).items():
                errors[node] += list(values)
        for node, values in errors.items():
            print(f"{node}_rms_{group}_ps = {np.sqrt(np.mean(np.square(values))) * 1e12:.3f}")


def main():
    # every bench run of this kind is the mismatch case: 12 mV sigma threshold offset on every device
    mismatch.requested()
    vdd = spice.corner_value("vdd")
    chosen = operating_points()
    folder = Path(spice.environment()["SIGNOFF_DIR"])

    cases = {node: [] for node in NODES}
    by_target = {target: [] for target in TARGETS}
    drifts = []
    frequency_errors = []
    retuned = 0
    with open(folder / "phases.csv", "w") as table:
        table.write("seed,target_ghz,band,ctrl_v,node,edge,frequency_ghz," + ",".join(f"error{k}_ps" for k in range(8)) + "\n")
        runs = [(seed, target) for seed in mismatch.SEEDS for target in TARGETS]
        outcomes = spice.side_by_side([lambda seed=seed, target=target: seed_run(seed, target, *chosen[target], vdd)
                                       for seed, target in runs])
        for (seed, target), (results, volts) in zip(runs, outcomes):
            band = chosen[target][0]
            retuned += volts != chosen[target][1]
            for (node, edge), (errors, period, drift) in results.items():
                interval, error = phases.worst(errors)
                cases[node].append(((seed, target, edge, interval), error))
                by_target[target].append(((seed, node, edge, interval), error))
                drifts.append(drift)
                frequency_errors.append(abs(1 / period - target) / target)
                table.write(f"{seed},{target / 1e9:.2f},{band},{volts:.4f},{node},{edge},{1e-9 / period:.5f},"
                            + ",".join(f"{value * 1e12:.4f}" for value in errors) + "\n")
            table.flush()

    ring_worst = phases.worst_case(cases["ring"])
    out_worst = phases.worst_case(cases["out"])
    (seed, target, *_), error = phases.worst_case([ring_worst, out_worst])
    for target_value in TARGETS:
        band, volts, _ = chosen[target_value]
        print(f"band_{label(target_value)} = {band}")
        print(f"ctrl_{label(target_value)}_v = {volts:.4f}")
    for target_value in TARGETS:
        (seed_at, *_), error_at = phases.worst_case(by_target[target_value])
        print(f"spacing_{label(target_value)}_ps = {abs(error_at) * 1e12:.3f}")
        print(f"seed_{label(target_value)} = {seed_at}")
    print(f"ring_spacing_ps = {abs(ring_worst[1]) * 1e12:.3f}")
    print(f"out_spacing_ps = {abs(out_worst[1]) * 1e12:.3f}")
    print(f"worst_seed = {seed}")
    print(f"worst_ghz = {target / 1e9:.1f}")
    print(f"drift_ps = {max(drifts) * 1e12:.3f}")
    print(f"frequency_error_pct = {max(frequency_errors) * 100:.3f}")
    print(f"retuned_runs = {retuned}")
    print(f"spacing_ps = {abs(error) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        groups() if sys.argv[1:] == ["--groups"] else main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"phases bench: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
