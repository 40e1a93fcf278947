#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.bench import BenchError, kit, require, run, setup  # noqa: E402

CELLS = ["bias", "cp"]
LOW, HIGH, MIDDLE = 0.2, 0.9, 0.55
UNUSED_BIAS = ["ib_reg", "ib_regd", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_win", "ib_drv"]


def lower(data):
    return {name.lower(): values for name, values in data.items()}


# DECK

def deck(header, netlist, vdd):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    cells = kit(text, ["sg13g2_inv_2", "sg13g2_tiehi"])
    unused = "\n".join(f"R{name} {name} 0 20k" for name in UNUSED_BIAS)
    return f"""* pump bench
.include {header}
.include {netlist}
{cells}
.option method=trap
Vdd vdd 0 {vdd}
Vbias_ref vref 0 {{vref}}
Xbias vdd 0 bias_en vref {' '.join(UNUSED_BIAS[:6])} ib ib_win ib_drv bias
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
    folder, header, netlist, vdd, _ = setup("pump", CELLS, sys.argv[1] if len(sys.argv) > 1 else "tt")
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
