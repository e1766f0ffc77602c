#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   Stock OpenROAD flow of the wake sequencer, timed and checked
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import cpu_seconds  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "ihp-sg13g2/wake_sequencer/base"
LIBRARIES = {
    "setup": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "hold": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run(command, log, timeout, **options):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout, **options)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{Path(command[0]).name} did not finish: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def needed(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    return path


def one_value(text, name, source):
    values = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed {len(values)} lines of {name}, expected one")
    return float(values[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        flow_home = Path(os.environ["FLOW_HOME"])
        libraries = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    except KeyError as error:
        raise BenchError(f"{error} is not set") from None
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # ----------------------------------------------------------------------------
    # Flow
    # ----------------------------------------------------------------------------
    # Everything the flow writes stays under WORK_HOME, in the run folder.
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", "finish"],
        folder / "flow.log", FLOW_TIMEOUT_S, cwd=work)
    wall = time.monotonic() - start
    cpu = cpu_seconds()
    results = work / "results" / DESIGN
    needed(results / "6_final.odb")
    needed(results / "6_final.spef")
    drc_report = needed(work / "reports" / DESIGN / "5_route_drc.rpt")

    # ----------------------------------------------------------------------------
    # Timing, one library a session
    # ----------------------------------------------------------------------------
    slack = {}
    antennas = None
    for check, library in LIBRARIES.items():
        environment = dict(os.environ, SEQUENCER_LIB=str(needed(libraries / library)),
                           SEQUENCER_RESULTS=str(results), SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                           SEQUENCER_CHECK=check)
        log = folder / f"timing_{check}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                   log, TIMING_TIMEOUT_S, cwd=folder, env=environment)
        if not re.search(r"^Found 0 unannotated drivers\.$", text, re.MULTILINE):
            raise BenchError(f"some drivers carry no extracted parasitics, see {log}")
        slack[check] = one_value(text, "worst_slack_ns", log.name)
        if abs(slack[check]) > 1e3:
            raise BenchError(f"no constrained path for {check}, see {log}")
        if check == "setup":
            antennas = int(one_value(text, "antenna_nets", log.name))

    # The detailed router lists each violation it leaves, and nothing when clean.
    routing = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))

    print(f"* flow: {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"* routing violations {routing}, antenna nets {antennas}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"violations = {routing + antennas}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
