import os
import re
import resource
import shutil
import subprocess
import threading
from pathlib import Path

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


def run(folder, name, deck):
    """Write the deck, run ngspice on it in folder and keep its log.

    Files named by wrdata are removed first, so that a run which fails to write one
    cannot leave an older copy behind to be read.
    """
    folder = Path(folder)
    outputs = [folder / target for target in WRDATA.findall(deck)]
    for path in outputs:
        path.unlink(missing_ok=True)

    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    count_cpu(usage.ru_utime + usage.ru_stime)
    log = (folder / f"{name}.log").read_text(errors="replace")

    bad = failures(log)
    if process.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {process.returncode}: {'; '.join(bad[:3])} (see {name}.log)")
    missing = [path.name for path in outputs if not path.is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return log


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
