#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iip3.py   Two-tone intercept at the 2.43 GHz code
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, netlist, rf, spice, twotone  # noqa: E402

TARGET = 2.43e9
SPACING = 10e6
TONE_DBM = -30.0
GRID = 5e6
RECORD = 2 / SPACING
RUN_IN = 40e-9


def main():
    corner = spice.Corner()
    print(netlist.simulation_view(corner, merged=netlist.DRAWN))
    bands, centres = macro.sweep(corner, "iip3 code search")
    code = rf.nearest_code(centres, TARGET)
    centre = centres[code]

    # Tones on a 5 MHz grid, so the 200 ns record holds whole periods of every product
    f1 = round((centre - SPACING / 2) / GRID) * GRID
    f2 = f1 + SPACING
    amplitude = 2 * np.sqrt(2 * 50 * 10 ** (TONE_DBM / 10) * 1e-3)
    # Two generators in series behind the one 50 ohm source resistor
    source = f"dc 0 sin(0 {amplitude:.6e} {f1:.6e})"
    step = 1 / (f2 * 40)
    stop = RUN_IN + RECORD
    deck = (macro.front(corner, "iip3 bench", code, source=source, return_node="rf_src2")
            + f"Vrf2 rf_src2 0 dc 0 sin(0 {amplitude:.6e} {f2:.6e})\n"
            + ".control\nset num_threads=1\n"
            + f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrite iip3.raw v(rf_out)\n.endc\n")
    spice.run(corner.folder, "iip3", deck)
    (plot,) = spice.plots(corner.folder, "iip3")
    time = plot["time"].real
    print(f"* code {code}, tones {f1 / 1e9:.4f} and {f2 / 1e9:.4f} GHz at {TONE_DBM} dBm each")
    print(f"iip3_dbm = {twotone.iip3(time, plot['v(rf_out)'].real, f1, f2, TONE_DBM):.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        sys.exit(1)
