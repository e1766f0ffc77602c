#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py   Results table of a sign-off run for the README
# ----------------------------------------------------------------------------
import csv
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py RUN_FOLDER  (holding spec/values.csv)")
    print(table(Path(sys.argv[1]) / "spec/values.csv", ROOT / "signoff/preselector.limits.toml",
                ROOT / "signoff/preselector.toml"))
