#!/usr/bin/env python3
"""Whole transient duty trim at one corner and seed: the ring, divide-by-2, eight output buffers into
20 fF and the duty detector on transistors, with the trim logic (rtl/duty_trim.sv, rtl/duty_compare.sv
and the decision's synchroniser) compiled by Verilator into an ngspice d_cosim model, clocked from a
250 MHz reference and driving the trim, select, chop and comparator clock lines through 500 Ohm.

The instances come in the order of the duty bench's staircase, so the offsets of a seed are the
same chip as there, and the codes can be set beside that bench's codes for the seed.
"""
import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, duty, measure, mismatch, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "tb" / "duty_trim_cosim.sv", ROOT / "rtl" / "duty_trim.sv", ROOT / "rtl" / "duty_compare.sv",
           ROOT / "rtl" / "sync2.sv"]
TOP = "duty_trim_cosim"
SEED = 1
RESET = 10e-9
START = (20e-9, 28e-9)
# the logic's trim of all eight outputs took 3203 cycles in the logic bench; 3400 leaves room
CYCLES = 3400
MEASURE = 20e-9
# at 3 ps the run stopped with a step too small on the ring's enable line at 106 ns; a stop hours into
# the whole trim would lose the run, so it takes 2 ps from the start
TMAX = 2e-12
# bridge delays and the logic's clock to output; the XSPICE defaults are 1 ns
BRIDGE_DELAY = 10e-12
LOGIC_DELAY = 20e-12
INPUTS = ["clock", "reset_n", "start", "dec"]
DRIVEN = [f"trim{phase}_{bit}" for phase in range(8) for bit in range(5)] + [f"sel{bit}" for bit in range(4)] + \
         ["chop", "dclk", "done"]
# decided and decision stay digital, read from the event history
OUTPUTS = DRIVEN + ["decided", "decision"]
ANALOG_INPUTS = {"clock": "ref", "reset_n": "reset_a", "start": "start_a", "dec": "dec"}
HISTORY = "trim_events.txt"


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dutybench = bench_module("duty")
ring = dutybench.ring


def compile_logic(folder):
    """The logic as a shared library for d_cosim, built by the vlnggen script that ngspice ships, and
    its ports in the order d_cosim takes them, as (inputs, outputs).

    ngspice reads every argument that starts with a dash as its own, so the Verilator options follow
    "--". vlnggen names the library after the first source ending in .v, so the top level is linked
    in under that name (Verilator reads a .v file as SystemVerilog all the same)."""
    folder = Path(folder)
    top, library, headers = folder / f"{TOP}.v", folder / f"{TOP}.so", folder / f"{TOP}_obj_dir"

    # vlnggen exits 0 when Verilator fails, so nothing of an earlier build may stay
    top.unlink(missing_ok=True)
    library.unlink(missing_ok=True)
    shutil.rmtree(headers, ignore_errors=True)
    top.symlink_to(SOURCES[0])
    command = ["ngspice", "vlnggen", "--", "--top-module", TOP, top.name, *map(str, SOURCES[1:])]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        raise spice.SimulationError(f"vlnggen did not build {library.name}, see {folder}/vlnggen.log")
    inputs, outputs = (header_ports(headers / name) for name in ("inputs.h", "outputs.h"))
    if sorted(inputs) != sorted(INPUTS) or sorted(outputs) != sorted(OUTPUTS):
        raise spice.SimulationError(f"the library's ports {inputs} {outputs} are not the bench's")
    return library, inputs, outputs


def header_ports(path):
    """Port names of a vlnggen port list (inputs.h or outputs.h) in its order; every port must be one bit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    ports = []
    for line in text.splitlines():
        if line.startswith("/*") or not line.strip():
            continue
        found = re.fullmatch(r"VL_DATA\((\d+),(\w+),(\d+),(\d+)\)", line.strip())
        if not found:
            raise spice.SimulationError(f"{path}: unread line {line!r}")
        if (found.group(3), found.group(4)) != ("0", "0"):
            raise spice.SimulationError(f"{path}: port {found.group(2)} is wider than one bit")
        ports.append(found.group(2))
    if not ports:
        raise spice.SimulationError(f"{path}: no ports")
    return ports


def deck(netlist, library, ports, band, stop, vdd):
    inputs, outputs = ports
    start_measure = stop - MEASURE
    segments = [(0.0, dutybench.FIRST_SETTLE, band, dutybench.CONTROL)]
    lines = dutybench.ring_lines(segments) + dutybench.window_sources()
    phases = " ".join(f"out{phase}" for phase in range(8))
    lines.append(f"xduty {phases} ctrl wlo whi sel0 sel1 sel2 sel3 chop dclk dec vdd 0 dutydet")
    lines.append("xring ctrl band0 band1 band2 band3 en " + " ".join(ring.PHASES) + " tap vdd 0 ring")
    lines.append("xdiv2 tap hi half halfb vdd 0 div2")
    for phase in range(8):
        trims = " ".join(f"trim{phase}_{bit}" for bit in range(5))
        lines.append(f"xout{phase} p{phase} {trims} out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")

    # logic and its bridges, the ports in the library's own order
    lines += [blocks.decks.reference(blocks.decks.REFERENCE_PERIOD / 4, "vref", "ref"),
              blocks.decks.step("breset", "reset_a", RESET),
              f"bstart start_a 0 v={{vdd*0.5*(tanh((time-{START[0]:.4e})/1e-11)-tanh((time-{START[1]:.4e})/1e-11))}}",
              "cdec_wire dec 0 {cwire}",
              "abridge_in [" + " ".join(ANALOG_INPUTS[name] for name in inputs) + "] [" +
              " ".join(f"{name}_d" for name in inputs) + "] adc_logic",
              f".model adc_logic adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} "
              f"rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g})",
              "alogic [" + " ".join(f"{name}_d" for name in inputs) + "] [" +
              " ".join(f"{name}_d" for name in outputs) + "] null logic",
              f'.model logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:.3g})',
              "abridge_out [" + " ".join(f"{name}_d" for name in DRIVEN) + "] [" +
              " ".join(f"{name}_source" for name in DRIVEN) + "] dac_logic",
              f".model dac_logic dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p)"]
    for name in DRIVEN:
        lines += [f"r{name} {name}_source {name} 500", f"c{name} {name} 0 10f"]
    lines.append(ring.HELD)
    lines.append(".ic " + " ".join(f"v(xduty.{node})={{vdd/2}}" for node in dutybench.DETECTOR_NODES))
    lines.append(".option method=trap")

    # only the last 20 ns is kept, so the long run holds no waveform; the logic's events are kept whole
    vectors = [f"v(out{phase})" for phase in range(8)] + [f"v({name})" for name in DRIVEN]
    events = " ".join(f"{name}_d" for name in ["decided", "decision", "chop", *(f"sel{bit}" for bit in range(4)),
                                                  *(f"trim{phase}_{bit}" for phase in range(8) for bit in range(5))])
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                         f"stop after {int(2 * stop / TMAX)}",
                         f"tran {TMAX:.3g} {stop:.6e} {start_measure:.6e} {TMAX:.3g}",
                         "let lugsail_end = time[length(time) - 1]", 'echo "lugsail_end_time = $&lugsail_end"',
                         "wrdata trim_end.txt " + " ".join(vectors), f"eprvcd {events} > {HISTORY}",
                         "rusage all", ".endc"])
    return "\n".join([dutybench.header(SEED, netlist, f"whole duty trim, seed {SEED}"), *lines, control, ".end"])


def read_vcd(path):
    """Changes of an ngspice eprvcd file as (time in s, {name: value}) in time order, the values being
    0, 1 or None for an unknown state; the first entry, at time 0, holds every signal."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not scale:
        raise measure.MeasureError(f"{path}: no timescale")
    unit = float(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    codes = {}
    for found in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", text):
        if found.group(1) != "1":
            raise measure.MeasureError(f"{path}: {found.group(3)} is wider than one bit")
        codes[found.group(2)] = found.group(3)
    body = text.split("$enddefinitions", 1)
    if not codes or len(body) != 2:
        raise measure.MeasureError(f"{path}: no definitions")
    # the values ahead of the first time stamp ($dumpvars) are the state at time 0
    changes, time, values = [], 0.0, {}
    for token in body[1].split()[1:]:
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            changes.append((time, values))
            time, values = int(token[1:]) * unit, {}
        elif token[0] in "01xXzZ" and token[1:] in codes:
            values[codes[token[1:]]] = int(token[0]) if token[0] in "01" else None
        else:
            raise measure.MeasureError(f"{path}: unread token {token!r}")
    changes.append((time, values))
    if set(changes[0][1]) != set(codes.values()):
        raise measure.MeasureError(f"{path}: the state at time 0 is not whole")
    return changes


def decisions(changes):
    """(time, select, chop, code, decision) at each rise of decided, with the code of the selected output;
    select, chop and the codes hold the trial while decided is high. Names may carry the bridges' _d."""
    state, taken = {}, []
    for time, values in changes:
        values = {name.removesuffix("_d"): value for name, value in values.items()}
        rose = values.get("decided") == 1 and state.get("decided") == 0
        state.update(values)
        if not rose:
            continue
        select = bits(state, [f"sel{bit}" for bit in range(4)])
        if select > 7:
            raise measure.MeasureError(f"a decision at {time:.4g} s with no output selected")
        code = bits(state, [f"trim{select}_{bit}" for bit in range(5)])
        if state.get("chop") is None or state.get("decision") is None:
            raise measure.MeasureError(f"a decision at {time:.4g} s with chop or decision unknown")
        taken.append((time, select, state["chop"], code, state["decision"]))
    return taken


def bits(state, names):
    if any(state.get(name) is None for name in names):
        raise measure.MeasureError(f"{', '.join(names)} not all known")
    return sum(state[name] << index for index, name in enumerate(names))


def level(wave, name, vdd):
    """Logic level of a line at the end of the run; a line between 0.2 and 0.8 of supply is no level."""
    value = wave[f"v({name})"][-1]
    if 0.2 * vdd < value < 0.8 * vdd:
        raise measure.MeasureError(f"{name} ends at {value:.3f} V, between levels")
    return int(value > vdd / 2)


def report(wave, taken, stop, vdd):
    """Lines the bench prints about where the run ended."""
    lines = [f"seed = {SEED}", f"cycles = {round(stop / blocks.decks.REFERENCE_PERIOD)}",
             f"done = {level(wave, 'done', vdd)}"]
    for phase in range(8):
        lines.append(f"code_{phase} = {sum(level(wave, f'trim{phase}_{bit}', vdd) << bit for bit in range(5))}")
    lines.append(f"select = {sum(level(wave, f'sel{bit}', vdd) << bit for bit in range(4))}")
    lines.append(f"chop = {level(wave, 'chop', vdd)}")
    lines.append(f"decisions = {len(taken)}")
    lines.append(f"decisions_high = {sum(entry[4] for entry in taken)}")
    for index, (time, select, chop, code, decision) in enumerate(taken):
        lines.append(f"decision_{index} = output {select} chop {chop} code {code} dec {decision} at {time * 1e9:.3f} ns")
    duties = [duty.period_duty(wave["time"], wave[f"v(out{phase})"], vdd / 2, stop - MEASURE, stop)[0]
              for phase in range(8)]
    for phase, value in enumerate(duties):
        lines.append(f"duty_{phase}_pct = {100 * value:.3f}")
    farthest = max(duties, key=lambda value: abs(value - 0.5))
    lines.append(f"duty_pct = {100 * farthest:.3f}")
    return lines


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="whole transient duty trim at one corner, seed 1")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("DUTY_TRIM_CYCLES") or CYCLES),
                        help=f"reference cycles to run (default {CYCLES}, the whole trim); fewer stop the trim early")
    options = parser.parse_args(argv)
    if options.cycles < 10:
        parser.error("--cycles must be at least 10, past the start pulse")
    return options


def main(argv=None):
    options = arguments(argv)
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = spice.corner_value("vdd")
    netlist = mismatch.netlist(folder)
    library, *ports = compile_logic(folder)
    stop = round(options.cycles * blocks.decks.REFERENCE_PERIOD, 12)
    spice.run_deck(deck(netlist, library, ports, dutybench.BAND[corner], stop, vdd), folder, "trim", stop)
    wave = measure.read_table(folder / "trim_end.txt")
    taken = decisions(read_vcd(folder / HISTORY))
    lines = report(wave, taken, stop, vdd)
    print("\n".join(lines))
    if options.cycles >= CYCLES and "done = 1" not in lines:
        raise measure.MeasureError("the trim did not finish within the run")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"duty trim run: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
