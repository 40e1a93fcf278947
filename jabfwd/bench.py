import fcntl
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from jabfwd.pump import spice_number
from jabfwd.spicetext import kit_cells, subcircuits

KIT_CALL = re.compile(r"(?im)^x\S*\s.*?\b(sg13g2_[a-z0-9_]+)\s*$")
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")

# ngspice can print an error and still exit 0, so its log is scanned as well. A singular matrix at the
# first operating-point try and a failed gmin stepping are only warnings, because ngspice goes on to gmin
# or source stepping, whose own failure is caught.
FAILURE = re.compile(r"\berror|fatal|aborted|failed|singular|timestep too small", re.I)
RECOVERED = re.compile(r"warning: ((dynamic|true) gmin stepping failed|singular matrix:\s+check nodes? \S+( and \S+)?)", re.I)


class BenchError(RuntimeError):
    pass


_runs = threading.local()
_record = threading.Lock()
RUN_CPU = {}            # CPU seconds of each run this process made, by folder and deck name
_priority = [1]         # the class of this process's runs (set_priority)

ROOT = Path(__file__).resolve().parents[1]



# NETLIST

def require(text, cells, source="netlist"):
    defined = subcircuits(text)
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise BenchError(f"{source} has no subcircuit {', '.join(missing)}")
    return defined


def kit(text, extra=()):
    """Kit standard cells called in text, plus those named in extra, less any text defines."""
    called = set(KIT_CALL.findall(text))
    return kit_cells(sorted(called | set(extra)), subcircuits(text))


def setup(bench=None, cells=None):
    """Run folder, header, netlist file, vdd and vref of the corner that signoff runs.

    Corners, models and mismatch seeds are signoff's alone, so a bench run outside it fails.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [key for key in names if not os.environ.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff sim")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    if cells:
        require(netlist.read_text(), cells, f"netlist {netlist}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    passives = os.environ.get("JABFWD_PASSIVES")
    if passives:
        header = folder / f"header_passives_{passives}.spice"
        header.write_text(passive_corner(Path(os.environ["SIGNOFF_HEADER"]).read_text(), passives))
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])


def passive_corner(header, side):
    """The header with the resistors' and capacitors' model sections set to side (typ, wcs or bcs).

    signoff's --at res=... sets a parameter but leaves the .lib sections of the corner, so the crossing
    with the passives opposite the transistors is made here, for design runs.
    """
    if side not in ("typ", "wcs", "bcs"):
        raise BenchError(f"no passive corner {side!r}; typ, wcs or bcs")
    text = header
    for library, prefix in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        text, count = re.subn(rf"(?m)^(\.lib\s+\S*{re.escape(library)}\s+){prefix}_\w+\s*$",
                              rf"\g<1>{prefix}_{side}", text)
        if count != 1:
            raise BenchError(f"the header has {count} .lib lines of {library}, not one")
    return text


# SIMULATION

def failures(log):
    """Lines of an ngspice log that void its run."""
    lines = [line.strip() for line in log.splitlines()]
    return [line for line in lines if FAILURE.search(RECOVERED.sub("", line))]


def cpu_seconds():
    """CPU seconds of this process and of every process it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def thread_cpu():
    """CPU seconds of the ngspice runs that the calling thread has made through run() or counted."""
    return getattr(_runs, "cpu", 0.0)


def count_cpu(seconds):
    """Add a run's CPU seconds to the calling thread's count, for a bench that runs ngspice on its own."""
    _runs.cpu = thread_cpu() + seconds


def workers(variable, default=4):
    """ngspice runs a bench keeps asking for at once: the variable's value, or default, and no more than its
    cores. The run slots decide how many of them go."""
    cores = len(os.sched_getaffinity(0))
    text = os.environ.get(variable, str(min(default, cores)))
    if not text.isdigit() or not 1 <= int(text) <= cores:
        raise BenchError(f"{variable} must be 1 to {cores}, got {text!r}")
    return int(text)


def timed(function, *args):
    """function's result and the CPU seconds of the ngspice runs it made on its own thread."""
    before = thread_cpu()
    result = function(*args)
    return result, thread_cpu() - before


def run(folder, name, deck):
    """Write the deck, run ngspice on it in folder and keep its log.

    Files named by wrdata are removed first, so that a run which fails to write one cannot leave an older copy
    behind to be read.
    """
    folder = Path(folder)
    outputs = [folder / target for target in WRDATA.findall(deck)]
    for path in outputs:
        path.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    return execute(folder, name, outputs)


# SNAPSHOTS
# Runs that share their start simulate it once: the start's state part-way through the transient goes to a
# file (ngspice's snsave), and each run goes on from it (snload) with its own netlist. That netlist must hold the
# same elements as the start's, with sources that agree with the start's up to the snapshot, and the snapshot
# keeps the start's .tran line, whose stop time bounds every run that goes on from it.

TRAN = re.compile(r"(?im)^\.tran\s+(\S+)\s+(\S+)")
CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?")


TEMP = re.compile(r"(?im)^\.temp\s+(\S+)")
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)")
SNAPSHOT_TEMPERATURE = 27.0   # ngspice's snload brings a circuit back at 27 C whatever its .temp (CI notes)


def deck_temperature(deck, folder="."):
    """The deck's temperature in C: its last .temp card, its included files' read in their place, or 27."""
    temperature = 27.0
    for line in netlist_of(deck).splitlines():
        included = INCLUDE.match(line)
        if included:
            path = Path(folder) / included.group(1)
            if not path.is_file():
                raise BenchError(f"the deck includes {included.group(1)}, which is not there")
            for card in TEMP.findall(path.read_text()):
                temperature = spice_number(card)
        card = TEMP.match(line)
        if card:
            temperature = spice_number(card.group(1))
    return temperature


def continuable(deck, folder="."):
    """True when a run of the deck can go on from a snapshot: ngspice's snload restores the state but runs the
    circuit at 27 C, so a deck at any other temperature gives wrong figures after it."""
    return abs(deck_temperature(deck, folder) - SNAPSHOT_TEMPERATURE) < 1e-9


def require_snapshot_temperature(name, deck, folder):
    """Refuse a start or a continuation whose deck a snapshot would run at the wrong temperature."""
    if not continuable(deck, folder):
        raise BenchError(f"{name}: the deck runs at {deck_temperature(deck, folder):g} C, and a run that goes on from "
                         f"a snapshot runs at {SNAPSHOT_TEMPERATURE:g} C")


class Snapshot:
    def __init__(self, path, time, stop):
        self.path, self.time, self.stop = Path(path), time, stop


def netlist_of(deck):
    """The deck without its .control section."""
    return CONTROL.sub("", deck)


def after_run(deck):
    """The .control lines that follow the deck's run command."""
    found = CONTROL.search(deck)
    lines = [line.strip() for line in found.group(0).splitlines()[1:-1]] if found else []
    if "run" not in lines:
        raise BenchError("the deck's .control section has no run command to go on after")
    return [line for line in lines[lines.index("run") + 1:] if line]


def start_run(folder, name, deck, at):
    """Run deck's transient to just past `at` and keep its state in NAME.snap; returns the Snapshot."""
    folder = Path(folder)
    path = folder / f"{name}.snap"
    path.unlink(missing_ok=True)
    require_snapshot_temperature(name, deck, folder)
    netlist = netlist_of(deck)
    tran = TRAN.findall(netlist)
    if len(tran) != 1:
        raise BenchError(f"{name}: a snapshot needs one .tran line, the deck has {len(tran)}")
    try:
        stop = spice_number(tran[0][1])
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None
    if not 0 < at < stop:
        raise BenchError(f"{name}: the snapshot time {at:.4e} s lies outside the transient (stop {stop:.4e} s)")
    (folder / f"{name}.sp").write_text(netlist)
    execute(folder, name, [path], ["set num_threads=1", f"source {name}.sp", f"stop when time > {at:.6e}", "run",
                                   f"snsave {path.name}"])
    return Snapshot(path, at, stop)


def continue_run(folder, name, deck, snapshot, stop):
    """Go on from snapshot with deck's netlist until stop, then run the deck's .control lines after its run."""
    folder = Path(folder)
    if not snapshot.path.is_file():
        raise BenchError(f"{name}: no snapshot {snapshot.path}")
    require_snapshot_temperature(name, deck, folder)
    # the start's .tran line rounds its stop time, so a run that ends there may pass it by the rounding
    if not snapshot.time < stop <= snapshot.stop * (1 + 1e-6):
        raise BenchError(f"{name}: stop {stop:.4e} s lies outside the snapshot's span "
                         f"{snapshot.time:.4e} to {snapshot.stop:.4e} s")
    outputs = [folder / target for target in WRDATA.findall(deck)]
    for path in outputs:
        path.unlink(missing_ok=True)
    lines = after_run(deck)
    (folder / f"{name}.sp").write_text(netlist_of(deck))
    source = os.path.relpath(snapshot.path, folder)
    return execute(folder, name, outputs, ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                           f"snload {name}.sp {source}", f"stop when time > {stop:.6e}", "resume",
                                           *lines])


AGING = 300.0           # seconds of waiting that raise a run by one class, so that no class waits for long
LONGEST = 4             # the loop bench's class
AGED = 2                # the highest class that waiting can raise a run to, below the osc and model benches'


def slots():
    """ngspice runs a build tree lets go at once: JABFWD_SLOTS, or the machine's cores."""
    text = os.environ.get("JABFWD_SLOTS", str(len(os.sched_getaffinity(0))))
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"JABFWD_SLOTS must be a whole number above 0, got {text!r}")
    return int(text)


def set_priority(level):
    """This process's runs go before those of lower classes: 4 for the loop bench, whose fit, probes and step run
    are the longest chain of runs, 3 for the osc bench's sixteen-band run and the model bench's parts, and 1, the
    default, for the benches of short runs, which fill the slots as the long chains end."""
    if level not in (1, 2, 3, LONGEST):
        raise BenchError(f"a run's class is 1 to {LONGEST}, got {level!r}")
    _priority[0] = level


def _held(path):
    """Whether some open file holds path's lock. A file that exists unlocked is left by a process that was
    killed, and is removed so that it is never counted again."""
    try:
        handle = os.open(path, os.O_RDONLY)
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(handle)
    Path(path).unlink(missing_ok=True)
    return False


def _hold(path, text=""):
    """An open file, written with text, that holds path's lock."""
    handle = open(path, "w")
    handle.write(text)
    handle.flush()
    fcntl.flock(handle, fcntl.LOCK_EX)
    return handle


@contextmanager
def _gate(folder):
    with open(folder / "gate", "a") as gate:
        fcntl.flock(gate, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(gate, fcntl.LOCK_UN)


def _waiting(folder, now):
    """The waiting runs of the build tree, first to go first: a higher class, with AGING seconds of waiting
    counted as one class up to class AGED, then the longer wait. Without that bound the many short benches,
    waiting from the start, overtook each new run of the loop's chain after ten minutes, and that chain, the
    longest, ended CI."""
    queue = []
    for path in folder.glob("wait-*"):
        if not _held(path):
            continue
        try:
            text = path.read_text()
        except FileNotFoundError:
            continue   # its run left the queue after the lock was tested
        try:
            level, since = text.split()
            level = int(level)
            if level < AGED:
                level = min(level + (now - float(since)) / AGING, AGED)
            queue.append((-level, float(since), path.name))
        except ValueError:
            raise BenchError(f"unreadable run slot file {path.name}")
    return [name for *_, name in sorted(queue)]


@contextmanager
def slot():
    """Wait until this run may go, and hold its place while it goes.

    signoff counts a bench as one job whatever it starts, and the loop, model, osc and logic benches run several
    decks at once, so the machine would be loaded beyond its cores, where the runs take more CPU (about 5 % in
    all at 1.5 runs a core, CI notes) and the longest chains go slower. So every run in the build tree waits until fewer than slots() go,
    and the waiting runs go in the order of _waiting: the longest chains first, and none waits long. Each
    waiting or going run holds an fcntl lock on its own file in build/slots, and the files are counted, made
    and (the waiting ones) removed under one gate lock.
    """
    folder = slot_folder()
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{os.getpid()}-{threading.get_ident()}"
    with _gate(folder):
        waiting = _hold(folder / f"wait-{name}", f"{_priority[0]} {time.time():.3f}")
    going = None
    try:
        while going is None:
            with _gate(folder):
                free = slots() - sum(_held(path) for path in folder.glob("run-*"))
                if free > 0 and f"wait-{name}" in _waiting(folder, time.time())[:free]:
                    going = _hold(folder / f"run-{name}")
            if going is None:
                time.sleep(0.5)
    finally:
        # under the gate, so that no other process reads the queue while the file goes
        with _gate(folder):
            (folder / f"wait-{name}").unlink(missing_ok=True)
            waiting.close()
    try:
        yield
    finally:
        (folder / f"run-{name}").unlink(missing_ok=True)
        going.close()


def execute(folder, name, outputs, commands=None):
    """ngspice on NAME.sp in batch, or in pipe mode on commands, which it reads as typed."""
    arguments = ["ngspice", "-b", f"{name}.sp"] if commands is None else ["ngspice", "-p"]
    with slot(), open(folder / f"{name}.log", "w") as out:
        process = subprocess.Popen(arguments, cwd=folder, stdin=subprocess.PIPE if commands else subprocess.DEVNULL,
                                   stdout=out, stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        if commands:
            process.stdin.write("\n".join(commands + ["quit"]).encode() + b"\n")
            process.stdin.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    count_cpu(seconds)
    with _record:
        RUN_CPU[f"{folder.name}/{name}"] = seconds
    log = (folder / f"{name}.log").read_text(errors="replace")
    check(name, log, process.returncode, outputs)
    return log


def check(name, log, code, outputs):
    bad = failures(log)
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {code}: {'; '.join(bad[:3])} (see {name}.log)")
    missing = [path.name for path in outputs if not path.is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")


def slot_folder():
    """build/slots of the project this code belongs to, or JABFWD_SLOTDIR."""
    return Path(os.environ.get("JABFWD_SLOTDIR") or ROOT / "build" / "slots")


def compile_va(source, folder):
    """Verilog-A source compiled by OpenVAF into folder, as NAME.osdi; its path."""
    source = Path(source)
    if not shutil.which("openvaf"):
        raise BenchError(f"openvaf is not installed; {source.name} can't be compiled")
    target = Path(folder) / f"{source.stem}.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {source.name}: {done.stdout}{done.stderr}")
    return target
