#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import measure, pump  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds, run, setup  # noqa: E402

LOW, HIGH, MIDDLE = 0.2, 0.9, 0.55
STEP = 0.01

# The bias cell makes ib_cp as vref across Rcp, so the stimulus is vref over an rppd of Rcp's size at the corner.
RCP_WIDTH, RCP_LENGTH = 1e-6, 96.5e-6


# DECK

def deck(header, netlist, vdd):
    text = Path(netlist).read_text()
    if ".subckt cp " not in text.lower():
        raise BenchError(f"netlist {netlist} has no subcircuit cp")
    up_on = {"up": vdd, "upb": 0.0, "dn": 0.0, "dnb": vdd}
    dn_on = {"up": 0.0, "upb": vdd, "dn": vdd, "dnb": 0.0}
    sources = "\n".join(f"V{name} {name} 0 {level}" for name, level in up_on.items())
    switch = "\n".join(f"alter V{name} dc = {level}" for name, level in dn_on.items())
    sweep = f"dc Vout {LOW - STEP} {HIGH + STEP} {STEP}"
    return f"""* cp alone, static currents with up or dn held on
.include {header}
.include {netlist}
.option method=trap rshunt=1e13
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* ib: an ideal copy of vref / Rcp into the pump's diode
Vrcp rcp 0 {{vref}}
Xrcp rcp 0 0 rppd w={RCP_WIDTH:.6g} l={RCP_LENGTH:.6g} m=1 b=0
Fib ib 0 Vrcp 1

{sources}
Xdut vdd 0 en ib up upb dn dnb out cp
Vout out 0 {MIDDLE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
wrdata up.txt i(Vout) v(up) v(dn) v(ib) i(Vrcp)
{switch}
{sweep}
wrdata dn.txt i(Vout) v(up) v(dn) v(ib) i(Vrcp)
.endc
.end
"""


# MEASUREMENT

def pump_current(data, up_on, vdd):
    """Output voltage and the pump's current out of the sweep table, positive for the side that is on.

    The current into Vout is what the pump sources, so with dn on it is negated.
    """
    data = {name.lower(): values for name, values in data.items()}
    for column in ("v-sweep", "i(vout)", "v(up)", "v(dn)"):
        if column not in data:
            raise BenchError(f"the sweep has no column {column}")
    high, low = (data["v(up)"], data["v(dn)"]) if up_on else (data["v(dn)"], data["v(up)"])
    if high.min() < 0.9 * vdd or low.max() > 0.1 * vdd:
        raise BenchError(f"{'up' if up_on else 'dn'} sweep: the switch controls are not at their levels")
    current = data["i(vout)"] if up_on else -data["i(vout)"]
    if current.min() <= 0:
        raise BenchError(f"{'up' if up_on else 'dn'} sweep: the pump current has the wrong sign")
    return data["v-sweep"], current


def main():
    folder, header, netlist, vdd, _ = setup("cp_alone", ["cp"])
    run(folder, "cp_alone", deck(header, netlist, vdd))
    up = {name.lower(): values for name, values in measure.read_wrdata(folder / "up.txt").items()}
    dn = {name.lower(): values for name, values in measure.read_wrdata(folder / "dn.txt").items()}
    vout, iup = pump_current(up, True, vdd)
    vout_dn, idn = pump_current(dn, False, vdd)
    if vout.size != vout_dn.size or np.abs(vout - vout_dn).max() > 1e-9:
        raise BenchError("the up and dn sweeps have different points")
    # the source delivers vref / Rcp, so its own current is negative
    ib = -up["i(vrcp)"]
    if not ib.min() > 0:
        raise BenchError("ib is not positive")

    print(f"mismatch_pct = {pump.worst_mismatch(vout, iup, idn, LOW, HIGH):.3f}")
    for name, level in (("low", LOW), ("mid", MIDDLE), ("high", HIGH)):
        print(f"mismatch_{name}_pct = {pump.signed_mismatch(vout, iup, idn, level):.3f}")
    print(f"icp_up_ua = {1e6 * pump.value_at(vout, iup, MIDDLE):.2f}")
    print(f"icp_dn_ua = {1e6 * pump.value_at(vout, idn, MIDDLE):.2f}")
    print(f"ib_ua = {1e6 * float(np.mean(ib)):.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"cp_alone bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
