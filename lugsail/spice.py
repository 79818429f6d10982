import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import netlist
from .measure import read_table


class SimulationError(RuntimeError):
    pass


_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to find definition|Unable to open input file|"
    r"^Undefined parameter|^Too (few|many) parameters for subcircuit|could not find",
    re.M,
)
_END = re.compile(r"^lugsail_end_time\s*=?\s*(\S+)", re.M)


def environment():
    """Paths the sign-off tool hands a command bench; a missing one means the bench can't run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise SimulationError(f"{name} names no file: {values[name]}")
    return values


def refuse_mismatch(bench):
    """Fail a bench that has no mismatch case when one is asked for (make blocks MISMATCH=1)."""
    value = os.environ.get("MISMATCH", "").strip()
    if value not in ("", "0"):
        raise SimulationError(f"MISMATCH={value}: the {bench} bench has no mismatch case yet")


def cpu_minutes():
    """CPU minutes of the bench script and of every ngspice run it has waited for.

    ngspice 45 as built here prints elapsed time, not CPU time, under rusage, so the runs are
    taken from the operating system's account of finished child processes instead of their logs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def print_cpu_minutes():
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)


_LEDGER = []
_LEDGER_LOCK = threading.Lock()


def run_counted(command, cwd, name):
    """Run command to its end like subprocess.run with captured text, and enter its CPU seconds in the
    ledger under name.

    The child is reaped with wait4, whose account is the child's own, so runs side by side are told
    apart; the output goes through files, since pipes left unread would stall a long run."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, text=True)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        result = subprocess.CompletedProcess(command, process.returncode, out.read(), err.read())
    with _LEDGER_LOCK:
        _LEDGER.append((str(name), usage.ru_utime + usage.ru_stime))
    return result


def ledger():
    """(name, CPU seconds) of every counted run so far, in the order they ended."""
    with _LEDGER_LOCK:
        return list(_LEDGER)


def write_ledger(path, total_minutes=None):
    """Table of the counted runs by name (relative to the table's folder), largest first, with their sum
    and, when given, the bench's whole CPU time, of which the rest is the bench's own work and uncounted
    children."""
    base = Path(path).resolve().parent
    rows = {}
    for name, seconds in ledger():
        if Path(name).is_absolute() and Path(name).resolve().is_relative_to(base):
            name = str(Path(name).resolve().relative_to(base))
        count, total = rows.get(name, (0, 0.0))
        rows[name] = (count + 1, total + seconds)
    lines = ["run runs cpu_minutes"]
    for name, (count, seconds) in sorted(rows.items(), key=lambda row: -row[1][1]):
        lines.append(f"{name} {count} {seconds / 60:.2f}")
    counted = sum(seconds for _, seconds in ledger()) / 60
    lines.append(f"counted_runs - {counted:.2f}")
    if total_minutes is not None:
        lines.append(f"bench_total - {total_minutes:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return counted


def corner_value(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


_MERGED_LOCK = threading.Lock()


def merged_netlist():
    """Path of the tool's netlist with parallel transistors merged (lugsail.netlist.merge_parallel),
    written once into the bench's folder; every deck without offsets reads it."""
    values = environment()
    target = Path(values["SIGNOFF_DIR"]) / "cells_merged.spice"
    with _MERGED_LOCK:
        text = netlist.merge_parallel(Path(values["SIGNOFF_NETLIST"]).read_text())
        if not target.is_file() or target.read_text() != text:
            draft = target.with_name(f"{target.name}.{os.getpid()}")
            draft.write_text(text)
            os.replace(draft, target)
    return target


def includes(merged=True):
    values = environment()
    cells = merged_netlist() if merged else values["SIGNOFF_NETLIST"]
    return f'.include "{values["SIGNOFF_HEADER"]}"\n.include "{cells}"\n'


def transient(tstop, tmax, steps, vectors, data="wave.txt", uic=True):
    """Control block of a transient capped at steps accepted points, writing vectors to data."""
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"stop after {int(steps)}",
        f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}" + (" uic" if uic else ""),
        "let lugsail_last = length(time) - 1",
        "let lugsail_end = time[lugsail_last]",
        'echo "lugsail_end_time = $&lugsail_end"',
        f"wrdata {data} " + " ".join(vectors),
        "rusage all",
        ".endc",
    ])


SHUNT = ".option rshunt=1e11"
SHUNT_RETRY = ".option rshunt=1e10"
_NO_OPERATING_POINT = "The operating point could not be simulated successfully"


SLOTS = Path(os.environ.get("LUGSAIL_SLOTS", f"/tmp/lugsail-slots-{os.getuid()}"))
SLOT_POLL = 0.2


@contextmanager
def machine_slot(count=None, folder=None):
    """Hold one of count slots (a core each, os.cpu_count() when not given) shared by every bench on
    this machine.

    signoff keeps a bench a core and several benches keep runs side by side, so without a shared count
    the machine ran twice its cores and every run took about twice the CPU time. A slot is a lock on a
    file, so a run that dies frees its slot."""
    count = count or os.cpu_count() or 1
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def _ngspice(deck, text):
    deck.write_text(text if text.endswith("\n") else text + "\n")
    with machine_slot():
        result = run_counted(["ngspice", "-b", deck.name], deck.parent, deck.with_suffix(""))
    return result, result.stdout + result.stderr


def run_deck(text, folder, name, tstop=None):
    """Write and run one deck; raise when ngspice fails or a transient stopped short of tstop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result, output = _ngspice(deck, text)

    # at -40 C with slow passives the operating points of the bias, pump and detector found no solution
    # with 100 Gohm shunts or none; 10 Gohm leaks 70 pA a node, far below every current these decks measure
    if _NO_OPERATING_POINT in output and text.count(SHUNT) <= 1 and SHUNT_RETRY not in text:
        (folder / f"{name}_first.log").write_text(output)
        if SHUNT in text:
            retry = text.replace(SHUNT, SHUNT_RETRY)
        else:
            title, _, rest = text.partition("\n")
            retry = f"{title}\n{SHUNT_RETRY}\n{rest}"
        result, output = _ngspice(deck, retry)
        output = f"lugsail: no operating point, run again with {SHUNT_RETRY}\n" + output
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}")
    found = _ERROR.search(output)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()}")
    if tstop is not None:
        ends = _END.findall(output)
        if not ends:
            raise SimulationError(f"{deck}: no end time printed, the analysis did not finish")
        end = float(ends[-1])
        if end < tstop * (1 - 1e-6):
            raise SimulationError(f"{deck}: stopped at {end:.4g} s of {tstop:.4g} s (step cap reached)")
    return output


def run_transient(body, folder, name, tstop, tmax, steps, vectors, uic=True):
    """Run a transient deck made of a title, the tool's includes, body and a capped control block; return its columns."""
    data = f"{name}.txt"
    text = "\n".join([f"* {name}", includes(), body, transient(tstop, tmax, steps, vectors, data, uic), ".end"])
    run_deck(text, folder, name, tstop)
    return read_table(Path(folder) / data)


MAX_RUNS = 4


def parallel_runs():
    """ngspice runs a bench may keep side by side: LUGSAIL_NGSPICE_RUNS, 1 to MAX_RUNS, and MAX_RUNS when unset.

    signoff keeps about one bench a core, so a bench's own runs side by side only shorten the longest
    benches once the short ones have ended; one thread a run either way."""
    value = os.environ.get("LUGSAIL_NGSPICE_RUNS", str(MAX_RUNS)).strip()
    if not value.isdigit() or not 1 <= int(value) <= MAX_RUNS:
        raise SimulationError(f"LUGSAIL_NGSPICE_RUNS={value}: 1 to {MAX_RUNS} runs side by side")
    return int(value)


def side_by_side(calls, workers=None):
    """Call each of calls (functions of no argument) with at most workers at once, parallel_runs() when
    not given, and return their results in order. Every call ends before the first error is raised."""
    workers = parallel_runs() if workers is None else workers
    if not 1 <= workers <= MAX_RUNS:
        raise SimulationError(f"{workers} runs side by side: a bench keeps 1 to {MAX_RUNS}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def run_transients(runs, workers=None):
    """Run transients side by side; each run is a dict of run_transient's arguments."""
    return side_by_side([lambda run=run: run_transient(**run) for run in runs], workers)


def last_point(path):
    """The last point of every vector of an ngspice binary raw file (write, filetype binary), by name.

    A restart reads the state it goes on from here; a raw file that is not real, binary and whole
    is an error."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    try:
        header = data[:marker].decode("ascii")
        fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (UnicodeDecodeError, KeyError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable raw header ({error})") from None
    if flags != ["real"] or count < 1 or points < 1:
        raise SimulationError(f"{path}: a raw file of {points} real points is needed, not flags {flags}")
    names = [line.split("\t") for line in header.split("Variables:\n", 1)[-1].splitlines() if line.startswith("\t")]
    if len(names) != count or [int(row[1]) for row in names] != list(range(count)):
        raise SimulationError(f"{path}: the raw header lists {len(names)} of {count} vectors")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SimulationError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    import numpy as np
    last = np.frombuffer(body, dtype="<f8", count=count, offset=8 * count * (points - 1))
    if not np.all(np.isfinite(last)):
        raise SimulationError(f"{path}: a value at the last point is not finite")
    return {row[2]: float(value) for row, value in zip(names, last)}
