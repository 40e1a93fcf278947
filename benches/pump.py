#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.spicetext import kit_cells, subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["bias", "cp"]
CORNERS = {
    "tt": dict(mos="tt", rc="typ", vdd=1.2, temp=27, vref=0.5),
    "slow": dict(mos="ss", rc="wcs", vdd=1.14, temp=125, vref=0.51),
    "fast": dict(mos="ff", rc="bcs", vdd=1.26, temp=-40, vref=0.49),
}
LOW, HIGH, MIDDLE = 0.2, 0.9, 0.55
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_win", "ib_drv"]


class BenchError(RuntimeError):
    pass


# SET-UP

def design_setup(corner):
    """Header and netlist for a run outside signoff, from the built schematics."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    c = CORNERS[corner]
    folder = ROOT / "build" / "pump" / corner
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}\n"
        f".lib {models}/cornerRES.lib res_{c['rc']}\n"
        f".lib {models}/cornerCAP.lib cap_{c['rc']}\n"
        f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vref={c['vref']}\n")
    blocks = []
    for cell in CELLS:
        path = ROOT / "build/netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}, run make netlist")
        blocks.append(subcircuits(path.read_text())[cell])
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(blocks) + "\n")
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder, header, netlist, c["vdd"]


def setup():
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    return design_setup(sys.argv[1] if len(sys.argv) > 1 else "tt")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(bad[:3])}")


def lower(data):
    return {name.lower(): values for name, values in data.items()}


# DECK

def deck(header, netlist, vdd):
    text = Path(netlist).read_text()
    defined = subcircuits(text)
    for cell in CELLS:
        if cell not in defined:
            raise BenchError(f"netlist {netlist} has no subcircuit {cell}")
    called = set(re.findall(r"(?im)^x\S*\s.*?\b(sg13g2_[a-z0-9_]+)\s*$", text))
    cells = kit_cells(sorted(called | {"sg13g2_inv_2", "sg13g2_tiehi"}), defined)
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* pump bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vdd vdd 0 {vdd}
Xbias vdd 0 bias_en {' '.join(UNUSED_BIAS[:6])} ib ib_win ib_drv bias
{unused}
Xbias_en bias_en vdd 0 sg13g2_tiehi
Ven en_n 0 0
Xen en en_n vdd 0 sg13g2_inv_2

* Vsel high holds up on, low holds dn on
Vsel sel 0 {vdd}
Xupb upb sel vdd 0 sg13g2_inv_2
Xup up upb vdd 0 sg13g2_inv_2
Xdn dn sel vdd 0 sg13g2_inv_2
Xdnb dnb dn vdd 0 sg13g2_inv_2

Xdut vdd 0 en ib up upb dn dnb out cp
Vout out 0 {MIDDLE}
.control
set wr_singlescale
set wr_vecnames
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata up.txt i(Vout) v(up) v(dn)
alter Vsel dc = 0
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata dn.txt i(Vout) v(up) v(dn)
alter Ven dc = {vdd}
dc Vout {LOW - 0.01} {HIGH + 0.01} 0.01
wrdata off.txt i(Vout) v(en)
.endc
.end
"""


def sweep(folder, name, vdd, up_on):
    data = lower(measure.read_wrdata(folder / f"{name}.txt"))
    vout, current = data["v-sweep"], data["i(vout)"]
    high, low = (data["v(up)"], data["v(dn)"]) if up_on else (data["v(dn)"], data["v(up)"])
    if high.min() < 0.9 * vdd or low.max() > 0.1 * vdd:
        raise BenchError(f"{name}: the switch controls are not at their levels")
    # current into Vout is what the pump sources
    current = current if up_on else -current
    if current.min() <= 0:
        raise BenchError(f"{name}: the pump current has the wrong sign")
    return vout, current


def main():
    folder, header, netlist, vdd = setup()
    run(folder, "pump", deck(header, netlist, vdd))
    vout, iup = sweep(folder, "up", vdd, True)
    vout_dn, idn = sweep(folder, "dn", vdd, False)
    if vout.size != vout_dn.size or abs(vout - vout_dn).max() > 1e-9:
        raise BenchError("the up and dn sweeps have different points")

    off = lower(measure.read_wrdata(folder / "off.txt"))
    if off["v(en)"].max() > 0.1 * vdd:
        raise BenchError("en did not fall for the off sweep")
    inside = (off["v-sweep"] >= LOW - 1e-9) & (off["v-sweep"] <= HIGH + 1e-9)
    leakage = float(abs(off["i(vout)"][inside]).max())

    print(f"mismatch_pct = {pump.worst_mismatch(vout, iup, idn, LOW, HIGH):.3f}")
    print(f"icp_up_ua = {1e6 * pump.value_at(vout, iup, MIDDLE):.2f}")
    print(f"icp_dn_ua = {1e6 * pump.value_at(vout, idn, MIDDLE):.2f}")
    print(f"ioff_na = {1e9 * leakage:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"pump bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
