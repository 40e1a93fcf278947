import os
import re
import subprocess
from pathlib import Path

from jabfwd.spicetext import kit_cells, subcircuits

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

CORNERS = {
    "tt": dict(mos="tt", rc="typ", vdd=1.2, temp=27, vref=0.5),
    "slow": dict(mos="ss", rc="wcs", vdd=1.14, temp=125, vref=0.51),
    "fast": dict(mos="ff", rc="bcs", vdd=1.26, temp=-40, vref=0.49),
    "slow_cold": dict(mos="ss", rc="wcs", vdd=1.14, temp=-40, vref=0.51),
    "fast_hot": dict(mos="ff", rc="bcs", vdd=1.14, temp=125, vref=0.51),
}
STANDARD = ("tt", "slow", "fast")

# ngspice can print an error and still exit 0, so its log is scanned as well
FAILURE = re.compile(r"\berror|fatal|aborted|failed|singular|timestep too small", re.I)
KIT_CALL = re.compile(r"(?im)^x\S*\s.*?\b(sg13g2_[a-z0-9_]+)\s*$")
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")


class BenchError(RuntimeError):
    pass


# CORNERS

def corner(name, allowed=STANDARD):
    if name not in allowed or name not in CORNERS:
        raise BenchError(f"unknown corner {name}")
    return CORNERS[name]


def write_header(path, name, mismatch=False, allowed=STANDARD):
    """Models, temperature and supplies of a corner, as signoff writes them for its own runs."""
    c = corner(name, allowed)
    variant = "_mismatch" if mismatch else ""
    Path(path).write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}{variant}\n"
        f".lib {MODELS}/cornerRES.lib res_{c['rc']}{variant}\n"
        f".lib {MODELS}/cornerCAP.lib cap_{c['rc']}\n"
        f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vref={c['vref']}\n")
    return c


def design_folder(bench, name, seed=None, allowed=STANDARD):
    """Run folder under build/ for a run outside signoff, with its header and .spiceinit."""
    c = corner(name, allowed)
    folder = ROOT / "build" / bench / (name if seed is None else f"{name}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    write_header(header, name, seed is not None, allowed)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    seeding = "" if seed is None else f"set rndseed={seed}\n"
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n" + seeding)
    return folder, header, c


# NETLIST

def cell_blocks(cells, directory=None):
    """The .subckt text of each cell, from the schematics netlisted by make netlist."""
    directory = Path(directory) if directory else ROOT / "build/netlist"
    blocks = []
    for cell in cells:
        path = directory / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}, run make netlist")
        found = subcircuits(path.read_text())
        if cell not in found:
            raise BenchError(f"{path} has no subcircuit {cell}")
        blocks.append(found[cell])
    return "\n".join(blocks)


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


def setup(bench, cells, name="tt", seed=None):
    """Run folder, header, netlist file and corner values, from signoff when it runs the bench."""
    if "SIGNOFF_HEADER" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise BenchError(f"no netlist {netlist}")
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), netlist,
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
    folder, header, c = design_folder(bench, name, seed)
    netlist = folder / "netlist.spice"
    netlist.write_text(cell_blocks(cells) + "\n")
    return folder, header, netlist, c["vdd"], c["vref"]


# SIMULATION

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
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(bad[:3])} (see {name}.log)")
    missing = [path.name for path in outputs if not path.is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return log
