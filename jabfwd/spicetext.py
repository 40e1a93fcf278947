import os
import re
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUBCKT = re.compile(r"(?ims)^\*{0,2}\.subckt\s+(\S+).*?^\*{0,2}\.ends\b[^\n]*")


def subcircuits(text):
    """The .subckt blocks of a netlist by lower-case name, with xschem's commented top lines restored."""
    found = {}
    for match in SUBCKT.finditer(text):
        block = re.sub(r"(?im)^\*\*(\.subckt|\.ends)", r"\1", match.group(0))
        name = match.group(1).lower()
        if name in found:
            raise ValueError(f"subcircuit {name} is defined twice")
        found[name] = block
    return found


def outside_subcircuits(text):
    """The cards of a netlist that stand outside every .subckt (models, parameters), without .end."""
    rest = SUBCKT.sub("", text)
    return "\n".join(line for line in rest.splitlines() if line.strip().lower() != ".end")


def kit_cells(names, defined=()):
    """The kit's standard-cell subcircuits named, less those already defined."""
    if not STDCELL.is_file():
        raise FileNotFoundError(f"no standard-cell netlist at {STDCELL}")
    library = subcircuits(STDCELL.read_text())
    wanted = [name.lower() for name in names if name.lower() not in {d.lower() for d in defined}]
    missing = [name for name in wanted if name not in library]
    if missing:
        raise KeyError(f"the kit has no standard cell {', '.join(missing)}")
    return "\n".join(library[name] for name in wanted)
