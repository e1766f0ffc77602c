#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py   Tuning curves of a sign-off run as a PNG
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, rawfile, rf  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_fastpass")


def main(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in CORNERS:
        plots = rawfile.read(Path(run) / "spec/tune" / corner / "sweep.raw")
        centres = []
        for plot in plots:
            try:
                centres.append(macro.analyse(plot)["centre_hz"] / 1e9)
            except MeasureError:
                centres.append(np.nan)
        right.plot(range(len(centres)), centres, marker=".", label=corner)
        if corner == "tt":
            for code in (rf.nearest_code(np.array(centres) * 1e9, target) for target in (2.36e9, 2.43e9, 2.50e9)):
                freq = plots[code]["frequency"].real / 1e9
                left.plot(freq, rf.db20(2 * plots[code]["v(rf_out)"]), label=f"code {code}")

    # Passbands at typical
    left.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="Tuned passbands, tt", ylim=(-40, 15))
    left.grid(alpha=0.3)
    left.legend(fontsize=8)

    # Centre against code
    right.axhspan(2.36, 2.50, color="0.9")
    right.set(xlabel="Code", ylabel="Centre (GHz)", title="Centre frequency by corner")
    right.grid(alpha=0.3)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
