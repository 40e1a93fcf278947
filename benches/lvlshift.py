#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import logic, measure  # noqa: E402
from jabfwd.bench import BenchError, kit, require, run, setup  # noqa: E402

CELLS = ["lvlshift"]
FREQUENCY = 62.5e6       # clk and fb4 at the highest reference
EDGE = 50e-12
CYCLES = 6
STEP = 2e-12
WIRE_IN = 3e-15          # from the div4 beside it
WIRE_OUT = 15e-15        # clk and fb4 to the logic, as in the top


def deck(header, netlist, vdd, vregd):
    text = Path(netlist).read_text()
    require(text, CELLS, f"netlist {netlist}")
    period = 1 / FREQUENCY
    return f"""* lvlshift bench
.include {header}
.include {netlist}
{kit(text, ['sg13g2_inv_2', 'sg13g2_buf_2'])}

* SUPPLIES
* The shifter's own supplies are metered apart from the driver and the load.
Vdd vdd 0 {vdd}
Vregd vregd 0 {vregd}
Vdd_dut vdd_dut 0 {vdd}
Vregd_dut vregd_dut 0 {vregd}

* SOURCE
* A kit inverter on vregd stands for the div4's output stage.
Vsrc src 0 PULSE({vregd} 0 {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xsrc in src vregd 0 sg13g2_inv_2
Cw_in in 0 {WIRE_IN:.3g}

* SHIFTER AND LOAD
xdut vdd_dut vregd_dut 0 in out lvlshift
Cw_out out 0 {WIRE_OUT:.3g}
xload load out vdd 0 sg13g2_buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:.3e} {CYCLES * period:.6e} 0 {STEP:.3e}
wrdata edges.txt v(in) v(out)
alter Vsrc dc = 0
op
print i(Vdd_dut) i(Vregd_dut)
alter Vsrc dc = {vregd}
op
print i(Vdd_dut) i(Vregd_dut)
.endc
.end
"""


def static_currents(log):
    """Current drawn from each of the shifter's supplies in the two operating points, in amperes."""
    values = {}
    for name in ("i(vdd_dut)", "i(vregd_dut)"):
        found = [float(value) for value in re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)]
        if len(found) != 2:
            raise BenchError(f"{name}: read {len(found)} operating points, not 2")
        values[name] = found
    # current into a source's positive terminal is negative when the source delivers it
    return [-(values["i(vdd_dut)"][k] + values["i(vregd_dut)"][k]) for k in range(2)]


def main():
    folder, header, netlist, vdd, vref = setup("lvlshift", CELLS)
    vregd = 2 * vref
    log = run(folder, "lvlshift", deck(header, netlist, vdd, vregd))
    wave = measure.read_wrdata(folder / "edges.txt")
    period = 1 / FREQUENCY
    figures = logic.shifter_figures(wave["time"], wave["v(in)"], wave["v(out)"], vregd / 2, vdd / 2, period)
    static = static_currents(log)
    figures["static_na"] = 1e9 * max(static)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"lvlshift: {error}")
