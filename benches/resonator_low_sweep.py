# ----------------------------------------------------------------------------
# resonator_low_sweep.py   Telemetry-band resonator and tune DAC over all codes
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, netlist, rf, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ((1.395e9, 1.400e9), (1.427e9, 1.432e9))
WINDOW = (1.15e9, 1.75e9)
CODES = 32
LEVELS = 5
EDGE = 100e-9
CORES = ("resonator_core", "resonator_low_core")

DECK = """\
resonator_low_sweep: both resonators on the tune DAC over every code
.include "{header}"
.include "{cells}"
.include "{root}/cells/resonator.spice"
.include "{root}/cells/resonator_low.spice"

* supply and control pins
vsup    vdd     0       dc {vdd}
ven     en_in   0       dc {vdd}
ren     en_in   en      1k
{bits}

* dut
Xdac    tune4 tune3 tune2 tune1 tune0 en vtune {levels} vdd 0  tune_dac
Xres    res_in rf_out vtune {levels} 0  resonator
Xlow    low_in low_out vtune {levels} 0  resonator_low
rres    res_in  0       50
rout    rf_out  0       50

* 50 ohm ports, S21 is v(low_out) with a 2 V source
vsrc    src     0       dc 0 ac 2
rsrc    src     low_in  50
rload   low_out 0       50

.control
set num_threads=1
let vs = {vdd}
let code = 0
while code < {codes}
  let rest = code
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alter vb4 dc = b4 * vs
  alter vb3 dc = b3 * vs
  alter vb2 dc = b2 * vs
  alter vb1 dc = b1 * vs
  alter vb0 dc = b0 * vs
  op
  let vt = v(vtune)
  echo "OP $&code $&vt"
  destroy all
  ac lin 1301 0.9e9 2.2e9
  wrdata {folder}/ac_$&code mag(v(low_out))
  destroy all
  let code = code + 1
end
.endc
.end
"""

WAKE = """\
resonator_low_sweep wake: tune net from power-down with both resonators
.include "{header}"
.include "{cells}"
.include "{root}/cells/resonator.spice"
.include "{root}/cells/resonator_low.spice"

vsup    vdd     0       dc {vdd}
ven     en_in   0       dc 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
ren     en_in   en      1k
{bits}

Xdac    tune4 tune3 tune2 tune1 tune0 en vtune {levels} vdd 0  tune_dac
Xres    res_in rf_out vtune {levels} 0  resonator
Xlow    low_in low_out vtune {levels} 0  resonator_low
rres    res_in  0       50
rout    rf_out  0       50
rsrc    low_in  0       50
rload   low_out 0       50

.control
set num_threads=1
tran 1n 1.6u
wrdata {folder}/wake v(vtune) v(xlow.node_s)
.endc
.end
"""


def bits_lines(code=0):
    lines = []
    for bit in range(4, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append("vb%d     b%d_in   0       dc %s" % (bit, bit, level))
        lines.append("rb%d     b%d_in   tune%d   1k" % (bit, bit, bit))
    return "\n".join(lines)


def cell_views(corner):
    """Cells as signoff hands them plus the low core, in the default and in the RF mode."""
    text = corner.netlist.read_text()
    if not netlist.present(text, ("resonator_low_core",)):
        # drop inline comments as signoff does, so the RF-mode edit can read the MOS lines
        cell = (ROOT / "cells" / "resonator_low_core.spice").read_text().splitlines()
        text += "\n" + "\n".join(line.split(" $ ")[0].rstrip() for line in cell) + "\n"
    plain = corner.folder / "cells_plain.spice"
    plain.write_text(text)

    # MOSCAP loss
    # Every resonator finger runs in the kit's RF mode, as in the tune rows,
    # because the default mode leaves out the channel resistance.
    notes = []
    for cell in CORES:
        text, count = netlist.rf_mode(text, cell)
        notes.append(f"{count} {cell}")
    rf_view = corner.folder / "cells_rf.spice"
    rf_view.write_text(text)
    print("* RF mode: " + ", ".join(notes) + " instances")
    return plain, rf_view


def code_figures(path):
    """Passband figures of one code, or None where it has no whole passband."""
    data = np.loadtxt(path)
    freq, gain_db = data[:, 0], rf.db20(np.maximum(data[:, 1], 1e-12))
    try:
        band = rf.passband(freq, gain_db, *WINDOW)
        rej_low, rej_high = rf.rejection(freq, gain_db, band)
    except MeasureError:
        return None
    return dict(centre=band["centre_hz"], gain=band["gain_db"], peak=band["peak_db"],
                bw=100 * band["bandwidth_hz"] / band["centre_hz"], rej_low=rej_low, rej_high=rej_high)


def settle_time(time, wave, final, band):
    """Settling into final +- band and the 63% rise time, both from the enable edge."""
    after = time >= EDGE
    rising = np.nonzero(after & (wave >= (1 - np.exp(-1)) * final))[0]
    rise = time[rising[0]] - EDGE if len(rising) else None
    hits = np.nonzero(after & (np.abs(wave - final) > band))[0]
    if len(hits) == 0 or hits[-1] == len(time) - 1:
        return None, rise
    return time[hits[-1] + 1] - EDGE, rise


def main():
    corner = spice.Corner()
    plain, rf_view = cell_views(corner)
    names = dict(header=corner.header, root=ROOT, vdd=corner.vdd, codes=CODES, folder=corner.folder,
                 levels=" ".join("vlev%d" % (i + 1) for i in range(LEVELS)))
    stdout = spice.run(corner.folder, "resonator_low_sweep",
                       DECK.format(bits=bits_lines(), cells=rf_view, **names))

    vtune = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["OP"] and len(fields) == 3:
            vtune[int(float(fields[1]))] = float(fields[2])
    if len(vtune) != CODES:
        raise MeasureError("ngspice output incomplete")

    # code table
    rows = {}
    print("code  vtune_v  centre_ghz  gain_db  bw_pct  rej_low_db  rej_high_db")
    for code in range(CODES):
        path = corner.folder / ("ac_%d" % code)
        if not path.exists():
            raise MeasureError("missing AC data for code %d" % code)
        figures = code_figures(path)
        if figures is None:
            print("%4d  %7.3f  no passband" % (code, vtune[code]))
            continue
        rows[code] = figures
        print("%4d  %7.3f  %10.4f  %7.2f  %6.2f  %10.2f  %11.2f" % (
            code, vtune[code], figures["centre"] / 1e9, figures["gain"], figures["bw"],
            figures["rej_low"], figures["rej_high"]))
    if len(rows) < 2:
        raise MeasureError("fewer than two codes with a passband")

    # channels served and their codes
    codes = sorted(rows)
    centres = np.array([rows[c]["centre"] for c in codes])
    channels = np.concatenate([np.arange(low, high + 0.5e6, 1e6) for low, high in BLOCKS])
    served = sorted({codes[rf.nearest_code(centres, channel)] for channel in channels})
    coverage = max(rf.coverage(centres, low, high) for low, high in BLOCKS)

    # wake of the tune net and the stub feed at the code nearest the middle of the blocks
    wake_code = codes[int(np.abs(centres - 1.4135e9).argmin())]
    spice.run(corner.folder, "wake", WAKE.format(bits=bits_lines(wake_code), cells=plain, **names))
    data = np.loadtxt(corner.folder / "wake")
    time = data[:, 0]
    band = min(abs(vtune[c + 1] - vtune[c]) for c in range(CODES - 1)) / 4
    final = vtune[wake_code]
    tune_settle, tune_rise = settle_time(time, data[:, 1], final, band)
    stub_settle, stub_rise = settle_time(time, data[:, 3], final, band)
    stub_error = abs(np.interp(EDGE + 1e-6, time, data[:, 3]) - final)

    print("codes serving the blocks: %s" % " ".join(str(c) for c in served))
    print("wake code: %d" % wake_code)
    print("coverage_mhz = %.2f" % (coverage / 1e6))
    print("span_low_ghz = %.4f" % (centres.min() / 1e9))
    print("span_high_ghz = %.4f" % (centres.max() / 1e9))
    print("loss_db = %.2f" % -min(rows[c]["gain"] for c in served))
    print("bw_pct = %.2f" % max(rows[c]["bw"] for c in served))
    print("rej_low_db = %.2f" % min(rows[c]["rej_low"] for c in served))
    print("rej_high_db = %.2f" % min(rows[c]["rej_high"] for c in served))
    for name, value in (("tune_t63_ns", tune_rise), ("tune_settle_ns", tune_settle),
                        ("stub_t63_ns", stub_rise), ("stub_settle_ns", stub_settle)):
        if value is None:
            print("* %s: not reached within the run" % name)
        else:
            print("%s = %.1f" % (name, value * 1e9))
    print("stub_error_1us_mv = %.2f" % (stub_error * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"resonator_low_sweep: {error}", file=sys.stderr)
        sys.exit(1)
