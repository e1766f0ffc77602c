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


def bounds(spec):
    """A row's limit in words, with both bounds where it has two."""
    if "max" in spec and "min" in spec:
        return f"from {spec['min']} to {spec['max']}"
    return f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"


def margin(spec, value):
    """Distance of a figure inside its row's nearer bound, negative when outside."""
    return min(spec["max"] - value if "max" in spec else float("inf"),
               value - spec["min"] if "min" in spec else float("inf"))


def table(values, *configurations, run="this run"):
    specs = [spec for path in configurations for spec in tomllib.loads(Path(path).read_text()).get("spec", [])]
    rows = list(csv.DictReader(open(values)))
    lines = ["| Row | Figure | Limit | Worst | Corner | Status | From | Run |", "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        unit = spec.get("unit", "")
        limit = f"{bounds(spec)} {unit}".strip()
        found = [(float(row["value"]), row["where"]) for row in rows
                 if row["row"] == spec["name"] and row["value"] not in ("", "nan")]
        source = SOURCES.get(spec["figure"].split(".")[0], MIXED)
        if not found:
            lines.append(f"| {spec['name']} | {spec['figure']} | {limit} | none | | open, no bench yet | {source} | |")
            continue
        worst = min(found, key=lambda item: margin(spec, item[0]))
        met = margin(spec, worst[0]) >= 0
        status = ("met" if met else "not met") + (", stretch" if spec.get("stretch") else "")
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit} | {worst[0]:g} | {worst[1]} | {status} | "
                     f"{source} | {run} |")
    return "\n".join(lines)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_fastpass")

# Where each bench's figures come from
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed sequencer"}
MIXED = "extracted cores, schematic band cells"


def datasheet(values, *configurations):
    """Electrical characteristics of the main band as an RST list-table: limit, typical at tt, worst and its corner."""
    specs = [spec for path in configurations for spec in tomllib.loads(Path(path).read_text()).get("spec", [])
             if not spec["name"].endswith("_telemetry") and not spec["name"].endswith("_telemetry_mismatch")]
    rows = list(csv.DictReader(open(values)))
    typical = {}
    for spec in specs:
        for row in rows:
            if row["row"] == spec["name"] and row["where"] == "tt" and row["value"] not in ("", "nan"):
                typical[spec["figure"]] = float(row["value"])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("Row", "Limit", "Typical", "Worst", "Corner", "From")
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    for spec in specs:
        unit = spec.get("unit", "")
        if "max" in spec and "min" in spec:
            bound = f"{spec['min']:g} to {spec['max']:g}"
        else:
            bound = f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}"
        found = [(float(row["value"]), row["where"]) for row in rows
                 if row["row"] == spec["name"] and row["value"] not in ("", "nan")]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        source = SOURCES.get(spec["figure"].split(".")[0], MIXED)
        if found:
            worst = min(found, key=lambda item: margin(spec, item[0]))
            cells = (name, f"{bound} {unit}".strip(), f"{typical.get(spec['figure'], float('nan')):g}",
                     f"{worst[0]:g}", worst[1], source)
        else:
            cells = (name, f"{bound} {unit}".strip(), "none", "none", "", source)
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def agreement(values):
    """The model's centre error and coverage against the transistors' coverage, corner by corner."""
    rows = list(csv.DictReader(open(values)))
    found = {(row["row"], row["where"]): row["value"] for row in rows}
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("Corner", "Centre error, tuned codes (%)", "Centre error, every code (MHz)", "Model coverage (MHz)",
              "Transistor coverage (MHz)")
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    for corner in CORNERS:
        cells = [found.get((name, corner), "none")
                 for name in ("model_agreement", "model_centre_error", "model_coverage", "coverage")]
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def wake(run):
    """bias_ok, settling and ready times of each wake case and corner, from the benches' note lines."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("Case", "Corner", "Code", "bias_ok (ns)", "Settled (ns)", "Ready (ns)", "Margin (ns)")
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    for bench, case in (("wake", "enable"), ("wake_ramp", "ramp")):
        for corner in CORNERS:
            log = (Path(run) / "spec" / bench / corner / "command.log").read_text()
            note = re.search(rf"^\* {case}: (.*)$", log, re.MULTILINE)
            code = re.search(r"^\* code (\d+),", log, re.MULTILINE)
            if not note or not code:
                sys.exit(f"results_table: {bench} at {corner} printed no timing")
            found = dict(re.findall(r"(\w+) (-?[0-9.]+)", note[1]))
            margin = float(found["earliest_ns"]) - float(found["settle_ns"])
            cells = ("en edge" if case == "enable" else "supply ramp", corner, code[1], found["ok_ns"],
                     found["settle_ns"], found["ready_ns"], f"{margin:.3f}")
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def calibration(path):
    """The model's code for each channel, from the calibration record, as an RST simple table."""
    rows = [line.split(",") for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    header, body = rows[0], rows[1:]
    corners = [name.split("/")[0] for name in header[1:]]
    temps = [name.split("/")[1].replace("C", "") for name in header[1:]]
    widths = [8] + [max(len(corner), 4) for corner in corners]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(["Channel"] + corners, widths)).rstrip(),
             "  ".join(cell.ljust(width) for cell, width in zip(["(GHz)"] + temps, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines)


def figures(log):
    """Figures a bench printed as 'name = number' in its log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def spans(*runs, bench="tune"):
    """Highest and lowest code centre of every tune run, corners and samples alike.

    A corner that an earlier run already gave is not repeated.
    """
    lines = ["| Corner | Lowest centre (GHz) | Highest centre (GHz) | Largest in-band step (MHz) |",
             "|---|---|---|---|"]
    seen = set()
    for run in runs:
        if not (Path(run) / "spec" / bench).is_dir():
            continue
        for folder in sorted((Path(run) / "spec" / bench).iterdir()):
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


def sweep(values, *tune_runs):
    """Every row's figure at every corner of a sweep, one line a corner, with the tune spans."""
    rows = list(csv.DictReader(open(values)))
    rows += [row for run in tune_runs for row in csv.DictReader(open(Path(run) / "spec/values.csv"))
             if not row["row"].endswith("_stretch")]
    names = list(dict.fromkeys(row["row"] for row in rows))
    corners = list(dict.fromkeys(row["where"] for row in rows))
    found = {(row["row"], row["where"]): row["value"] for row in rows}
    for run in tune_runs:
        for folder in sorted((Path(run) / "spec/tune").iterdir()):
            if folder.name not in corners:
                corners.append(folder.name)
            spans = figures(folder / "command.log")
            for key in ("span_low_ghz", "span_high_ghz"):
                found[(key, folder.name)] = f"{spans[key]:.4f}" if key in spans else "none"
    if tune_runs:
        names += ["span_low_ghz", "span_high_ghz"]
    lines = [",".join(["corner"] + names)]
    lines += [",".join([corner] + [found.get((name, corner), "") or "none" for name in names]) for corner in corners]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--sweep":
        print(sweep(Path(sys.argv[2]) / "spec/values.csv", *sys.argv[3:]))
        sys.exit(0)
    if len(sys.argv) < 2:
        sys.exit("usage: results_table.py [--datasheet] RUN_FOLDER | --calibration [MORE_RUN_FOLDERS]  (each holding spec/)")
    if sys.argv[1] == "--calibration":
        print(calibration(ROOT / "doc/records/calibration.csv"))
        sys.exit(0)
    if sys.argv[1] == "--datasheet":
        print(datasheet(Path(sys.argv[2]) / "spec/values.csv", ROOT / "signoff/preselector.limits.toml",
                        ROOT / "signoff/preselector.toml"))
        print()
        print(agreement(Path(sys.argv[2]) / "spec/values.csv"))
        print()
        print(wake(sys.argv[2]))
        sys.exit(0)
    label = next((argument.split("=", 1)[1] for argument in sys.argv if argument.startswith("--run=")), "this run")
    runs = [argument for argument in sys.argv[1:] if not argument.startswith("--run=")]
    print(table(Path(runs[0]) / "spec/values.csv", ROOT / "signoff/preselector.limits.toml",
                ROOT / "signoff/preselector.toml", run=label))
    print()
    print(spans(*runs))
    print()
    print(spans(runs[0], bench="tune_telemetry"))
    print()
    print(times(runs[0]))
