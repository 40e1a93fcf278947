import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

RULE = "=" * 74
GROUP_LINE = re.compile(r"^(\S(?:.*\S)?)\s+(-?\d+(?:\.\d+)?)$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")


def sections(text):
    """Report sections by title, from ORFS's '=== / title / ---' blocks."""
    found = {}
    blocks = text.split(RULE)
    for block in blocks[1:]:
        lines = block.strip("\n").splitlines()
        if len(lines) < 2 or not lines[1].startswith("-" * 20):
            raise ValueError(f"section without a title rule: {lines[:2]!r}")
        title = lines[0].strip()
        if title in found:
            raise ValueError(f"section {title!r} appears twice")
        found[title] = "\n".join(lines[2:])
    return found


def group_slacks(body, title):
    """Slack of each path group in an OpenSTA 'report_checks -format slack_only' table."""
    slacks = {}
    header = False
    for line in body.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"}:
            continue
        if re.fullmatch(r"Group\s+Slack", line):
            header = True
            continue
        match = GROUP_LINE.match(line)
        if not header or not match:
            raise ValueError(f"{title}: unparsed line {line!r}")
        group, slack = match.groups()
        if group in slacks:
            raise ValueError(f"{title}: group {group!r} listed twice")
        slacks[group] = float(slack)
    if not slacks:
        raise ValueError(f"{title}: no path group")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack at each corner, in ns, from 6_finish_corners.rpt."""
    found = sections(text)
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            title = f"finish {corner} {check}"
            if title not in found:
                raise ValueError(f"no section {title!r}")
            figures[f"{check}_slack_{corner}_ns"] = min(group_slacks(found[title], title).values())
    return figures


def tagged_lines(log, tag, pattern):
    """Matches of pattern on every line that carries tag; any other such line fails."""
    found = []
    for line in log.splitlines():
        if tag not in line:
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed line {line.strip()!r}")
        found.append(match.groups())
    return found


def drc_violations(log):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = tagged_lines(log, "DRT-0199", DRC_COUNT)
    if not counts:
        raise ValueError("no violation count in the detailed route log")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ValueError("the detailed router did not finish")
    return int(counts[-1][0])


def antenna_violations(log):
    """Net and pin antenna violations of the last check_antennas in the detailed route log."""
    found = tagged_lines(log, "[INFO ANT-", ANTENNA_COUNT)
    if len(found) < 2 or sorted(kind for _, kind in found[-2:]) != ["net", "pin"]:
        raise ValueError("no net and pin antenna counts in the detailed route log")
    return sum(int(count) for count, _ in found[-2:])
