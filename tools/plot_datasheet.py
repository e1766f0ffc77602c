#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   Datasheet plots from a recorded sign-off run
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, rawfile, rf  # noqa: E402
from measure.envelope import envelope, first_rise  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_fastpass")
TARGETS = (2.36e9, 2.43e9, 2.50e9)
BAND_GHZ = tuple(edge / 1e9 for edge in macro.MAIN.edges)
NOISE_SPAN_GHZ = (2.30, 2.56)
WAKE_LIMITS_US = (("settle limit", 1.0), ("ready limit", 1.2))
MODEL_CORNER = "tt"

WIDTH_IN = 6.4
DPI = 100
BAND_SHADE = dict(color="0.9", zorder=0)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

class Source:
    """One recorded run folder, as named in the plots' footnotes."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise MeasureError(f"{self.folder} holds no spec folder, so it is not a sign-off run")

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing")
        return folder

    def shown(self):
        try:
            return str(self.folder.resolve().relative_to(Path.cwd()))
        except ValueError:
            return str(self.folder)


def cores(folders):
    """How the drawn cores were simulated, from the cells file that signoff writes beside each run."""
    extracted = []
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise MeasureError(f"{path} is missing, so the cores' source is unknown")
        text = path.read_text(errors="replace")
        extracted.append(all(f"* {cell}, extracted" in text for cell in ("lna_core", "resonator_core")))
    if all(extracted):
        drawn = "Cores extracted from layout"
        if any(".subckt band_switch" in (folder / "cells.spice").read_text(errors="replace") for folder in folders):
            drawn += ", band cells from schematics"
        return drawn
    return "Cores from schematics" if not any(extracted) else "Cores partly from schematics"


def footnote(figure, source, folders):
    figure.text(0.01, 0.01, f"{cores(folders)}. Run folder {source.shown()}.", fontsize=7, color="0.35",
                ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# ----------------------------------------------------------------------------
# Tuning sweeps
# ----------------------------------------------------------------------------

def sweep(folder, band=macro.MAIN):
    """Every code's analysed AC plot of a recorded tune run, as the bench analysed it."""
    path = folder / "sweep.raw"
    try:
        return macro.analyse_sweep(rawfile.read(path), report=lambda line: None, band=band)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def tuned_codes(centres):
    return [rf.nearest_code(centres, target) for target in TARGETS]


def tuned_bands(folder, codes, band=macro.MAIN):
    """The tuned codes' passbands on the bench's wide grid, one plot a code in rising order."""
    path = folder / "wide.raw"
    unique = sorted(set(codes))
    plots = rawfile.read(path)
    if len(plots) != len(unique):
        raise MeasureError(f"{path}: expected {len(unique)} plots, found {len(plots)}")
    return {code: macro.analyse(plot, band) for code, plot in zip(unique, plots)}


def code_label(code, bands):
    return f"code {code}, {bands[code]['centre_hz'] / 1e9:.3f} GHz"


# Plot of the tuned passbands of each band
PASSBANDS = {
    "main": dict(bench="tune", shade="2.36 to 2.50 GHz", xlim=(1.8, 3.2), ylim=(-20, 10),
                 title="Tuned passbands of the front end, tt", name="passbands.png"),
    "telemetry": dict(bench="tune_telemetry", shade="telemetry blocks", xlim=(0.9, 1.9), ylim=(-25, 10),
                      title="Tuned passbands of the front end, band high, tt", name="passbands_telemetry.png"),
}


def passbands(source, out, band=macro.MAIN):
    plot = PASSBANDS[band.name]
    folder = source.bench(plot["bench"], "tt")
    _, centres = sweep(folder, band)
    bands = tuned_bands(folder, [rf.nearest_code(centres, target) for target in band.targets], band)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    for index, (low, high) in enumerate(band.blocks):
        axes.axvspan(low / 1e9, high / 1e9, **BAND_SHADE, label=None if index else plot["shade"])
    for code in sorted(bands):
        axes.plot(bands[code]["freq"] / 1e9, bands[code]["gain"], label=code_label(code, bands))
    axes.set(xlabel="Frequency (GHz)", ylabel="|S21| (dB)", xlim=plot["xlim"], ylim=plot["ylim"], title=plot["title"])
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, source, [folder])
    save(figure, out / plot["name"])


def tuning(source, out):
    folders = [source.bench("tune", corner) for corner in CORNERS]
    curves = [sweep(folder)[1] for folder in folders]

    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    axes.axhspan(*BAND_GHZ, **BAND_SHADE, label="2.36 to 2.50 GHz")
    for corner, centres in zip(CORNERS, curves):
        axes.plot(np.arange(len(centres)), centres / 1e9, marker=".", label=corner)
    axes.set(xlabel="Code", ylabel="Centre frequency (GHz)", xlim=(-0.5, macro.CODES - 0.5),
             title="Centre frequency against code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, source, folders)
    save(figure, out / "tuning.png")


def match_noise(source, out):
    folder = source.bench("tune", "tt")
    _, centres = sweep(folder)
    codes = tuned_codes(centres)
    bands = tuned_bands(folder, codes)

    # The bench writes one band noise plot for each tuned code, in the order of TARGETS.
    noise = rawfile.read(folder / "noise_band.raw")
    if len(noise) != len(codes):
        raise MeasureError(f"{folder / 'noise_band.raw'}: expected {len(codes)} noise plots, found {len(noise)}")

    figure, (match, noisy) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.8))
    for code, plot in zip(codes, noise):
        band = bands[code]
        inside = (band["freq"] >= NOISE_SPAN_GHZ[0] * 1e9) & (band["freq"] <= NOISE_SPAN_GHZ[1] * 1e9)
        line, = match.plot(band["freq"][inside] / 1e9, band["s11"][inside], label=code_label(code, bands))
        freq = plot["frequency"].real
        noisy.plot(freq / 1e9, rf.noise_figure(np.abs(plot["inoise_spectrum"])), color=line.get_color())
    for axes in (match, noisy):
        axes.axvspan(*BAND_GHZ, **BAND_SHADE)
        axes.grid(alpha=0.3)
    match.set(ylabel="S11 (dB)", title="Input match and noise figure at the tuned codes, tt")
    noisy.set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)", xlim=NOISE_SPAN_GHZ)
    match.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, source, [folder])
    save(figure, out / "match_noise.png")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def transient_vectors(path, names):
    """Chosen vectors of a binary transient raw file, without holding the others in memory."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    fields, variables, listing = {}, [], False
    with open(path, "rb") as stream:
        while True:
            line = stream.readline()
            if not line:
                raise MeasureError(f"{path}: the raw file ends in its header")
            text = line.decode("latin-1").strip()
            if text.lower() == "binary:":
                break
            if text.lower() == "values:":
                raise MeasureError(f"{path}: expected a binary raw file")
            words = text.split()
            if listing:
                if len(words) < 2 or not words[0].isdigit():
                    raise MeasureError(f"{path}: unreadable variable line '{text}'")
                variables.append(words[1].lower())
            elif text.lower().startswith("variables:"):
                listing = True
            else:
                key, _, value = text.partition(":")
                fields[key.strip().lower()] = value.strip()
        offset = stream.tell()

    if "real" not in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: expected a real (transient) raw file")
    points, count = int(fields["no. points"]), int(fields["no. variables"])
    if count != len(variables) or path.stat().st_size < offset + 8 * points * count:
        raise MeasureError(f"{path}: the raw file is truncated or its header does not match its data")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    found = {}
    for name in names:
        if name not in variables:
            raise MeasureError(f"{path}: vector {name} is missing (it holds {', '.join(variables)})")
        found[name] = np.array(data[:, variables.index(name)])
    return found


def tone(folder):
    """Amplitude and frequency of the source tone, from the recorded deck."""
    deck = (folder / "enable.sp").read_text()
    match = re.search(r"^Vrf\s.*\bsin\(\s*0\s+(\S+)\s+(\S+)\s*\)", deck, re.M | re.I)
    if not match:
        raise MeasureError(f"{folder / 'enable.sp'}: no sine source on Vrf")
    return float(match[1]), float(match[2])


def ready_ns(folder):
    """The ready time that the wake bench printed, to find the slowest corner."""
    log = folder / "command.log"
    match = re.search(r"^ready_ns = (\S+)$", log.read_text(), re.M)
    if not match:
        raise MeasureError(f"{log}: the wake bench printed no ready_ns")
    return float(match[1])


def wake_case(folder):
    amplitude, carrier = tone(folder)
    bands, centres = sweep(folder)
    code = rf.nearest_code(centres, carrier)
    final_db = rf.level_at(bands[code]["freq"], bands[code]["gain"], carrier)

    vectors = transient_vectors(folder / "enable.raw", ("time", "v(rf_out)", "v(en)", "v(bias_ok)", "v(ready)",
                                                        "v(vdd)"))
    time = vectors["time"]
    vdd = float(vectors["v(vdd)"][-1])
    edge = first_rise(time, vectors["v(en)"], 0.5 * vdd)
    if edge is None:
        raise MeasureError(f"{folder / 'enable.raw'}: en never rises")
    centres, level = envelope(time, vectors["v(rf_out)"], carrier)
    return {
        "tone": f"{carrier / 1e9:.2f} GHz tone at {10 * np.log10((amplitude / 2) ** 2 / 100 / 1e-3):.0f} dBm",
        "code": code,
        "final_db": final_db,
        "envelope_time": (centres - edge) * 1e6,
        "envelope_db": 20 * np.log10(np.maximum(2 * level / amplitude, 1e-6)),
        "time": (time - edge) * 1e6,
        "bias_ok": vectors["v(bias_ok)"] / vdd,
        "ready": vectors["v(ready)"] / vdd,
    }


def wake(source, out):
    folders = {corner: source.bench("wake", corner) for corner in CORNERS}
    slowest = max(CORNERS, key=lambda corner: ready_ns(folders[corner]))
    shown = ["tt"] + [slowest] * (slowest != "tt")
    cases = {corner: wake_case(folders[corner]) for corner in shown}

    figure, (gain, logic) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.8),
                                         gridspec_kw=dict(height_ratios=(2, 1)))
    for corner, case in cases.items():
        line, = gain.plot(case["envelope_time"], case["envelope_db"], lw=1,
                          label=f"{corner}, code {case['code']}")
        gain.axhline(case["final_db"], color=line.get_color(), lw=0.8, ls=":")
        logic.plot(case["time"], case["bias_ok"], color=line.get_color(), lw=1, ls="--",
                   label=f"bias_ok, {corner}")
        logic.plot(case["time"], case["ready"], color=line.get_color(), lw=1.5, label=f"ready, {corner}")
    for axes in (gain, logic):
        for _, at in WAKE_LIMITS_US:
            axes.axvline(at, color="0.3", lw=0.8, ls="-.")
        axes.grid(alpha=0.3)
    for name, at in WAKE_LIMITS_US:
        gain.annotate(name, (at, 1), xycoords=("data", "axes fraction"), xytext=(-3, -3),
                      textcoords="offset points", ha="right", va="top", fontsize=7, rotation=90)

    gain.plot([], [], color="0.3", lw=0.8, ls=":", label="AC gain at the tone")
    gain.set(ylabel="Envelope gain (dB)", ylim=(-30, 12),
             title=f"Wake-up from the en edge, {cases['tt']['tone']}")
    logic.set(xlabel="Time from the en edge (us)", ylabel="Level (/ vdd)", ylim=(-0.1, 1.15),
              xlim=(-0.02, float(max(case["time"][-1] for case in cases.values()))))
    gain.legend(fontsize=8, loc="lower right")
    logic.legend(fontsize=7, loc="center", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, source, [folders[corner] for corner in shown])
    save(figure, out / "wake.png")


# ----------------------------------------------------------------------------
# Model against the transistors
# ----------------------------------------------------------------------------
# The model bench is not built yet. Its files are read by their header names,
# and a missing run skips the plot with a message.

def read_table(path):
    """Columns of a CSV file that the model bench wrote, as arrays (empty cells are nan)."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return {name: np.array([float(row[name]) if row[name] not in ("", "nan") else np.nan for row in rows])
            for name in rows[0]}


def model(source, out):
    folder = source.bench("model", MODEL_CORNER)
    table = read_table(folder / "model.csv")
    curves = read_table(folder / "model_curves.csv")
    _, centres = sweep(source.bench("tune", MODEL_CORNER))
    codes = sorted(int(name.split("_")[1]) for name in curves if name.startswith("model_"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4))
    left.axhspan(*BAND_GHZ, **BAND_SHADE)
    left.plot(table["code"], table["model_centre_ghz"], lw=1, label="model")
    left.plot(np.arange(macro.CODES), centres / 1e9, ".", ms=4, color="0.4", label="transistors, tune")
    left.plot(table["code"], table["transistor_centre_ghz"], "o", mfc="none", label="transistors, model bench")
    left.set(xlabel="Code", ylabel="Centre frequency (GHz)", title="Centre against code")
    left.legend(fontsize=7)
    right.axvspan(*BAND_GHZ, **BAND_SHADE)
    for code in codes:
        line, = right.plot(curves["frequency_ghz"], curves[f"model_{code}_db"], lw=1, label=f"code {code}")
        right.plot(curves["frequency_ghz"], curves[f"transistor_{code}_db"], ls="--", lw=1, color=line.get_color())
    right.set(xlabel="Frequency (GHz)", ylabel="|S21| (dB)", ylim=(-25, 10),
              title="Model (solid) and transistors (dashed)")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Model against transistors, {MODEL_CORNER}", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, source, [folder])
    save(figure, out / "model.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def missing(source, band_source):
    """Every input file of the plots that is not there, so that nothing is drawn from a part of a run."""
    wanted = [(source, "tune", corner, name) for corner in CORNERS for name in ("sweep.raw", "cells.spice")]
    wanted += [(source, "tune", "tt", "wide.raw")]
    wanted += [(source, "tune_telemetry", "tt", name) for name in ("sweep.raw", "wide.raw", "cells.spice")]
    wanted += [(band_source, "tune", "tt", name) for name in ("sweep.raw", "wide.raw", "noise_band.raw", "cells.spice")]
    wanted += [(source, "wake", corner, name) for corner in CORNERS
               for name in ("command.log", "sweep.raw", "enable.sp", "enable.raw", "cells.spice")]
    wanted += [(source, "model", MODEL_CORNER, name) for name in ("model.csv", "model_curves.csv", "cells.spice")]
    paths = [run.folder / "spec" / bench / corner / name for run, bench, corner, name in wanted]
    return [str(path) for path in paths if not path.is_file()]


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a recorded sign-off run")
    parser.add_argument("run", help="run folder of signoff run or signoff sim (holding spec/)")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--band-run", help="run folder whose tune bench wrote noise_band.raw (default: run)")
    arguments = parser.parse_args()

    source = Source(arguments.run)
    band_source = Source(arguments.band_run) if arguments.band_run else source
    absent = missing(source, band_source)
    if absent:
        raise MeasureError("missing input, nothing written:\n  " + "\n  ".join(absent))
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10})

    passbands(source, out)
    passbands(source, out, macro.TELEMETRY)
    tuning(source, out)
    match_noise(band_source, out)
    wake(source, out)
    model(source, out)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
