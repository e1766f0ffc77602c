#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tune.py   Tuning, gain, rejection, noise and match over the codes
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, netlist, rf, spice  # noqa: E402


def noise_deck(corner, chosen, nodesets, band):
    lines = [".control", "set num_threads=1", "set appendwrite"]
    for code, centre in chosen:
        lines += macro.set_code(code, corner.vdd)
        lines += [f"noise v(rf_out) vrf lin 3 {centre - 1e6:.6e} {centre + 1e6:.6e}",
                  "setplot previous", "write noise.raw inoise_spectrum", "destroy all"]

    # Noise across the band
    # Only the datasheet plots read noise_band.raw. It runs last and changes no printed figure.
    start, stop, points = band.noise
    for code, _ in chosen:
        lines += macro.set_code(code, corner.vdd)
        lines += [f"noise v(rf_out) vrf lin {points} {start:.6e} {stop:.6e}",
                  "setplot previous", "write noise_band.raw inoise_spectrum", "destroy all"]
    lines += [".endc"]
    return macro.front(corner, "tune noise", band=band) + nodesets + "\n".join(lines) + "\n"


def power(corner):
    """Supply power of the front end from the operating point, in mW."""
    (plot,) = spice.plots(corner.folder, "op")
    if "i(vdd)" not in plot.vectors:
        raise MeasureError("the operating point holds no supply current")
    return -corner.vdd * plot["i(vdd)"][0].real * 1e3


def best_in_band(corner, band):
    """Highest S21 in dB of any code of the code sweep within the band's edges."""
    plots = spice.plots(corner.folder, "sweep")
    low, high = band.edges
    best = -np.inf
    for plot in plots:
        freq = plot["frequency"].real
        inside = (freq >= low) & (freq <= high)
        if inside.any():
            best = max(best, float(np.max(rf.db20(2 * plot["v(rf_out)"][inside]))))
    if not np.isfinite(best):
        raise MeasureError("the code sweep holds no point within the band")
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("band", nargs="?", default="main", choices=sorted(macro.BANDS))
    band = macro.BANDS[parser.parse_args().band]
    corner = spice.Corner()

    # MOSCAP loss
    # The kit's default MOS mode leaves out the channel resistance, so every
    # finger of the drawn resonator runs in the RF mode, each with its own gate
    # resistance. The LNA's fingers share all four nets and run as one device.
    print(netlist.simulation_view(corner, merged=("lna_core",), rf=("resonator_core", "resonator_low_core")))
    nodesets = macro.operating_point(corner, "tune bench, operating point", band=band)
    print(f"power_mw = {power(corner):.4f}")
    try:
        bands, centres = macro.sweep(corner, "tune bench", nodesets, band)
    except MeasureError as error:
        # No code has a passband, so there is no tuned centre. The highest S21
        # of any code within the band bounds the gain at any centre, and is
        # printed as the gain, so that the gain row fails with a figure.
        print(f"* {error}")
        print(f"gain_db = {best_in_band(corner, band):.3f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    # Code table
    print("* code  centre_ghz  gain_db  bw_pct")
    for code, found in enumerate(bands):
        if found:
            print(f"* {code:4d}  {found['centre_hz'] / 1e9:10.4f}  {found['gain_db']:7.2f}  "
                  f"{100 * found['bandwidth_hz'] / found['centre_hz']:6.2f}")

    measured = centres[np.isfinite(centres)]
    print(f"coverage_mhz = {band.coverage(measured) / 1e6:.3f}")
    try:
        print(f"step_mhz = {band.largest_step(measured) / 1e6:.3f}")
    except MeasureError as error:
        print(f"* step: {error}")
    print(f"span_low_ghz = {np.min(measured) / 1e9:.4f}")
    print(f"span_high_ghz = {np.max(measured) / 1e9:.4f}")

    tuned = [(code, centres[code]) for code in (rf.nearest_code(centres, target) for target in band.targets)]
    for target, (code, centre) in zip(band.targets, tuned):
        print(f"* {target / 1e9:.2f} GHz: code {code}, centre {centre / 1e9:.4f} GHz")
    wide = macro.wide(corner, "tune bench, tuned codes", sorted({code for code, _ in tuned}), nodesets, band)
    chosen = {code: macro.skirts(found) for code, found in wide.items()}
    tuned = [(code, chosen[code]["centre_hz"]) for code in sorted({code for code, _ in tuned})]

    spice.run(corner.folder, "noise", noise_deck(corner, tuned, nodesets, band))
    noise = spice.plots(corner.folder, "noise")
    if len(noise) != len(tuned):
        raise MeasureError(f"expected {len(tuned)} noise plots, found {len(noise)}")
    if len(spice.plots(corner.folder, "noise_band")) != len(tuned):
        raise MeasureError(f"expected {len(tuned)} plots in noise_band.raw")
    figures = []
    for (code, centre), plot in zip(tuned, noise):
        density = np.interp(centre, plot["frequency"].real, np.abs(plot["inoise_spectrum"]))
        figures.append(dict(chosen[code], nf_db=float(rf.noise_figure(density))))

    def worst(key, kind):
        return rf.worst([figure[key] for figure in figures], kind)

    for (code, _), figure in zip(tuned, figures):
        print(f"* code {code}: gain {figure['gain_db']:.2f} dB, rejection {figure['rej_low_db']:.2f} and "
              f"{figure['rej_high_db']:.2f} dB, S11 {figure['s11_db']:.2f} dB, NF {figure['nf_db']:.2f} dB")

    print(f"gain_db = {worst('gain_db', 'min'):.3f}")
    print(f"rej_low_db = {worst('rej_low_db', 'min'):.3f}")
    print(f"rej_high_db = {worst('rej_high_db', 'min'):.3f}")
    print(f"nf_db = {worst('nf_db', 'max'):.3f}")
    print(f"s11_db = {worst('s11_db', 'max'):.3f}")
    print(f"bw_pct = {rf.worst([100 * f['bandwidth_hz'] / f['centre_hz'] for f in figures], 'max'):.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
