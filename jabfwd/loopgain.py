import re

import numpy as np

SIDES = ("p", "n")


# NETLIST CUT

def _logical_lines(block):
    """The block's cards with continuation lines joined."""
    lines = []
    for line in block.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes(tokens):
    """Node tokens of an instance card: those between the name and the model, before any parameter."""
    names = []
    for token in tokens[1:]:
        if "=" in token:
            break
        names.append(token)
    return names[:-1]


def cut_net(net):
    return f"cut_{net}"


def cut(block, pins, name):
    """A copy of a subcircuit named name whose sensing pins are moved off the tank onto cut nets.

    pins maps each tank net (a port of the subcircuit, tp or tn) to the (instance, node position) pairs that
    sense it, with position 1 for the first node. Each listed pin moves to cut_NET, and every cut net is added
    to the copy's ports after the others.
    """
    lines = _logical_lines(block)
    header = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.subckt\s", line)]
    if len(header) != 1:
        raise ValueError(f"the block has {len(header)} .subckt lines, not one")
    head = lines[header[0]].split()
    ports = [port.lower() for port in head[2:] if "=" not in port]
    if not pins:
        raise ValueError("no sensing pins are listed")

    cards = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and index != header[0]:
            key = tokens[0].lower()
            if key in cards:
                raise ValueError(f"instance {tokens[0]} appears twice")
            cards[key] = index
    used = {node.lower() for index in cards.values() for node in _nodes(lines[index].split())}

    seen = set()
    for net, listed in pins.items():
        net = net.lower()
        if net not in ports:
            raise ValueError(f"{net} is not a port of {head[1]}")
        if cut_net(net) in used or cut_net(net) in ports:
            raise ValueError(f"{head[1]} already has a net {cut_net(net)}")
        if not listed:
            raise ValueError(f"no sensing pin is listed on {net}")
        for instance, position in listed:
            key = instance.lower()
            if (key, position) in seen:
                raise ValueError(f"pin {position} of {instance} is listed twice")
            seen.add((key, position))
            if key not in cards:
                raise ValueError(f"{head[1]} has no instance {instance}")
            tokens = lines[cards[key]].split()
            nodes = _nodes(tokens)
            if isinstance(position, bool) or not isinstance(position, int) or not 1 <= position <= len(nodes):
                raise ValueError(f"{instance} has nodes 1 to {len(nodes)}, not {position!r}")
            if tokens[position].lower() != net:
                raise ValueError(f"pin {position} of {instance} is on {tokens[position]}, not on {net}")
            tokens[position] = cut_net(net)
            lines[cards[key]] = " ".join(tokens)

    lines[header[0]] = " ".join([head[0], name, *head[2:], *(cut_net(net.lower()) for net in pins)])
    return "\n".join(lines) + "\n"


# PROBES

def probe(label, tanks, cuts, injection):
    """Injection sources at the two cuts of one copy, driven in antiphase so that only the differential mode
    is excited.

    A 0 V source runs from each cut net (positive) to its tank net and carries the voltage injection, and a
    current source drives the cut net for the current injection.
    """
    if injection not in ("voltage", "current"):
        raise ValueError(f"injection is voltage or current, not {injection!r}")
    if len(tanks) != 2 or len(cuts) != 2:
        raise ValueError("a probe needs one tank net and one cut net on each side")
    voltage, current = (1, 0) if injection == "voltage" else (0, 1)
    lines = []
    for side, tank, net, phase in zip(SIDES, tanks, cuts, (0, 180)):
        lines.append(f"Vinj_{label}_{side} {net} {tank} DC 0 AC {voltage} {phase}")
        if current:
            lines.append(f"Iinj_{label}_{side} 0 {net} DC 0 AC {current} {phase}")
    return lines


def probe_vectors(label, cuts):
    """The vectors of one copy's probe that loop_gain reads, positive side first."""
    voltages = [f"v({net})" for net in cuts]
    currents = [f"i(vinj_{label}_{side})" for side in SIDES]
    return voltages, currents


# LOOP GAIN

def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size < 1:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a value that is not finite")
    return array


def differential(positive, negative):
    """Half the difference of the two sides, the differential half-circuit's share of an antiphase drive."""
    positive, negative = _complex(positive, "positive"), _complex(negative, "negative")
    if positive.shape != negative.shape:
        raise ValueError(f"the sides have {positive.size} and {negative.size} points")
    return (positive - negative) / 2


def loop_gain(voltage_v, voltage_i, current_v, current_i):
    """Loop transmission by Tian's double injection, equal to 1 at the oscillator's balance.

    voltage_v and voltage_i are the cut net's voltage and the series source's current (from the cut net to the
    tank) with 1 V injected, current_v and current_i the same with 1 A injected into the cut net. With the
    circuit's admittances at the break (port 1 the tank, port 2 the cut net) this is -(Y12 + Y21) / (Y11 + Y22).
    """
    arrays = [_complex(values, name) for values, name in
              ((voltage_v, "voltage_v"), (voltage_i, "voltage_i"), (current_v, "current_v"), (current_i, "current_i"))]
    if len({array.shape for array in arrays}) != 1:
        raise ValueError("the four probe vectors differ in length")
    voltage_v, voltage_i, current_v, current_i = arrays
    inner = 2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i
    if np.any(np.abs(inner) < 1e-12) or np.any(np.abs(inner - 1) < 1e-12):
        raise ValueError("the probe runs give no finite loop gain (a source or the cut is shorted)")
    return 1 / (1 - 1 / inner)


def zero_phase(freq, gain, low, high):
    """Frequency and magnitude where the phase of gain falls through 0, the only crossing in low to high.

    Both are interpolated linearly between the points around the crossing. No crossing, more than one, or one
    that rises raises ValueError.
    """
    freq = np.asarray(freq, dtype=float)
    gain = _complex(gain, "gain")
    if freq.ndim != 1 or freq.size != gain.size:
        raise ValueError(f"freq has {freq.size} points but gain has {gain.size}")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be finite and strictly increasing")
    # ngspice's sweep may end a rounding short of its stop frequency
    if not low < high or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"the data {freq[0]:.4g} to {freq[-1]:.4g} Hz do not cover {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    freq, gain = freq[inside], gain[inside]

    # A sign change of the imaginary part with a positive real part is a zero crossing, the wrap at 180 is not
    above = gain.imag > 0
    before, after = gain.imag[:-1], gain.imag[1:]
    change = np.nonzero((above[:-1] != above[1:]) & (gain.real[:-1] > 0) & (gain.real[1:] > 0))[0]
    if change.size == 0:
        raise ValueError(f"the phase does not cross 0 between {low:.4g} and {high:.4g} Hz")
    if change.size > 1:
        places = ", ".join(f"{freq[index]:.4g}" for index in change)
        raise ValueError(f"the phase crosses 0 {change.size} times between {low:.4g} and {high:.4g} Hz (at {places})")
    index = change[0]
    if not above[index]:
        raise ValueError(f"the phase rises through 0 at {freq[index]:.4g} Hz")
    fraction = before[index] / (before[index] - after[index])
    where = freq[index] + fraction * (freq[index + 1] - freq[index])
    size = np.abs(gain[index]) + fraction * (np.abs(gain[index + 1]) - np.abs(gain[index]))
    return float(where), float(size)


def from_runs(data, voltage, current):
    """Loop gain from a wrdata table of two probed copies, voltage and current, each a (label, cut nets) pair."""
    halves = []
    for label, cuts in (voltage, current):
        for names in probe_vectors(label, cuts):
            missing = [name for name in names if name not in data]
            if missing:
                raise KeyError(f"the table has no {', '.join(missing)}")
            halves.append(differential(data[names[0]], data[names[1]]))
    return loop_gain(*halves)
