import re

WIDTH = 20  # cfg_ack, cfg_rdata, ldo_en, vco_en, cp_en, preset, win_sel, band, lock, flag
CHECKS = {
    "driven": ["in_reset", "release", "run", "read"],
    "x_inputs": ["in_reset", "release", "run"],
    "request_held": ["in_reset", "release", "run"],
    "request_edge1": ["in_reset", "release", "run"],
    "request_edge2": ["in_reset", "release", "run"],
    "request_edge3": ["in_reset", "release", "run"],
    "request_edge4": ["in_reset", "release", "run"],
    "sticky_clear": ["in_reset", "release", "run"],
}

# The request runs carry a write of 0x84 (enable 0) through reset. A request that reaches the logic
# before it has synchronised one must be acknowledged without the write; a later one is served and
# turns the PLL off. Each gives cfg_ack, cfg_rdata and ldo_en at the run checkpoint.
WRITE = 0x84
SERVED = {"request_held": False, "request_edge1": False, "request_edge2": False,
          "request_edge3": True, "request_edge4": True}

LINE = re.compile(r"^check (\w+) ([01xzXZ]+)$")


def parse(text, scenario):
    """Output vectors of one testbench run, by checkpoint name.

    Every line must be a check line or the closing 'done', every expected checkpoint must
    appear exactly once, and 'done' must come last.
    """
    expected = [f"{scenario}_{name}" for name in CHECKS[scenario]]
    vectors = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise ValueError(f"line {number} after done: {line!r}")
        if line == "done":
            done = True
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line {number}: {line!r}")
        name, bits = match.groups()
        if name not in expected:
            raise ValueError(f"unexpected checkpoint {name}")
        if name in vectors:
            raise ValueError(f"checkpoint {name} printed twice")
        if len(bits) != WIDTH:
            raise ValueError(f"checkpoint {name} has {len(bits)} bits, not {WIDTH}")
        vectors[name] = bits
    missing = [name for name in expected if name not in vectors]
    if missing:
        raise ValueError(f"no checkpoint {', '.join(missing)}")
    if not done:
        raise ValueError("the testbench did not finish")
    return vectors


def unknown_bits(vectors):
    """Output bits that are X or Z, summed over the checkpoints."""
    return sum(sum(bit in "xzXZ" for bit in bits) for bits in vectors.values())


CELL_COUNT = re.compile(r"^\s*(\d+)\s+cells\s*$", re.M)


def synth_cells(log):
    """Cell count of the last statistics in a Yosys log."""
    counts = CELL_COUNT.findall(log)
    if not counts:
        raise ValueError("no cell count in the Yosys log")
    return int(counts[-1])


def latches(log):
    """Latch cells left in the last statistics of a Yosys log."""
    section = log.rsplit("Printing statistics", 1)[-1]
    return sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_?\w*DLATCH\w*", section, re.M))


def handshake_misses(vectors, scenario):
    """Failed handshake checks of a request run, or of the clear run, at its run checkpoint, as sentences."""
    if scenario == "sticky_clear":
        bits = vectors[f"{scenario}_run"]
        if any(bit in "xzXZ" for bit in bits[:9]):
            return [f"{scenario}: cfg_ack or cfg_rdata unknown ({bits[:9]})"]
        if bits[0] != "1" or not int(bits[1:9], 2) & 0x02:
            return [f"{scenario}: a loss in the cycle of a clear left the sticky bit clear "
                    f"(cfg_ack {bits[0]}, status {int(bits[1:9], 2):#04x})"]
        return []
    if scenario not in SERVED:
        return []
    bits = vectors[f"{scenario}_run"]
    if any(bit in "xzXZ" for bit in bits[:10]):
        return [f"{scenario}: cfg_ack, cfg_rdata or ldo_en unknown ({bits[:10]})"]
    ack, rdata, ldo_en = int(bits[0]), int(bits[1:9], 2), int(bits[9])
    request = 1 if scenario == "request_held" else 0
    misses = []
    if ack != request:
        misses.append(f"{scenario}: cfg_ack {ack} left unequal to cfg_req {request}")
    if SERVED[scenario]:
        if rdata != WRITE or ldo_en:
            misses.append(f"{scenario}: the request was not served (cfg_rdata {rdata:#04x}, ldo_en {ldo_en})")
    elif rdata != 0 or not ldo_en:
        misses.append(f"{scenario}: a request made before the logic could see it was served "
                      f"(cfg_rdata {rdata:#04x}, ldo_en {ldo_en})")
    return misses
