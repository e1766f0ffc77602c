#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck.py   Plain deck on the drawn cores with merged fingers
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, netlist, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)")


def deck(corner, source):
    """The deck with the corner's models and cells in front and its own includes made absolute."""
    title, _, body = source.read_text().partition("\n")
    body = re.sub(r"^(\.include\s+)(?![\"/])(\S+)", lambda found: f'{found[1]}"{ROOT / found[2]}"', body,
                  flags=re.M | re.I)
    return f"{title}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{body}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", help="a deck in benches/, without .sp")
    name = parser.parse_args().name
    source = ROOT / "benches" / f"{name}.sp"
    if not source.is_file():
        raise MeasureError(f"{source} does not exist")

    corner = spice.Corner()
    print(netlist.simulation_view(corner, merged=netlist.present(corner.netlist.read_text(), netlist.DRAWN)))
    log = spice.run(corner.folder, name, deck(corner, source))
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            print(f"{found[1]} = {found[2]}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"deck: {error}", file=sys.stderr)
        sys.exit(1)
