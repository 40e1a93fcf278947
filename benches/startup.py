#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jabfwd import bench, ldo, measure  # noqa: E402
from jabfwd.bench import BenchError, kit, run  # noqa: E402

CELLS = ["bias", "ldo"]
USERS = ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win", "ib_drv"]
RAMP = 1e-6
DEADLINE = 2e-6
STOP = 4e-6
VREGD_LOAD = 500  # ohm, about 2 mA of divider and buffer current
VREG_LOAD = 170  # ohm, the oscillator's 6 mA once enabled


def setup():
    folder, header, netlist, vdd, vref = bench.setup("startup", CELLS)
    return folder, header, netlist.read_text(), {"vdd": vdd, "vref": vref}


def deck(header, blocks, vdd):
    cells = kit(blocks, ["sg13g2_tiehi", "sg13g2_tielo"])
    probes = "\n".join(f"V{name} {name} {name}_load 0\n"
                       f"X{name}_load {name}_load {name}_load 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
                       for name in USERS)
    measured = " ".join(f"i(v{name})" for name in USERS)
    return f"""* start-up of the bias and the vregd regulator from a supply ramp
.include {header}
{blocks}
{cells}
.option method=trap

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 {RAMP} {vdd})
Vref vref 0 pwl(0 0 {RAMP} {{vref}})

* TIE CELLS
Xon on vdd 0 sg13g2_tiehi
Xoff off vdd 0 sg13g2_tielo

* BIAS AND REGULATORS
Xbias vdd 0 on vref ib_reg ib_regd {' '.join(USERS)} bias
Vib_regd ib_regd ib_regd_in 0
Vib_reg ib_reg ib_reg_in 0
Xregd vdd 0 on ib_regd_in vref vregd ldo
Xreg vdd 0 off ib_reg_in vref vreg ldo
Rregd vregd 0 {VREGD_LOAD}
Rreg vreg 0 {VREG_LOAD}
{probes}

.control
set wr_singlescale
set wr_vecnames
tran 1n {STOP} 0 1n
wrdata startup.txt v(vdd) v(on) v(off) v(vregd) v(vreg) i(vib_regd) i(vib_reg) {measured}
.endc
.end
"""


def bias_checks(folder, header, blocks, vdd):
    """Bias alone: start from a 10 ns supply step, and one output swept over the users' diode voltages."""
    cells = kit(blocks, ["sg13g2_tiehi"])
    diodes = "\n".join(f"V{name} {name} {name}_load 0\n"
                        f"X{name}_load {name}_load {name}_load 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
                        for name in USERS[:-1] + ["ib_reg", "ib_regd"])
    head = f"""* bias start and compliance
.include {header}
{blocks}
{cells}
.option method=trap
Xon on vdd 0 sg13g2_tiehi
Vbias_ref vref 0 {{vref}}
Xbias vdd 0 on vref ib_reg ib_regd {' '.join(USERS)} bias
{diodes}
"""
    step = head + f"""Vdd vdd 0 pwl(0 0 10n {vdd})
Vib_drv ib_drv ib_drv_load 0
Xib_drv_load ib_drv_load ib_drv_load 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1.5u 0 0.5n
wrdata biasstep.txt i(vdd) {' '.join(f"i(v{name})" for name in USERS + ["ib_reg", "ib_regd"])}
.endc
.end
"""
    run(folder, "biasstep", step)
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "biasstep.txt").items()}
    t = data["time"]
    starts = []
    for name in USERS + ["ib_reg", "ib_regd"]:
        current = data[f"i(v{name})"]
        level = float(np.mean(current[t > 1.3e-6]))
        rises = measure.crossings(t, current, 0.9 * level, "rise")
        if level < 5e-6 or rises.size == 0:
            raise BenchError(f"{name} does not start after the supply step")
        starts.append(float(rises[0]))
    supply = -float(np.mean(data["i(vdd)"][t > 1.3e-6]))

    sweep = head + f"""Vdd vdd 0 {vdd}
Vib_drv ib_drv 0 0.6
.control
set wr_singlescale
set wr_vecnames
dc vib_drv 0.3 0.9 0.01
wrdata compliance.txt i(vib_drv)
.endc
.end
"""
    run(folder, "compliance", sweep)
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "compliance.txt").items()}
    level, current = data["v-sweep"], data["i(vib_drv)"]
    at = {v: float(np.interp(v, level, current)) for v in (0.3, 0.6, 0.9)}
    return max(starts), at, supply


def main():
    folder, header, blocks, c = setup()
    run(folder, "startup", deck(header, blocks, c["vdd"]))
    data = {name.lower(): values for name, values in measure.read_wrdata(folder / "startup.txt").items()}
    t = data["time"]
    target = 2 * c["vref"]

    if np.min(data["v(on)"][t > RAMP]) < 0.9 * c["vdd"] or np.max(data["v(off)"][t > RAMP]) > 0.1 * c["vdd"]:
        raise BenchError("the tie cells do not hold their levels after the ramp")

    vregd = data["v(vregd)"]
    final = float(np.mean(vregd[t > STOP - 0.5e-6]))
    if abs(final - target) > 0.02 * target:
        raise BenchError(f"vregd ends at {final:.4f} V, outside 2 % of {target:.3f} V")
    within = ldo.settle_time(t, vregd, 0.0, target, 0.02 * target)

    # Bias outputs: the time each first reaches 90 % of its final current
    names = USERS + ["ib_regd", "ib_reg"]
    times, finals = [], []
    for name in names:
        current = data[f"i(v{name})"]
        level = float(np.mean(current[t > STOP - 0.5e-6]))
        if level < 5e-6:
            raise BenchError(f"{name} carries only {level * 1e6:.2f} uA at the end")
        rises = measure.crossings(t, current, 0.9 * level, "rise")
        if rises.size == 0:
            raise BenchError(f"{name} never rises through 90 % of its final current")
        times.append(float(rises[0]))
        finals.append(level)

    vreg_peak = float(np.max(np.abs(data["v(vreg)"])))
    print(f"vdd = {c['vdd']}")
    print(f"vregd_final = {final:.4f}")
    print(f"vregd_within_2pct_us = {within * 1e6:.3f}")
    print(f"vregd_deadline_met = {int(within <= DEADLINE)}")
    print(f"bias_90pct_us = {max(times) * 1e6:.3f}")
    print(f"bias_min_ua = {min(finals) * 1e6:.2f}")
    print(f"bias_max_ua = {max(finals) * 1e6:.2f}")
    print(f"vreg_peak_mv = {vreg_peak * 1e3:.2f}")

    start, at, supply = bias_checks(folder, header, blocks, c["vdd"])
    print(f"bias_supply_ua = {supply * 1e6:.1f}")
    print(f"bias_step_start_ns = {start * 1e9:.1f}")
    for level, current in at.items():
        print(f"bias_ua_at_{level:g}v".replace(".", "p") + f" = {current * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
