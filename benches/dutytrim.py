#!/usr/bin/env python3
"""Whole transient duty trim at one corner and seed: the ring, divide-by-2, eight output buffers into
20 fF and the duty detector on transistors, with the trim logic (rtl/duty_trim.sv, rtl/duty_compare.sv
and the decision's synchroniser) compiled by Verilator into an ngspice d_cosim model, clocked from a
250 MHz reference and driving the trim, select, chop and comparator clock lines through 500 Ohm.

The instances come in the order of the duty bench's staircase, so the offsets of a seed are the
same chip as there, and the codes can be set beside that bench's codes for the seed.
"""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import blocks, duty, measure, mismatch, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "tb" / "duty_trim_cosim.sv", ROOT / "rtl" / "duty_trim.sv", ROOT / "rtl" / "duty_compare.sv",
           ROOT / "rtl" / "sync2.sv"]
SEED = 1
RESET = 10e-9
START = (20e-9, 28e-9)
# the logic's trim of all eight outputs took 3203 cycles in the logic bench; 3400 leaves room
CYCLES = 3400
MEASURE = 20e-9
TMAX = 3e-12
OUTPUTS = [f"trim{phase}_{bit}" for phase in range(8) for bit in range(5)] + [f"sel{bit}" for bit in range(4)] + \
          ["chop", "dclk", "done"]


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dutybench = bench_module("duty")
ring = dutybench.ring


def compile_logic(folder):
    """The logic as a shared library for d_cosim, built by the vlnggen script that ngspice ships.

    vlnggen names the library after the first source ending in .v, and these end in .sv, so it
    takes its default name."""
    result = subprocess.run(["ngspice", "vlnggen", *map(str, SOURCES)],
                            cwd=folder, capture_output=True, text=True)
    (Path(folder) / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = Path(folder) / "verilated.so"
    if result.returncode != 0 or not library.is_file():
        raise spice.SimulationError(f"vlnggen did not build {library.name}, see {folder}/vlnggen.log")
    return library


def deck(netlist, library, band, stop, vdd):
    start_measure = stop - MEASURE
    segments = [(0.0, dutybench.FIRST_SETTLE, band, dutybench.CONTROL)]
    lines = dutybench.ring_lines(segments) + dutybench.window_sources()
    outputs = " ".join(f"out{phase}" for phase in range(8))
    lines.append(f"xduty {outputs} ctrl wlo whi sel0 sel1 sel2 sel3 chop dclk dec vdd 0 dutydet")
    lines.append("xring ctrl band0 band1 band2 band3 en " + " ".join(ring.PHASES) + " tap vdd 0 ring")
    lines.append("xdiv2 tap hi half halfb vdd 0 div2")
    for phase in range(8):
        trims = " ".join(f"trim{phase}_{bit}" for bit in range(5))
        lines.append(f"xout{phase} p{phase} {trims} out{phase} vdd 0 outbuf")
        lines.append(f"cout{phase} out{phase} 0 20f")

    # logic and its bridges
    lines += [blocks.decks.reference(blocks.decks.REFERENCE_PERIOD / 4, "vref", "ref"),
              blocks.decks.step("breset", "reset_a", RESET),
              f"bstart start_a 0 v={{vdd*0.5*(tanh((time-{START[0]:.4e})/1e-11)-tanh((time-{START[1]:.4e})/1e-11))}}",
              "cdec_wire dec 0 {cwire}",
              "abridge_in [ref reset_a start_a dec] [clock_d reset_d start_d dec_d] adc_logic",
              f".model adc_logic adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f})",
              "alogic [clock_d reset_d start_d dec_d] [" + " ".join(f"{name}_d" for name in OUTPUTS) + "] null logic",
              f'.model logic d_cosim simulation="{library}"',
              "abridge_out [" + " ".join(f"{name}_d" for name in OUTPUTS) + "] [" +
              " ".join(f"{name}_source" for name in OUTPUTS) + "] dac_logic",
              f".model dac_logic dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p)"]
    for name in OUTPUTS:
        lines += [f"r{name} {name}_source {name} 500", f"c{name} {name} 0 10f"]
    lines.append(ring.HELD)
    lines.append(".ic " + " ".join(f"v(xduty.{node})={{vdd/2}}" for node in dutybench.DETECTOR_NODES))
    lines.append(".option method=trap")

    # only the last 20 ns is kept, so the long run holds no waveform
    vectors = [f"v(out{phase})" for phase in range(8)] + [f"v({name})" for name in OUTPUTS]
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                         f"stop after {int(2 * stop / TMAX)}",
                         f"tran {TMAX:.3g} {stop:.6e} {start_measure:.6e} {TMAX:.3g}",
                         "let lugsail_end = time[length(time) - 1]", 'echo "lugsail_end_time = $&lugsail_end"',
                         "wrdata trim_end.txt " + " ".join(vectors), "rusage all", ".endc"])
    return "\n".join([dutybench.header(SEED, netlist, f"whole duty trim, seed {SEED}"), *lines, control, ".end"])


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = spice.corner_value("vdd")
    netlist = mismatch.netlist(folder)
    library = compile_logic(folder)
    stop = float(os.environ.get("DUTY_TRIM_CYCLES", CYCLES)) * blocks.decks.REFERENCE_PERIOD
    stop = round(stop, 12)
    spice.run_deck(deck(netlist, library, dutybench.BAND[corner], stop, vdd), folder, "trim", stop)
    wave = measure.read_table(folder / "trim_end.txt")
    if wave["v(done)"][-1] < vdd / 2:
        raise measure.MeasureError("the trim did not finish within the run")
    codes = [sum(int(wave[f"v(trim{phase}_{bit})"][-1] > vdd / 2) << bit for bit in range(5)) for phase in range(8)]
    duties = [duty.period_duty(wave["time"], wave[f"v(out{phase})"], vdd / 2, stop - MEASURE, stop)[0]
              for phase in range(8)]
    print(f"seed = {SEED}")
    for phase, (code, value) in enumerate(zip(codes, duties)):
        print(f"code_{phase} = {code}")
        print(f"duty_{phase}_pct = {100 * value:.3f}")
    farthest = max(duties, key=lambda value: abs(value - 0.5))
    print(f"duty_pct = {100 * farthest:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError) as error:
        spice.print_cpu_minutes()
        print(f"duty trim run: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
