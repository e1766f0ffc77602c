#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py   Least mu of the amplifier from its Touchstone file
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.twoport import mu_min, read_touchstone  # noqa: E402

DESIGN_CURRENT_MA = 3.75


def printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"the deck printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    current = printed(log, "id_ma")
    gain = printed(log, "s21_db")

    # A dead amplifier is passive and so always stable: print nothing then.
    if abs(current / DESIGN_CURRENT_MA - 1) > 0.3 or gain <= 0:
        raise MeasureError(f"amplifier out of its working point (id_ma = {current}, s21_db = {gain}), so mu is not judged")
    value, where = mu_min(read_touchstone(folder / "lna.s2p"), 0.1e9, 10e9)
    print(f"mu_min = {value:.4f}")
    print(f"mu_min_ghz = {where / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
