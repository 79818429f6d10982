"""Compiles and runs the logic around the real-number model in Icarus and Verilator."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import spice

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in
         ("model_params.sv", "pfd_model.sv", "loop_model.sv", "duty_model.sv", "pll_model.sv")]
BENCH = ROOT / "tb" / "logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
TRIM_BENCH = ROOT / "tb" / "trim_tb.sv"
BAND_BENCH = ROOT / "tb" / "band_tb.sv"
WAKE_BENCH = ROOT / "tb" / "wake_tb.sv"

# the model's delays are computed at run time, so Verilator cannot prove them non-zero
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs",
                   "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]

VERDICT = re.compile(r"^case (\S+): (pass|fail)$", re.MULTILINE)
RELOCK = re.compile(r"^relock_s = (\S+)$", re.MULTILINE)
CODE = re.compile(r"^code_([0-7]) = (\d+)$", re.MULTILINE)
FAILED = re.compile(r"^check failed at cycle \d+: (.*)$", re.MULTILINE)
BAND_MOVED = re.compile(r"^band (\d+) after standby, expected (\d+)$")
NO_RELOCK = "no lock within 20000 cycles of leaving standby"
DRIFT = re.compile(r"^(drift_[a-z_]+) = (\S+)$", re.MULTILINE)
KEEPER = re.compile(r"^(keeper_[a-z]+_v) = (\S+)$", re.MULTILINE)
DRIFT_REQUIRED = ("drift_locked", "drift_losses", "drift_band_steps", "drift_end_lock", "drift_end_c")

# 165 C in 50000 reference cycles (200 us), far faster than a package changes temperature, so the
# loop tracks a real drift at least as closely
DRIFT_RAMP = 50000
WAKE_FIGURE = re.compile(r"^(reference_period_ps|ring_en_ps|rstb_ps) = (\S+)$", re.MULTILINE)
RESTART_FIGURE = re.compile(r"^restart_(rise|fall|error)_s = (\S+)$", re.MULTILINE)
CHOSEN = re.compile(r"^band = (\d+)$", re.MULTILINE)
UNCOUNTED = re.compile(r"^no count for band (\d+)$", re.MULTILINE)


class BandStepped(RuntimeError):
    """The loop relocked only after the window check stepped the band, so the codes were not held."""

    def __init__(self, seconds, before, after):
        super().__init__(f"band {before} stepped to {after} before the lock flag rose")
        self.seconds = seconds
        self.before = before
        self.after = after


class NoRelock(RuntimeError):
    """No lock flag within the case's 20000 cycles after leaving standby."""


class MissingCount(RuntimeError):
    """The search asked for the count of a band that was not given."""

    def __init__(self, band):
        super().__init__(f"no count for band {band}")
        self.band = band


def rtl():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RuntimeError("no rtl/*.sv")
    return files


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise RuntimeError(f"{tool} is not installed")
    return path


def build(command, folder, log):
    result = spice.run_counted(command, folder, Path(folder) / Path(log).stem)
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed, see {Path(folder) / log}")


def compile_icarus(folder, reset_test=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if reset_test:
        target, sources = folder / "reset.vvp", [*rtl(), RESET_BENCH]
    else:
        target, sources = folder / "logic_tb.vvp", [*MODEL, *rtl(), BENCH]
    build([require("iverilog"), "-g2012", "-o", str(target), *map(str, sources)], folder,
          target.stem + "_iverilog.log")
    return [require("vvp"), "-n", str(target)]


def compile_verilator(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build([require("verilator"), *VERILATOR_FLAGS, "--Mdir", str(folder / "obj_dir"),
           "--top-module", "logic_tb", "-o", "logic_tb", *map(str, [*MODEL, *rtl(), BENCH])],
          folder, "verilator.log")
    return [str(folder / "obj_dir" / "logic_tb")]


def run(simulator, params, plusargs, folder, log):
    """Runs one case and returns the exit code and the printed text."""
    command = [*simulator, f"+params={Path(params).resolve()}", *plusargs]
    result = spice.run_counted(command, folder, Path(folder) / Path(log).stem)
    text = result.stdout + result.stderr
    (Path(folder) / log).write_text(text)
    return result.returncode, text


def verdict(text, case):
    """pass or fail as the bench printed it for case; anything else is an error."""
    found = VERDICT.findall(text)
    if len(found) != 1 or found[0][0] != case:
        raise RuntimeError(f"no verdict for case {case}")
    return found[0][1]


def relock(params, folder, preset_vmid=False, n=16, scale=1.0):
    """Seconds from leaving standby to the lock flag, after a 1 ms standby with a 20 C drift, at ratio n
    with the model ring's frequency times scale."""
    params = Path(params)
    if not params.is_file():
        raise RuntimeError(f"no parameter file {params}")
    if n not in (12, 14, 16):
        raise RuntimeError(f"ratio {n!r} is not 12, 14 or 16")
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 0.5 < scale < 2.0:
        raise RuntimeError(f"scale {scale!r} is not a number from 0.5 to 2")
    folder = Path(folder).resolve()
    simulator = compile_icarus(folder)
    case = "relock_preset" if preset_vmid else "relock"
    code, text = run(simulator, params, [f"+case={case}", f"+ratio={n}", f"+scale={scale:.6f}"], folder, f"{case}.log")
    if code != 0:
        raise RuntimeError(f"relock run failed (exit {code}), see {folder / (case + '.log')}")
    found = RELOCK.findall(text)
    if verdict(text, case) != "pass":
        failures = FAILED.findall(text)
        moved = BAND_MOVED.match(failures[0]) if len(failures) == 1 else None
        if moved and len(found) == 1:
            raise BandStepped(float(found[0]), int(moved.group(2)), int(moved.group(1)))
        if failures == [NO_RELOCK] and not found:
            raise NoRelock(f"no lock after standby, see {folder / (case + '.log')}")
        raise RuntimeError(f"relock run did not lock, see {folder / (case + '.log')}")
    if len(found) != 1:
        raise RuntimeError("relock run printed no relock_s")
    return float(found[0])


def keeper_step(params, folder, override=None):
    """Held voltage, held less ctrl in standby, and the step of ctrl against C1 at hold release (V), from
    the keeper case around the model."""
    params = Path(params)
    if not params.is_file():
        raise RuntimeError(f"no parameter file {params}")
    folder = Path(folder).resolve()
    simulator = compile_icarus(folder)
    plusargs = ["+case=keeper"] + ([f"+override={Path(override).resolve()}"] if override else [])
    code, text = run(simulator, params, plusargs, folder, "keeper.log")
    if code != 0 or verdict(text, "keeper") != "pass":
        raise RuntimeError(f"keeper run failed, see {folder / 'keeper.log'}")
    figures = dict(KEEPER.findall(text))
    try:
        return tuple(float(figures[name]) for name in ("keeper_held_v", "keeper_standby_v", "keeper_step_v"))
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"keeper run printed no {error}") from error


def drift_figures(text):
    """The drift case's printed figures; a start without lock or a missing figure is an error."""
    figures = {}
    for name, value in DRIFT.findall(text):
        if name in figures:
            raise RuntimeError(f"drift run printed {name} twice")
        figures[name] = float(value)
    if "drift_start_band" not in figures:
        raise RuntimeError("drift run did not lock at its start temperature")
    missing = [name for name in DRIFT_REQUIRED if name not in figures]
    if missing:
        raise RuntimeError("drift run printed no " + " ".join(missing))
    return figures


def drift(params, folder, cases, ramp=DRIFT_RAMP):
    """Figures of drift cases, each (name, from_cold, in_standby): N = 16 calibrated and locked at one end
    of the temperature range (t_cold or t_hot), then carried to the other end in ramp reference cycles,
    running or in standby. Two runs at a time."""
    params = Path(params)
    if not params.is_file():
        raise RuntimeError(f"no parameter file {params}")
    folder = Path(folder).resolve()
    simulator = compile_icarus(folder)

    def one(case):
        name, from_cold, in_standby = case
        bench_case = f"drift_{'up' if from_cold else 'down'}{'_standby' if in_standby else ''}"
        code, text = run(simulator, params, [f"+case={bench_case}", f"+ramp={ramp}"], folder, f"{name}.log")
        if code != 0:
            raise RuntimeError(f"drift run {name} failed (exit {code}), see {folder / (name + '.log')}")
        verdict(text, bench_case)
        return drift_figures(text)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, cases))


ASK = re.compile(r"^ask ([0-7]) (\d+) ([01])$", re.MULTILINE)
ASKS = re.compile(r"^asks = (\d+)$", re.MULTILINE)


def _decision_lines(decisions, complete):
    """One line a decision (phase, code, chop, 0 or 1), every key checked; complete asks for all 512."""
    lines = []
    for key in sorted(decisions, key=lambda key: tuple(key) if isinstance(key, tuple) else ()):
        if not (isinstance(key, tuple) and len(key) == 3
                and all(isinstance(part, int) and not isinstance(part, bool) for part in key)):
            raise RuntimeError(f"decision key {key!r} is not (phase, code, chop)")
        phase, code, chop = key
        if not (0 <= phase <= 7 and 0 <= code <= 31 and chop in (0, 1)):
            raise RuntimeError(f"decision key {key!r} lies outside phase 0 to 7, code 0 to 31, chop 0 or 1")
        value = decisions[key]
        if not isinstance(value, (bool, numpy.bool_)):
            raise RuntimeError(f"decision for phase {phase} code {code} chop {chop} is not a boolean")
        lines.append(f"{phase} {code} {chop} {int(value)}")
    if complete:
        for phase in range(8):
            for code in range(32):
                for chop in range(2):
                    if (phase, code, chop) not in decisions:
                        raise RuntimeError(f"no decision for phase {phase} code {code} chop {chop}")
    return lines


def _trim_run(decisions, folder, ask):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "decisions.txt"
    table.write_text("".join(line + "\n" for line in _decision_lines(decisions, not ask)))
    target = folder / "trim.vvp"
    sources = [*rtl(), TRIM_BENCH]
    # a search calls this once a round, so the compiled bench is kept while no source is newer
    if not target.is_file() or target.stat().st_mtime < max(source.stat().st_mtime for source in sources):
        build([require("iverilog"), "-g2012", "-o", str(target), *map(str, sources)], folder, "trim_iverilog.log")
    command = [require("vvp"), "-n", str(target), f"+decisions={table}"] + (["+ask"] if ask else [])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    return result, folder / "trim.log"


def trim(decisions, folder):
    """Trim codes of the eight outputs that the logic's search finds from comparator decisions.

    decisions maps (phase, code, chop) to the comparator's decision, true when it reads the duty as
    above half, for phase 0 to 7, code 0 to 31 and chop 0 or 1. The search runs in Icarus on
    rtl/duty_trim.sv and rtl/duty_compare.sv.
    """
    result, log = _trim_run(decisions, folder, ask=False)
    codes = dict((int(phase), int(code)) for phase, code in CODE.findall(result.stdout))
    if result.returncode != 0 or sorted(codes) != list(range(8)):
        raise RuntimeError(f"trim run failed, see {log}")
    return [codes[phase] for phase in range(8)]


def trim_search(decisions, folder):
    """One step of the logic's own search on the decisions known so far.

    Runs rtl/duty_trim.sv and rtl/duty_compare.sv in Icarus on a partial table (same keys as trim).
    Returns (asks, codes): asks maps each phase whose search meets a decision not yet given to the
    (code, chop) it asks for next, and codes is None; once every decision that the search asks for
    is given, asks is empty and codes holds the eight trim codes. The searches of the eight phases do
    not depend on each other, so each phase's next query is known even while others wait.
    """
    result, log = _trim_run(decisions, folder, ask=True)
    asks = {}
    for phase, code, chop in ASK.findall(result.stdout):
        if int(phase) in asks:
            raise RuntimeError(f"phase {phase} asked twice, see {log}")
        asks[int(phase)] = (int(code), int(chop))
    codes = dict((int(phase), int(code)) for phase, code in CODE.findall(result.stdout))
    counted = ASKS.findall(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"trim search run failed, see {log}")
    if asks:
        if codes or counted != [str(len(asks))]:
            raise RuntimeError(f"trim search printed both codes and queries, see {log}")
        for phase, (code, chop) in asks.items():
            if (phase, code, chop) in decisions:
                raise RuntimeError(f"phase {phase} asked for a decision it was given, see {log}")
        return asks, None
    if counted or sorted(codes) != list(range(8)):
        raise RuntimeError(f"trim search printed no codes, see {log}")
    return {}, [codes[phase] for phase in range(8)]


def window_count(frequency, n, cycles=256, reference_period=4e-9):
    """Feedback edges that a window of cycles reference periods holds for a ring at frequency divided by n,
    to the nearest whole edge; the counter reads the whole number just below or above, by phase."""
    if not isinstance(n, int) or n <= 0:
        raise RuntimeError(f"divide ratio {n!r} is not a positive whole number")
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise RuntimeError(f"frequency {frequency!r} is not a number") from None
    if not frequency > 0 or frequency == float("inf"):
        raise RuntimeError(f"frequency {frequency!r} is not a positive number")
    return min(int(round(frequency * cycles * reference_period / n)), 1023)


def band_search(counts, folder):
    """Band that the logic's search picks from feedback counts of 256 reference cycles at the preset.

    counts maps a band (0 to 15) to its count. The search runs in Icarus on rtl/band_search.sv, and a
    band it visits without a count raises MissingCount, so a caller can measure that band and ask again.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for band, count in sorted(counts.items()):
        if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band <= 15:
            raise RuntimeError(f"band {band!r} is not 0 to 15")
        if not isinstance(count, int) or isinstance(count, bool) or not 0 <= count <= 1023:
            raise RuntimeError(f"count {count!r} of band {band} is not a 10-bit count")
        lines.append(f"{band} {count}")
    table = folder / "counts.txt"
    table.write_text("".join(line + "\n" for line in lines))
    target = folder / "band.vvp"
    build([require("iverilog"), "-g2012", "-o", str(target), *map(str, [*rtl(), BAND_BENCH])], folder,
          "band_iverilog.log")
    result = subprocess.run([require("vvp"), "-n", str(target), f"+counts={table}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "band.log").write_text(result.stdout + result.stderr)
    chosen = CHOSEN.findall(result.stdout)
    missing = UNCOUNTED.findall(result.stdout)
    if result.returncode != 0 and len(missing) == 1 and not chosen:
        raise MissingCount(int(missing[0]))
    if result.returncode != 0 or len(chosen) != 1 or missing:
        raise RuntimeError(f"band search run failed, see {folder / 'band.log'}")
    return int(chosen[0])


def wake_times(text):
    """Reference period, ring_en rise and rstb rise in seconds after the reference rising edge that
    takes the wake, from the wake bench's printout; a missing or repeated figure is an error."""
    found = WAKE_FIGURE.findall(text)
    names = [name for name, _ in found]
    if sorted(names) != ["reference_period_ps", "ring_en_ps", "rstb_ps"]:
        raise RuntimeError(f"the wake bench printed {names or 'no figures'}")
    try:
        values = {name: float(value) * 1e-12 for name, value in found}
    except ValueError:
        raise RuntimeError("the wake bench printed a figure that is not a number") from None
    period = values["reference_period_ps"]
    if not period > 0 or not 0 <= values["ring_en_ps"] < values["rstb_ps"]:
        raise RuntimeError("the wake bench's times are out of order")
    return period, values["ring_en_ps"], values["rstb_ps"]


def wake(folder):
    """ring_en and rstb at standby exit as rtl/sequencer.sv times them, from tb/wake_tb.sv in Icarus:
    (reference period, ring_en rise, rstb rise) in seconds after the reference rising edge of the wake."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "wake.vvp"
    build([require("iverilog"), "-g2012", "-o", str(target), *map(str, [*rtl(), WAKE_BENCH])], folder,
          "wake_iverilog.log")
    result = spice.run_counted([require("vvp"), "-n", str(target)], folder, folder / "wake")
    (folder / "wake.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"wake run failed, see {folder / 'wake.log'}")
    return wake_times(result.stdout)


def restart_timing(params, folder, n):
    """Seconds from rstb to the model's first fb rise and fall at standby exit, and from the next reference
    falling edge to that fall, as {'rise', 'fall', 'error'}, from the logic bench's restart_timing case in
    Icarus at ratio n. A case that fails its own checks is an error."""
    params = Path(params)
    if not params.is_file():
        raise RuntimeError(f"no parameter file {params}")
    folder = Path(folder).resolve()
    simulator = compile_icarus(folder)
    code, text = run(simulator, params, ["+case=restart_timing", f"+ratio={n}"], folder, f"restart_{n}.log")
    if code != 0 or verdict(text, "restart_timing") != "pass":
        raise RuntimeError(f"restart timing run failed, see {folder / f'restart_{n}.log'}")
    found = RESTART_FIGURE.findall(text)
    if sorted(name for name, _ in found) != ["error", "fall", "rise"]:
        raise RuntimeError("the restart timing run printed no rise, fall and error")
    return {name: float(value) for name, value in found}
