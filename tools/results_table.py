#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py   Results, span and run-time tables of sign-off runs
# ----------------------------------------------------------------------------
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def table(values, *configurations):
    specs = [spec for path in configurations for spec in tomllib.loads(Path(path).read_text()).get("spec", [])]
    rows = list(csv.DictReader(open(values)))
    lines = ["| Row | Figure | Limit | Worst | Corner | Status |", "|---|---|---|---|---|---|"]
    for spec in specs:
        unit = spec.get("unit", "")
        bound = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
        limit = f"{bound} {unit}".strip()
        found = [(float(row["value"]), row["where"]) for row in rows
                 if row["row"] == spec["name"] and row["value"] not in ("", "nan")]
        if not found:
            lines.append(f"| {spec['name']} | {spec['figure']} | {limit} | none | | open, no bench yet |")
            continue
        worst = max(found) if "max" in spec else min(found)
        met = worst[0] <= spec["max"] if "max" in spec else worst[0] >= spec["min"]
        status = ("met" if met else "not met") + (", stretch" if spec.get("stretch") else "")
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit} | {worst[0]:g} | {worst[1]} | {status} |")
    return "\n".join(lines)


def figures(log):
    """Figures a bench printed as 'name = number' in its log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def spans(*runs):
    """Highest and lowest code centre of every tune run, corners and samples alike.

    A corner that an earlier run already gave is not repeated.
    """
    lines = ["| Corner | Lowest centre (GHz) | Highest centre (GHz) | Largest in-band step (MHz) |",
             "|---|---|---|---|"]
    seen = set()
    for run in runs:
        for folder in sorted((Path(run) / "spec/tune").iterdir()):
            if folder.name in seen:
                continue
            seen.add(folder.name)
            found = figures(folder / "command.log")
            if not {"span_low_ghz", "span_high_ghz", "step_mhz"} <= found.keys():
                sys.exit(f"results_table: {folder} printed no span")
            lines.append(f"| {folder.name.replace('_sample_', ' sample ')} | {found['span_low_ghz']:.4f} | "
                         f"{found['span_high_ghz']:.4f} | {found['step_mhz']:.1f} |")
    return "\n".join(lines)


def times(run):
    """CPU seconds of the command benches, and wall seconds of the decks' single-core runs."""
    lines = ["| Bench | Corner | Seconds | Kind |", "|---|---|---|---|"]
    for bench in sorted((Path(run) / "spec").iterdir()):
        if not bench.is_dir():
            continue
        for folder in sorted(bench.iterdir()):
            if (folder / "command.log").is_file():
                cpu = figures(folder / "command.log").get("cpu_s")
                lines.append(f"| {bench.name} | {folder.name} | {cpu if cpu is not None else 'none'} | CPU |")
            elif (folder / "run.log").is_file():
                wall = (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
                lines.append(f"| {bench.name} | {folder.name} | {wall:.0f} | wall |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: results_table.py RUN_FOLDER [MORE_RUN_FOLDERS]  (each holding spec/)")
    print(table(Path(sys.argv[1]) / "spec/values.csv", ROOT / "signoff/preselector.limits.toml",
                ROOT / "signoff/preselector.toml"))
    print()
    print(spans(*sys.argv[1:]))
    print()
    print(times(sys.argv[1]))
