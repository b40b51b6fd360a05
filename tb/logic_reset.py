#!/usr/bin/env python3
"""Icarus reset test of pll_ctrl"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic" / "icarus"
SOURCES = [ROOT / "tb" / "pll_ctrl_reset_tb.sv", ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "pll_ctrl_count.sv"]
TABLE = ROOT / "rtl" / "pll_ctrl_table.svh"


class ResetTestError(RuntimeError):
    """The reset test could not run or gave no figure."""


def run():
    """Compile and run the test. Returns the number of unknown output bits."""
    BUILD.mkdir(parents=True, exist_ok=True)
    if not TABLE.is_file():
        raise ResetTestError(f"{TABLE.relative_to(ROOT)} is missing; write it with `make table`")

    # Compile against the table in rtl/
    image = BUILD / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)]
    command += [str(path) for path in SOURCES]
    print(f"reset test: compiling with iverilog into {image.relative_to(ROOT)}", flush=True)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"iverilog did not run: {error}") from error
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Run and read the figure
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"vvp did not run: {error}") from error
    for line in result.stdout.splitlines():
        if not line.startswith("reset_unknowns") and "$finish" not in line:
            print(line, flush=True)
    found = re.search(r"^reset_unknowns = (\d+)$", result.stdout, flags=re.M)
    if result.returncode != 0 or not found:
        raise ResetTestError(f"vvp gave no reset_unknowns (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return int(found.group(1))


def main():
    try:
        unknowns = run()
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 1 if unknowns else 0


if __name__ == "__main__":
    sys.exit(main())
