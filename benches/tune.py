#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tune.py   Tuning, gain, rejection, noise and match over the codes
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, netlist, rf, spice  # noqa: E402

TARGETS = (2.36e9, 2.43e9, 2.50e9)
NOISE_BAND = (2.30e9, 2.56e9, 53)


def noise_deck(corner, chosen, nodesets):
    lines = [".control", "set num_threads=1", "set appendwrite"]
    for code, centre in chosen:
        lines += macro.set_code(code, corner.vdd)
        lines += [f"noise v(rf_out) vrf lin 3 {centre - 1e6:.6e} {centre + 1e6:.6e}",
                  "setplot previous", "write noise.raw inoise_spectrum"]

    # Noise across the band
    # Only the datasheet plots read noise_band.raw. It runs last and changes no printed figure.
    start, stop, points = NOISE_BAND
    for code, _ in chosen:
        lines += macro.set_code(code, corner.vdd)
        lines += [f"noise v(rf_out) vrf lin {points} {start:.6e} {stop:.6e}",
                  "setplot previous", "write noise_band.raw inoise_spectrum"]
    lines += [".endc"]
    return macro.front(corner, "tune noise") + nodesets + "\n".join(lines) + "\n"


def main():
    corner = spice.Corner()

    # MOSCAP loss
    # The kit's default MOS mode leaves out the channel resistance, so every
    # finger of the drawn resonator runs in the RF mode, each with its own gate
    # resistance. The LNA's fingers share all four nets and run as one device.
    print(netlist.simulation_view(corner, merged=("lna_core",), rf=("resonator_core",)))
    nodesets = macro.operating_point(corner, "tune bench, operating point")
    bands, centres = macro.sweep(corner, "tune bench", nodesets)

    # Code table
    print("* code  centre_ghz  gain_db  bw_pct")
    for code, band in enumerate(bands):
        if band:
            print(f"* {code:4d}  {band['centre_hz'] / 1e9:10.4f}  {band['gain_db']:7.2f}  "
                  f"{100 * band['bandwidth_hz'] / band['centre_hz']:6.2f}")

    measured = centres[np.isfinite(centres)]
    print(f"coverage_mhz = {rf.coverage(measured, *macro.BAND) / 1e6:.3f}")
    print(f"step_mhz = {rf.largest_step(measured, *macro.BAND) / 1e6:.3f}")
    print(f"span_low_ghz = {np.min(measured) / 1e9:.4f}")
    print(f"span_high_ghz = {np.max(measured) / 1e9:.4f}")

    tuned = [(code, centres[code]) for code in (rf.nearest_code(centres, target) for target in TARGETS)]
    for target, (code, centre) in zip(TARGETS, tuned):
        print(f"* {target / 1e9:.2f} GHz: code {code}, centre {centre / 1e9:.4f} GHz")
    wide = macro.wide(corner, "tune bench, tuned codes", sorted({code for code, _ in tuned}), nodesets)
    chosen = {code: macro.skirts(band) for code, band in wide.items()}
    tuned = [(code, chosen[code]["centre_hz"]) for code, _ in tuned]

    spice.run(corner.folder, "noise", noise_deck(corner, tuned, nodesets))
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
