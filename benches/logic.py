#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Icarus bench and reset test of the wake sequencer
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import cpu_seconds  # noqa: E402

BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "wake_sequencer.sv"

# The benches come first, so the RTL takes their timescale.
TOPS = {
    "logic_tb": [BENCH / "logic_tb.sv", BENCH / "bias_reference.sv", RTL],
    "reset_tb": [BENCH / "reset_tb.sv", RTL],
}

# figures each top must print, and the count that shows it ran
FIGURES = {
    "logic_tb": ("failures", "checks"),
    "reset_tb": ("unknown_outputs", "reset_samples"),
}

TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figures(text, names, top):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{top} printed {len(values)} lines of {name}, expected one")
        found[name] = int(values[0])
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("the bench runs under signoff, which sets SIGNOFF_DIR") from None
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, sources in TOPS.items():
        image = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources],
            folder / f"{top}.iverilog.log")
        output = run(["vvp", "-n", str(image)], folder / f"{top}.log")

        # failure and note lines of the testbench
        for line in output.splitlines():
            if line.startswith(("FAIL", "*")):
                print(line if line.startswith("*") else f"* {line}")
        results[top] = figures(output, FIGURES[top], top)

    # A run that checked nothing has measured nothing.
    for top, (_, count) in FIGURES.items():
        if results[top][count] == 0:
            raise BenchError(f"{top} ran no checks")

    print(f"checks = {results['logic_tb']['checks']}")
    print(f"failures = {results['logic_tb']['failures']}")
    print(f"reset_samples = {results['reset_tb']['reset_samples']}")
    print(f"unknown_outputs = {results['reset_tb']['unknown_outputs']}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
