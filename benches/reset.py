#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jabfwd import reset  # noqa: E402
from jabfwd.bench import cpu_seconds  # noqa: E402

RTL = ROOT / "rtl" / "jabfwd_ctrl.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "jabfwd_ctrl_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def tool(folder, name, command):
    """Run a tool in folder, keep its log and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: {command[0]} timed out")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exit {result.returncode} (see {name}.log)")
    return result.stdout, log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    for path in (RTL, TESTBENCH):
        if not path.is_file():
            raise BenchError(f"no file {path}")

    # FOUR-STATE SIMULATION
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    tool(folder, "iverilog", ["iverilog", "-g2012", "-o", image.name, str(RTL), str(TESTBENCH)])
    if not image.is_file():
        raise BenchError("iverilog wrote no image")
    unknown = 0
    misses = []
    for scenario in reset.CHECKS:
        output, _ = tool(folder, f"vvp_{scenario}", ["vvp", "-n", image.name, f"+scenario={scenario}"])
        try:
            vectors = reset.parse(output, scenario)
        except ValueError as error:
            raise BenchError(f"{scenario}: {error} (see vvp_{scenario}.log)")
        count = reset.unknown_bits(vectors)
        print(f"{scenario}_unknown_outputs = {count}")
        unknown += count
        misses += reset.handshake_misses(vectors, scenario)
    for miss in misses:
        print(f"handshake miss: {miss}")
    print(f"handshake_failures = {len(misses)}")

    # SYNTHESIS
    script = f"read_slang {RTL}; synth -top jabfwd_ctrl"
    _, log = tool(folder, "yosys", ["yosys", "-p", script])
    if "ERROR" in log:
        raise BenchError("yosys reported an error (see yosys.log)")
    try:
        cells = reset.synth_cells(log)
        latches = reset.latches(log)
    except ValueError as error:
        raise BenchError(f"yosys: {error}")
    if latches:
        raise BenchError(f"yosys inferred {latches} latches (see yosys.log)")

    print(f"synth_cells = {cells}")
    print(f"unknown_outputs = {unknown}")
    if misses:
        raise BenchError(f"{len(misses)} handshake checks failed after reset")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except BenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
