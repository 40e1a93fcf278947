#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jabfwd import measure, osc  # noqa: E402
from jabfwd.bench import cpu_seconds, run, setup  # noqa: E402
from osc import compose, loads  # noqa: E402

BANDS = (0, 15)
T_ENABLE = 1e-9                 # en rises here, with the regulator and bias already settled
T_MEASURE = 41e-9               # 40 ns after en
WINDOW = 1e-9
STEP = 2.5e-12
VCTRL = 0.2                     # the bottom of the range, where the varactor loads the tank most


# DECK

def copy(present):
    """Bias, regulator, oscillator, coil and loads as one subcircuit, so that each band runs on its own copy."""
    return f""".subckt oscillator_copy vdd vref en en_vco vctrl b0 b1 b2 b3 tp tn
xbias vdd 0 en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
xldo vdd 0 en ib_reg vref vreg ldo
xvco vreg 0 en_vco ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn 0 coil
{loads(present)}
.ends oscillator_copy
"""


def instance(band):
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(4))
    return f"x{band} vdd vref en en_vco vctrl {bits} tp_{band} tn_{band} oscillator_copy"


def deck(cells, present, header, vdd, vref, data):
    copies = "\n".join(instance(band) for band in BANDS)
    saved = " ".join(f"v(tp_{band}) v(tn_{band})" for band in BANDS)
    diffs = "\n".join(f"let vdiff{band} = v(tp_{band}) - v(tn_{band})" for band in BANDS)
    names = " ".join(f"vdiff{band}" for band in BANDS)
    return f"""jabfwd oscillator start from rest, bands {' and '.join(map(str, BANDS))}
.include {header}
.include {cells}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctrl vctrl 0 {VCTRL}

* ENABLES
xtie_en en vdd 0 sg13g2_tiehi
Ven en_src 0 PWL(0 0 {T_ENABLE:.3e} 0 {T_ENABLE + 50e-12:.3e} {vdd})
xbuf_en en_vco en_src vdd 0 sg13g2_buf_2

* OSCILLATORS
{copy(present)}
{copies}

.save {saved}
.tran {STEP:.4e} {T_MEASURE:.4e} 0 {STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{diffs}
wrdata {data} {names}
.endc
.end
"""


# MAIN

def main():
    folder, header, netlist, vdd, vref = setup("start")
    cells, present = compose(netlist, folder, ("bias", "ldo", "vco"))
    data = folder / "start.txt"
    run(folder, "start", deck(cells, present, header, vdd, vref, data))
    wave = measure.read_wrdata(data)
    amplitudes = {band: osc.amplitude_at(wave["time"], wave[f"vdiff{band}"], T_MEASURE, WINDOW) for band in BANDS}
    for band, value in amplitudes.items():
        print(f"start_amp_b{band}_v = {value:.4f}")
    print(f"start_amp_min_v = {min(amplitudes.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"start: {error}")
