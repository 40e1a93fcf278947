#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jabfwd import flow  # noqa: E402
from jabfwd.bench import BenchError, cpu_seconds  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "jabfwd_ctrl" / "base"


def read(path):
    if not path.is_file():
        raise BenchError(f"no report {path}")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
    folder.mkdir(parents=True, exist_ok=True)
    work = Path(os.environ.get("JABFWD_FLOW_DIR") or ROOT / "build" / "flow")

    # FLOW
    log = folder / "flow.log"
    with log.open("w") as output:
        try:
            result = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, JABFWD_FLOW_DIR=str(work)))
        except OSError as error:
            raise BenchError(f"{SCRIPT} did not start: {error}")
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with exit {result.returncode} (see {log})")

    # FINAL REPORTS
    try:
        figures = flow.worst_slacks(read(work / "reports" / DESIGN / "6_finish_corners.rpt"))
        route = read(work / "logs" / DESIGN / "5_2_route.log")
        figures["drc_violations"] = flow.drc_violations(route)
        figures["antenna_violations"] = flow.antenna_violations(route)
    except ValueError as error:
        raise BenchError(str(error))

    for corner in flow.CORNERS:
        for check in flow.CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
