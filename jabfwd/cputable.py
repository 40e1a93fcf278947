import argparse
import json
import math
import re
import sys
from pathlib import Path

VALUE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class TableError(Exception):
    pass


def figures(text):
    """The CPU figures a bench printed: cpu_s, critical_cpu_s and each part's *_cpu_s, the last of each name."""
    found = {}
    for name, value in VALUE.findall(text):
        if name == "cpu_s" or name.endswith("_cpu_s"):
            try:
                number = float(value)
            except ValueError:
                raise TableError(f"{name} = {value} is not a number") from None
            if not math.isfinite(number) or number < 0:
                raise TableError(f"{name} = {value} is not a CPU time")
            found[name] = number
    return found


def bench_run(folder):
    """CPU, critical path and wall seconds of one bench run folder of signoff's.

    A bench that runs its parts side by side prints critical_cpu_s, the CPU of its longest chain of runs; for
    any other bench that is its whole CPU. signoff writes command.log.cmd as the command starts, and the log
    last as it ends, so their times give the wall.
    """
    log, started = folder / "command.log", folder / "command.log.cmd"
    if not log.is_file() or not started.is_file():
        raise TableError(f"{folder} has no command.log and command.log.cmd")
    printed = figures(log.read_text(errors="replace"))
    if "cpu_s" not in printed:
        raise TableError(f"{log} prints no cpu_s")
    parts = {name[:-6]: value for name, value in printed.items()
             if name not in ("cpu_s", "critical_cpu_s")}
    return {"cpu": printed["cpu_s"], "critical": printed.get("critical_cpu_s", printed["cpu_s"]),
            "wall": max(log.stat().st_mtime - started.stat().st_mtime, 0.0), "parts": parts}


def read_report(root):
    path = root / "report.json"
    if not path.is_file():
        raise TableError(f"no {path}; signoff run did not finish")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        return {name: float(checks[name]["seconds"]) for name in checks}, report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not signoff's report ({error!r})") from None


def collect(root):
    """Rows of (stage, bench, corner) with their runs added up, spec check first and then each fault."""
    stages = [("spec", root / "spec")]
    stages += [(f"fault {folder.name}", folder / "run/spec") for folder in sorted((root / "faults").glob("*"))
               if (folder / "run/spec").is_dir()]
    rows = {}
    for stage, spec in stages:
        if not spec.is_dir():
            raise TableError(f"no {spec}")
        for log in sorted(spec.glob("*/*/command.log")):
            folder = log.parent
            run = bench_run(folder)
            corner = folder.name.split("_")[0]
            row = rows.setdefault((stage, folder.parent.name, corner),
                                  {"runs": 0, "cpu": 0.0, "critical": 0.0, "wall": 0.0, "parts": {}})
            row["runs"] += 1
            row["cpu"] += run["cpu"]
            row["critical"] = max(row["critical"], run["critical"])
            row["wall"] = max(row["wall"], run["wall"])
            for name, value in run["parts"].items():
                row["parts"][name] = row["parts"].get(name, 0.0) + value
    if not any(stage == "spec" for stage, _, _ in rows):
        raise TableError(f"no bench run under {root / 'spec'}")
    return rows


def summary(rows):
    """Total CPU, and the critical path: the longest run of the spec check, then the longest of the faults,
    which start once the spec check has ended."""
    total = sum(row["cpu"] for row in rows.values())
    spec = max((row["critical"], key) for key, row in rows.items() if key[0] == "spec")
    faults = max(((row["critical"], key) for key, row in rows.items() if key[0] != "spec"), default=(0.0, None))
    return total, spec, faults


def table(root):
    root = Path(root)
    seconds, verdict = read_report(root)
    rows = collect(root)
    total, spec, faults = summary(rows)
    lines = [f"CPU of the benches in {root} (signoff: {verdict})", "",
             "| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | parts (CPU s) |",
             "|---|---|---|---|---|---|---|---|"]
    for (stage, bench, corner), row in rows.items():
        parts = ", ".join(f"{name} {value:.0f}" for name, value in row["parts"].items())
        lines.append(f"| {stage} | {bench} | {corner} | {row['runs']} | {row['cpu']:.0f} | {row['critical']:.0f} "
                     f"| {row['wall']:.0f} | {parts} |")
    path = spec[0] + faults[0]
    longest = f"{spec[1][1]} at {spec[1][2]}" + (f", then {faults[1][0]} ({faults[1][1]} at {faults[1][2]})"
                                                 if faults[1] else "")
    lines += ["", f"total CPU: {total:.0f} s",
              f"critical path: {path:.0f} s of CPU ({longest})",
              "check walls: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items())]
    return "\n".join(lines), total, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU table of a signoff run's benches")
    parser.add_argument("folder", nargs="?", default="build/signoff/jabfwd")
    args = parser.parse_args(argv)
    try:
        text, _, _ = table(args.folder)
    except (TableError, OSError) as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
