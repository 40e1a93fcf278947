import math
import re

import numpy as np

from jabfwd import measure

TANK_COMMON = 1.01              # tp and tn over vref at the enabled core's unforced operating point
TANK_SPLIT = 10e-3              # tp above tn at the start
# A bench reads the oscillator once the tank has grown and its PMOS gate bias has settled. As the swing grows
# it pulls the mean of each PMOS gate about 50 mV below vbp, which then returns through Rxp on Cxp and the
# gates over about 100 ns; the start-up servo below takes the gates back within 12 ns (vco notes, Start-up servo).
T_SETTLE = 25e-9
SERVO_GAIN = 5e-3               # A/V: with the gate node's 4.8 pF, a loop of about 1 ns
SERVO_FILTER = (500.0, 1e-12)   # ohm and F: 0.5 ns, so the 8 GHz swing on the gates passes at 1/25
SERVO_OFF = 12e-9               # its gain falls to zero over the last SERVO_RAMP before this
SERVO_RAMP = 2e-9


# INPUT CHECKS

def _curve(vctrl, freq):
    vctrl = measure._vector(vctrl, "vctrl", 2)
    freq = measure._vector(freq, "freq", 2)
    if vctrl.size != freq.size:
        raise ValueError(f"vctrl has {vctrl.size} points but freq has {freq.size}")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must be strictly increasing")
    if np.any(freq <= 0):
        raise ValueError("a frequency is not positive")
    return vctrl, freq


def _table(table, consecutive=True):
    rows = sorted(((int(band), *_curve(vctrl, freq)) for band, vctrl, freq in table), key=lambda row: row[0])
    if len(rows) < 2:
        raise ValueError(f"the tuning table needs at least two bands, got {len(rows)}")
    bands = [row[0] for row in rows]
    if len(set(bands)) != len(bands):
        raise ValueError(f"a band appears twice: {bands}")
    if consecutive and bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"the bands are not consecutive: {bands}")
    return rows


def _at(vctrl, freq, volts):
    if not vctrl[0] - 1e-9 <= volts <= vctrl[-1] + 1e-9:
        raise ValueError(f"{volts} V is outside the swept {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    return float(np.interp(volts, vctrl, freq))


def _span(vctrl, freq, low, high):
    """Frequencies of one band at and between low and high."""
    inside = (vctrl > low) & (vctrl < high)
    return np.concatenate(([_at(vctrl, freq, low)], freq[inside], [_at(vctrl, freq, high)]))


# CYCLES TO CURVE

def cycle_frequencies(t, vdiff, vctrl, start):
    """Frequency of each oscillation cycle after start, with the control voltage at its middle.

    Cycles are taken between rising zero crossings of the differential output.
    """
    t, vdiff = measure._waveform(t, vdiff)
    vctrl = measure._vector(vctrl, "vctrl", 2)
    if vctrl.size != t.size:
        raise ValueError(f"t has {t.size} points but vctrl has {vctrl.size}")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising zero crossings after {start} s, the oscillator did not run")
    middle = 0.5 * (edges[1:] + edges[:-1])
    return np.interp(middle, t, vctrl), 1.0 / np.diff(edges)


def tuning_curve(vctrl, freq, grid, window=0.02):
    """Frequency on a grid of control voltages by a local straight-line fit to the cycle points.

    Each grid point takes the cycles within window volts of it, which averages out the
    cycle-to-cycle scatter of the crossing times.
    """
    vctrl = measure._vector(vctrl, "vctrl", 3)
    freq = measure._vector(freq, "freq", 3)
    grid = measure._vector(grid, "grid", 2)
    if vctrl.size != freq.size:
        raise ValueError(f"vctrl has {vctrl.size} points but freq has {freq.size}")
    if grid.min() < vctrl.min() or grid.max() > vctrl.max():
        raise ValueError(f"the grid {grid.min():.3f} to {grid.max():.3f} V leaves the swept "
                         f"{vctrl.min():.3f} to {vctrl.max():.3f} V")
    curve = []
    for volts in grid:
        near = np.abs(vctrl - volts) <= window
        if np.count_nonzero(near) < 3:
            raise ValueError(f"fewer than three cycles within {window} V of {volts:.3f} V")
        slope, offset = np.polyfit(vctrl[near] - volts, freq[near], 1)
        curve.append(offset)
    return np.asarray(curve)


# FIGURES OF THE TABLE

def frequency_range(table, low=0.2, high=0.9, consecutive=True):
    """Lowest frequency of the lowest band and highest of the highest band, control voltage in low to high.

    With consecutive False the table may hold the end bands alone.
    """
    rows = _table(table, consecutive)
    _, vctrl, freq = rows[0]
    bottom = float(_span(vctrl, freq, low, high).min())
    _, vctrl, freq = rows[-1]
    top = float(_span(vctrl, freq, low, high).max())
    return bottom, top


def band_steps(table, at=0.55):
    """Relative step from each band to the next at one control voltage."""
    rows = _table(table)
    values = np.array([_at(vctrl, freq, at) for _, vctrl, freq in rows])
    return np.diff(values) / values[:-1]


def overlap_min_pct(table, low=0.2, high=0.9, at=0.55):
    """Least overlap of adjacent bands over low to high, in percent of their step at the given voltage.

    The overlap is the top of the lower band less the bottom of the upper band, so a gap comes out negative.
    """
    rows = _table(table)
    worst = None
    for (_, vlow, flow), (_, vup, fup) in zip(rows[:-1], rows[1:]):
        step = _at(vup, fup, at) - _at(vlow, flow, at)
        if step <= 0:
            raise ValueError("a band is not above the one below it")
        overlap = _span(vlow, flow, low, high).max() - _span(vup, fup, low, high).min()
        share = 100.0 * overlap / step
        worst = share if worst is None else min(worst, share)
    return worst


def kvco_range(table, low=0.22, high=0.88, consecutive=True):
    """Smallest and largest tuning slope in Hz/V over every band, control voltage in low to high."""
    rows = _table(table, consecutive)
    slopes = []
    for _, vctrl, freq in rows:
        inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two table points between {low} and {high} V")
        slopes.append(np.diff(freq[inside]) / np.diff(vctrl[inside]))
    slopes = np.concatenate(slopes)
    return float(slopes.min()), float(slopes.max())


def control_for(vctrl, freq, target):
    """Control voltage at which a band reaches the target frequency, from its rising part.

    Points past the band's maximum, and points that do not exceed every earlier one, are left out
    so that scatter on the flat ends of the curve does not fold it.
    """
    vctrl, freq = _curve(vctrl, freq)
    top = int(np.argmax(freq)) + 1
    vctrl, freq = vctrl[:top], freq[:top]
    rising = np.concatenate(([True], freq[1:] > np.maximum.accumulate(freq)[:-1]))
    vctrl, freq = vctrl[rising], freq[rising]
    if vctrl.size < 2:
        raise ValueError("the band does not rise with the control voltage")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target / 1e9:.4f} GHz is outside the band's {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, freq, vctrl))


def window_ends(table, top_at=0.64, bottom_to=0.40, low=0.2, bottom_band=0, top_band=15):
    """Highest frequency of the bottom band up to bottom_to volts, and the top band's frequency at top_at.

    Both are in Hz. The calibration only keeps a band with vctrl inside its window, so these two show whether
    the range ends can still be reached there.
    """
    rows = {band: (vctrl, freq) for band, vctrl, freq in _table(table, consecutive=False)}
    for band in (bottom_band, top_band):
        if band not in rows:
            raise ValueError(f"the tuning table has no band {band}")
    bottom = float(_span(*rows[bottom_band], low, bottom_to).max())
    top = _at(*rows[top_band], top_at)
    return bottom, top


def band_step_range(table, at=0.55):
    """Least and largest relative step between adjacent bands, negative where a band lies below the one under it."""
    steps = band_steps(table, at)
    return float(steps.min()), float(steps.max())


# SUPPLY PUSHING

def pushing(t, vdiff, ripple_hz, ripple_v, start, stop):
    """Frequency change per volt of a sine on the supply, signed, from the cycles between start and stop.

    The supply is taken as sin(2 pi ripple_hz (t - start)) times ripple_v. Each cycle's frequency is
    fitted with an offset, a straight-line drift and the sine and cosine at ripple_hz, and the figure is
    the amplitude of the sine and cosine with the sign of the part in phase with the supply. The window
    must hold whole ripple periods.
    """
    t, vdiff = measure._waveform(t, vdiff)
    if ripple_hz <= 0 or ripple_v <= 0:
        raise ValueError("the ripple needs a positive frequency and amplitude")
    periods = (stop - start) * ripple_hz
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"the window holds {periods:.3f} ripple periods, not a whole number")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise ValueError(f"{edges.size} rising zero crossings in the window, the oscillator did not run")
    middle = 0.5 * (edges[1:] + edges[:-1])
    freq = 1.0 / np.diff(edges)
    phase = 2 * np.pi * ripple_hz * (middle - start)
    basis = np.column_stack((np.ones(middle.size), middle - start, np.sin(phase), np.cos(phase)))
    offset, slope, in_phase, quadrature = np.linalg.lstsq(basis, freq, rcond=None)[0]
    return float(np.copysign(np.hypot(in_phase, quadrature), in_phase) / ripple_v)


# START-UP

def amplitude_at(t, vdiff, at, window=1e-9):
    """Half the peak-to-peak differential swing over the window that ends at the given time."""
    t, vdiff = measure._waveform(t, vdiff)
    if not t[0] <= at - window or at > t[-1] + 1e-15:
        raise ValueError(f"the run from {t[0]} to {t[-1]} s does not hold {window} s before {at} s")
    inside = (t >= at - window) & (t <= at)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than ten points between {at - window} and {at} s")
    return 0.5 * float(np.ptp(vdiff[inside]))


# TANK START

def tank_common(vref, prefix):
    """The tank's unforced common mode for vref, once vref and the instance path are checked."""
    if isinstance(vref, bool) or not isinstance(vref, (int, float)) or not math.isfinite(vref):
        raise ValueError(f"vref {vref!r} is not a number")
    if not 0.3 <= vref <= 0.7:
        raise ValueError(f"vref {vref} V is outside 0.3 to 0.7 V")
    instance_path(prefix)
    return TANK_COMMON * vref


def instance_path(prefix):
    """prefix, once checked as an instance path such as 'xtop.' or ''."""
    if not isinstance(prefix, str) or not re.fullmatch(r"([A-Za-z0-9_]+\.)*", prefix):
        raise ValueError(f"prefix {prefix!r} is not an instance path such as 'xtop.'")
    return prefix


def tank_start(vref, prefix=""):
    """The .ic line that starts the tank a little off balance about its own operating point.

    The coil shorts tp and tn at DC, so the split drives split / 2.31 ohm through it (about 4 mA, a few fJ
    against the tank's running energy) and the start rings up from a small fraction of the running
    swing. The operating point is the NMOS pair's Vgs at the tail's current, taken from vref (0.99 to
    1.03 vref over tt, slow and fast, 0.90 to 1.16 at the supply and temperature crossings).
    """
    common = tank_common(vref, prefix)
    high, low = common + TANK_SPLIT / 2, common - TANK_SPLIT / 2
    return f".ic v({prefix}tp)={high:.4f} v({prefix}tn)={low:.4f}"


def gate_servo(prefix=""):
    """Bench elements that take the mean of each PMOS gate of the core to vbp while the tank grows.

    Each gate's difference from vbp goes through an ideal copy into an RC low-pass of its own, and a current
    in proportion to the filtered difference flows into the gate until SERVO_OFF. The copy and the filter
    load no node of the core, and after SERVO_OFF the current is zero, so the core then runs as drawn, from
    the state that its own gate bias would reach only after about 100 ns.
    """
    instance_path(prefix)
    resistance, capacitance = SERVO_FILTER
    lines = ["* START-UP SERVO: bench elements, zero from SERVO_OFF on"]
    for side in (1, 2):
        gate, vbp = f"{prefix}xvco.gxp{side}", f"{prefix}xvco.vbp"
        lines += [
            f"Eservo{side} servo_e{side} 0 {vbp} {gate} 1",
            f"Rservo{side} servo_e{side} servo_f{side} {resistance:g}",
            f"Cservo{side} servo_f{side} 0 {capacitance:g}",
            f"Bservo{side} 0 {gate} I = {SERVO_GAIN:g} * v(servo_f{side}) * "
            f"max(0, min(1, ({SERVO_OFF:.4e} - time) / {SERVO_RAMP:.4e}))",
        ]
    return "\n".join(lines)


def settled_start(vref, prefix=""):
    """The tank's start with the start-up servo, for every deck that reads the oscillator after T_SETTLE. The
    start bench, which judges the start itself, takes tank_start alone."""
    return tank_start(vref, prefix) + "\n" + gate_servo(prefix)


def tank_nodeset(vref, prefix="", nets=("tp", "tn")):
    """The .nodeset line that points an operating-point-only deck at the tank's balanced operating point.

    At ff and -40 C the bias network's op fails from ngspice's own start without it.
    """
    if isinstance(nets, str) or len(nets) != 2 or not all(isinstance(net, str) and re.fullmatch(r"\w+", net)
                                                           for net in nets):
        raise ValueError(f"nets {nets!r} are not the two tank nets")
    common = tank_common(vref, prefix)
    return f".nodeset v({prefix}{nets[0]})={common:.4f} v({prefix}{nets[1]})={common:.4f}"


# N-WELL

def well_forward_bias(well, diffusions):
    """Largest voltage of any p+ diffusion above its n-well over a run, in V (negative while all are reverse-biased).

    well is the n-well's waveform and diffusions maps each p+ node's name to its waveform on the same time points.
    """
    well = measure._vector(well, "well", 2)
    if not diffusions:
        raise ValueError("no p+ diffusion given")
    worst = None
    for name, wave in diffusions.items():
        wave = measure._vector(wave, name, 2)
        if wave.size != well.size:
            raise ValueError(f"{name} has {wave.size} points but the well has {well.size}")
        value = float(np.max(wave - well))
        worst = value if worst is None else max(worst, value)
    return worst


# HELD LEVELS

def held_level(t, vdiff, stop, tail=2e-9):
    """Mean frequency over the tail before stop, and how far a straight line through its cycles moves over it.

    Both are in Hz. The move tells whether the level has settled.
    """
    t, vdiff = measure._waveform(t, vdiff)
    if tail <= 0 or not t[0] <= stop - tail or stop > t[-1] + 1e-15:
        raise ValueError(f"the run from {t[0]} to {t[-1]} s does not hold {tail} s before {stop} s")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= stop - tail) & (edges <= stop)]
    if edges.size < 8:
        raise ValueError(f"{edges.size} rising zero crossings in the {tail} s before {stop} s, the oscillator did not run")
    middle = 0.5 * (edges[1:] + edges[:-1])
    slope = np.polyfit(middle - middle.mean(), 1.0 / np.diff(edges), 1)[0]
    return (edges.size - 1) / (edges[-1] - edges[0]), float(slope * tail)


def control_between(points, target, reach=0.15):
    """Control voltage at which straight lines through held (vctrl, frequency) points meet the target.

    Past the end points the end chord is followed for at most reach volts.
    """
    points = sorted(points)
    if len(points) < 2:
        raise ValueError(f"{len(points)} held points, at least two are needed")
    vctrl, freq = _curve([volts for volts, _ in points], [hertz for _, hertz in points])
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the held frequencies do not rise with vctrl")
    if target < freq[0]:
        pair = 0
    elif target > freq[-1]:
        pair = vctrl.size - 2
    else:
        pair = min(int(np.searchsorted(freq, target, side="right")) - 1, vctrl.size - 2)
    slope = (freq[pair + 1] - freq[pair]) / (vctrl[pair + 1] - vctrl[pair])
    volts = float(vctrl[pair] + (target - freq[pair]) / slope)
    if not vctrl[0] - reach <= volts <= vctrl[-1] + reach:
        raise ValueError(f"{target / 1e9:.4f} GHz lies at {volts:.3f} V, over {reach} V past the held "
                         f"{vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    return volts


def held_drift(held, reference=27.0):
    """Worst control-voltage drift at a held frequency in V/C, with the band, level and temperature of it.

    held maps each temperature to a map of band to settled (vctrl, frequency) points. Each point at the
    reference temperature gives a target frequency, which every other temperature's points of that band
    must reach.
    """
    if reference not in held:
        raise ValueError(f"no held levels at the reference {reference} C")
    others = [temperature for temperature in held if temperature != reference]
    if not others:
        raise ValueError("held levels at the reference temperature alone")
    worst = None
    for band, points in sorted(held[reference].items()):
        if not points:
            raise ValueError(f"band {band} has no settled level at {reference} C")
        for volts, target in points:
            for temperature in others:
                if band not in held[temperature]:
                    raise ValueError(f"band {band} was not held at {temperature} C")
                moved = control_between(held[temperature][band], target) - volts
                drift = abs(moved) / abs(temperature - reference)
                if worst is None or drift > worst[0]:
                    worst = (drift, band, volts, temperature)
    if worst is None:
        raise ValueError("no band was held")
    return worst
