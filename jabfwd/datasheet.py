"""doc/datasheet.md from the last signoff run's spec tables, the pending list, the recorded sweeps and the notes."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["jabfwd", "pfd", "cp"]
CORNERS = ["tt", "slow", "fast"]
PLOTS = [("Tuning curves at tt", "tuning_tt.png"), ("Lock transient at tt", "lock_tt.png"),
         ("Phase noise by source at tt", "phase_noise_tt.png"), ("Detector layout", "pfd_layout.png"),
         ("Pump layout", "cp_layout.png")]


class DatasheetError(Exception):
    pass


# INPUTS

def spec_rows(config, root=ROOT):
    """Every [[spec]] row of a configuration and the files it includes: name to (figure, bench, about, bounds)."""
    rows = {}
    path = root / "signoff" / f"{config}.toml"
    todo = [path]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo.append(root / data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = (row["figure"], row["figure"].split(".")[0], row.get("about", row["name"]),
                                 (row.get("min"), row.get("max")))
    return rows


def read_values(path):
    """values.csv as (row, where) to (value, unit, netlist)."""
    if not path.exists():
        raise DatasheetError(f"no {path}: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} of {line['row']}")
            values[(line["row"], line["where"])] = (value, line["unit"], line["netlist"])
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_table(path):
    """table.md as about to (limit, unit, status)."""
    if not path.exists():
        raise DatasheetError(f"no {path}: run signoff first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise DatasheetError(f"{path}: not a signoff spec table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        table[cells[0]] = (cells[1], cells[3], cells[7])
    return table


def markdown_table(path, heading):
    """The first table under a heading of a markdown file, as its lines."""
    text = path.read_text()
    match = re.search(rf"^#+ {re.escape(heading)}\n(.*?)(?=^#+ |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path}: no section {heading!r}")
    lines = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table under {heading!r}")
    first = match.group(1).splitlines().index(lines[0])
    return match.group(1).splitlines()[first:first + len(lines)]


def pending_rows(path):
    """Keys and reasons of the pending list, by section."""
    sections, current = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("# "):
            current = line[2:].strip()
            sections[current] = []
        elif line.strip():
            key, _, reason = line.partition(" ")
            if current is None or not reason.strip():
                raise DatasheetError(f"{path}: unreadable line {line!r}")
            sections[current].append((key, reason.strip()))
    return sections


# ROWS

DRAWN_NOTE = {"jabfwd": "schematic, pfd and cp extracted"}   # configurations whose benches simulate drawn blocks


def run_kind(bench, netlist, config=""):
    if bench == "model":
        return "model"
    if bench == "loop":
        return "split loop"
    if bench in ("logic", "logic_busy", "reset", "flow"):
        return "logic"
    if netlist == "layout":
        return "extracted"
    return DRAWN_NOTE.get(config, "schematic")


def worst(values, low, high):
    """The value nearest to failing: the largest against a maximum, the least against a minimum, and against both
    the one farthest from their middle."""
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is None:
        raise DatasheetError("a row with no bound")
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def row_lines(config, root, build):
    folder = build / config / "spec"
    values = read_values(folder / "values.csv")
    table = read_table(folder / "table.md")
    figures = spec_rows(config, root)
    names = list(dict.fromkeys(row for row, _ in values))
    lines = []
    for name in names:
        if name not in figures:
            raise DatasheetError(f"{config}: row {name} is in the run but not in the configuration")
        _, bench, about, bounds = figures[name]
        if about not in table:
            raise DatasheetError(f"{folder}: row {name} is not in table.md")
        limit, unit, status = table[about]
        samples, cells, other, kinds = {}, {}, [], set()
        for (row, where), (value, _, netlist) in values.items():
            if row != name:
                continue
            kinds.add(run_kind(bench, netlist, config))
            corner, _, rest = where.partition(" ")
            corner, rest = corner.rstrip(","), rest.strip()
            if corner in CORNERS and (not rest or rest.startswith("sample ")):
                samples.setdefault(corner, []).append(value)
            elif corner in CORNERS and where.startswith(f"{corner},"):
                cells[corner] = f"{number(value)} ({rest})"
            else:
                other.append(f"{number(value)} at {where}")
        for corner, found in samples.items():
            cells[corner] = number(worst(found, *bounds))
            if len(found) > 1:
                cells[corner] += f" (worst of {len(found)} samples)"
        corner_cells = [cells.get(corner, "") for corner in CORNERS]
        source = ", ".join([bench] + sorted(kinds - {bench}))   # the model and logic benches name their own kind
        lines.append(f"| {about.replace('|', chr(92) + '|')} | {limit} {unit}".rstrip() + f" | {' | '.join(corner_cells)} | {'; '.join(other)} | "
                     f"{source} | {status} |")
    return lines


# DOCUMENT

def build(root=ROOT, build_folder=None, run_name=""):
    build_folder = build_folder or root / "build" / "signoff"
    out = ["# jabfwd datasheet", "",
           "Generated by `make datasheet` (jabfwd/datasheet.py) from the last signoff run's spec tables, "
           "signoff/pending, doc/sweeps.md and the port and register tables of the README and the logic notes; "
           "edit those, not this file.", ""]
    if run_name:
        out += [f"The figures are those of {run_name}.", ""]
    out += ["jabfwd is an 8 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 (sg13_lv devices, "
            "1.2 V ±5 %, -40 to 125 °C). It makes the forwarded clock of a die-to-die link from a 240 to 250 MHz "
            "reference, dividing by 32. Its detector has no dead zone and its pump keeps up and down currents "
            "matched from 0.2 to 0.9 V, so one capacitor band holds lock across temperature.", "",
            "## Ports", ""]
    out += markdown_table(root / "README.md", "Ports")
    out += ["", "## Logic ports", ""]
    out += markdown_table(root / "doc" / "notes" / "logic.md", "Control logic (jabfwd_ctrl)")
    out += ["", "## Registers", ""]
    out += markdown_table(root / "doc" / "notes" / "logic.md", "Registers")
    out += ["", "## Specification", "",
            "Each row with its limit, its figure at each corner (slow and fast are the corners of process, supply "
            "and temperature that signoff sets), other places it was run, the bench and the netlist behind it, "
            "and signoff's status. A row missed is listed again under Not met.", "",
            "| row | limit | tt | slow | fast | other | bench, run | status |",
            "|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        out += row_lines(config, root, build_folder)
    pending = pending_rows(root / "signoff" / "pending")
    out += ["", "## Not met", "", "Rows and parts of the specification not met or not built yet, as signoff/pending "
            "lists them with their figures and reasons.", ""]
    for section, rows in pending.items():
        out += [f"### {section}", "", "| key | figure and reason |", "|---|---|"]
        out += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in rows]
        out.append("")
    sweeps = root / "doc" / "sweeps.md"
    out += ["## Sweeps", ""]
    if sweeps.exists():
        out += ["The longer runs outside CI, as doc/sweeps.md records them.", ""]
        out += [line for line in sweeps.read_text().splitlines() if line.startswith("|")]
    else:
        out += ["No sweep has been recorded (`make sweeps`)."]
    out += ["", "## Plots", ""]
    for title, name in PLOTS:
        if not (root / "doc" / name).exists():
            raise DatasheetError(f"no plot doc/{name}")
        out += [f"### {title}", "", f"![{title}]({name})", ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last signoff run")
    parser.add_argument("--build", type=Path, help="signoff's output folder (build/signoff)")
    parser.add_argument("--run", default="", help="the run the figures come from, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = build(ROOT, options.build, options.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
