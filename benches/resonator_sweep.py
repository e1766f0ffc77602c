# ----------------------------------------------------------------------------
# resonator_sweep.py   Resonator and tune DAC over all 32 codes
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, rf, spice  # noqa: E402

BAND = (2.36e9, 2.50e9)
CODES = 32
LEVELS = 5
EDGE = 100e-9

DECK = """\
resonator_sweep: resonator and tune_dac over every code
.include "{header}"
.include "{netlist}"
.include cells/resonator.spice

* supply and control pins
vsup    vdd     0       dc {{vdd}}
ven     en_in   0       dc {{vdd}}
ren     en_in   en      1k
{bits}

* dut
Xdac    tune4 tune3 tune2 tune1 tune0 en vtune {levels} vdd 0  tune_dac
Xres    res_in rf_out vtune {levels} 0  resonator

* 50 ohm ports, S21 is v(rf_out) with a 2 V source
vsrc    src     0       dc 0 ac 2
rsrc    src     res_in  50
rload   rf_out  0       50

.control
set num_threads=1
let vs = @vsup[dc]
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
  let idd = -i(vsup)
  echo "OP $&code $&vt $&idd"
  destroy all
  ac lin 1101 1.9e9 3.0e9
  wrdata {folder}/ac_$&code mag(v(rf_out))
  destroy all
  let code = code + 1
end
.endc
.end
"""

WAKE = """\
resonator_sweep wake: tune net from power-down at one code
.include "{header}"
.include "{netlist}"
.include cells/resonator.spice

vsup    vdd     0       dc {{vdd}}
ven     en_in   0       dc 0 pulse(0 {{vdd}} 100n 200p 200p 10u 20u)
ren     en_in   en      1k
{bits}

Xdac    tune4 tune3 tune2 tune1 tune0 en vtune {levels} vdd 0  tune_dac
Xres    res_in rf_out vtune {levels} 0  resonator
rsrc    res_in  0       50
rload   rf_out  0       50

.control
set num_threads=1
tran 1n 1.1u
meas tran idd_off avg i(vsup) from=50n to=100n
meas tran idd_on avg i(vsup) from=1.0u to=1.1u
meas tran vt_final avg v(vtune) from=1.0u to=1.1u
wrdata {folder}/wake mag(v(vtune))
echo "WAKE $&idd_off $&idd_on $&vt_final"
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


def code_figures(path):
    """Passband figures of one code's wrdata file, or None where it has no whole passband."""
    data = np.loadtxt(path)
    freq, gain_db = data[:, 0], rf.db20(np.maximum(data[:, 1], 1e-12))
    try:
        band = rf.passband(freq, gain_db)
        rej_low, rej_high = rf.rejection(freq, gain_db, band)
    except MeasureError:
        return None
    return dict(centre=band["centre_hz"], gain=band["gain_db"], peak=band["peak_db"],
                bw=100 * band["bandwidth_hz"] / band["centre_hz"], rej_low=rej_low, rej_high=rej_high)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    names = dict(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        levels=" ".join("vlev%d" % (i + 1) for i in range(LEVELS)),
        codes=CODES,
        folder=folder,
    )
    stdout = spice.run(folder, "resonator_sweep", DECK.format(bits=bits_lines(), **names))

    operating = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["OP"] and len(fields) == 4:
            operating[int(float(fields[1]))] = (float(fields[2]), float(fields[3]))
    if len(operating) != CODES:
        print("ngspice output incomplete", file=sys.stderr)
        return 1

    # per-code table
    rows = {}
    print("code  vtune_v  centre_ghz  gain_db  peak_db  bw_pct  rej_low_db  rej_high_db")
    for code in range(CODES):
        path = os.path.join(folder, "ac_%d" % code)
        if not os.path.exists(path):
            print("missing AC data for code %d" % code, file=sys.stderr)
            return 1
        figures = code_figures(path)
        vtune = operating[code][0]
        if figures is None:
            print("%4d  %7.3f  no passband" % (code, vtune))
            continue
        rows[code] = figures
        print("%4d  %7.3f  %10.4f  %7.2f  %7.2f  %6.2f  %10.2f  %11.2f" % (
            code, vtune, figures["centre"] / 1e9, figures["gain"], figures["peak"],
            figures["bw"], figures["rej_low"], figures["rej_high"]))
    if len(rows) < 2:
        print("fewer than two codes with a passband", file=sys.stderr)
        return 1

    # channels served and their codes
    channels = np.arange(BAND[0], BAND[1] + 0.5e6, 1e6)
    codes = sorted(rows)
    centres = np.array([rows[c]["centre"] for c in codes])
    served = sorted({codes[rf.nearest_code(centres, channel)] for channel in channels})
    coverage = rf.coverage(centres, *BAND)
    step = rf.largest_step(centres, *BAND)
    ordered = np.sort(centres)
    # the flat ends of the C-V curve are left out of the order check
    near = [c for c in codes if served[0] - 1 <= c <= served[-1] + 1]
    monotonic = all(rows[b]["centre"] < rows[a]["centre"] for a, b in zip(near[:-1], near[1:]))

    # wake of the tune net at the code nearest 2.40 GHz
    wake_code = codes[int(np.abs(centres - 2.40e9).argmin())]
    stdout = spice.run(folder, "wake", WAKE.format(bits=bits_lines(wake_code), **names))
    wake = None
    for line in stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["WAKE"] and len(fields) == 4:
            wake = [float(x) for x in fields[1:]]
    if wake is None:
        print("wake run incomplete", file=sys.stderr)
        return 1
    tune_step = min(abs(operating[c + 1][0] - operating[c][0]) for c in range(CODES - 1))
    settle, rise = settle_time(os.path.join(folder, "wake"), wake[2], tune_step / 4)

    print("codes serving the band: %s" % " ".join(str(c) for c in served))
    print("wake code: %d" % wake_code)
    print("coverage_mhz = %.2f" % (coverage / 1e6))
    print("step_mhz = %.2f" % (step / 1e6))
    print("monotonic = %d" % int(monotonic))
    print("span_low_ghz = %.4f" % (ordered[0] / 1e9))
    print("span_high_ghz = %.4f" % (ordered[-1] / 1e9))
    print("loss_db = %.2f" % -min(rows[c]["gain"] for c in served))
    print("bw_pct = %.2f" % max(rows[c]["bw"] for c in served))
    print("rej_low_db = %.2f" % min(rows[c]["rej_low"] for c in served))
    print("rej_high_db = %.2f" % min(rows[c]["rej_high"] for c in served))
    print("dac_ma = %.4f" % (operating[16][1] * 1e3))
    print("dac_off_ua = %.4f" % (-wake[0] * 1e6))
    print("dac_on_ma = %.4f" % (-wake[1] * 1e3))
    if rise is not None:
        print("tune_t63_ns = %.1f" % (rise * 1e9))
    if settle is not None:
        print("tune_settle_ns = %.1f" % (settle * 1e9))
    return 0


def settle_time(path, final, band):
    """Settling into final +- band and the 63% rise time, both from the enable edge."""
    data = np.loadtxt(path)
    time, vtune = data[:, 0], data[:, 1]
    after = time >= EDGE
    rising = np.nonzero(after & (vtune >= (1 - np.exp(-1)) * final))[0]
    rise = time[rising[0]] - EDGE if len(rising) else None
    outside = np.abs(vtune - final) > band
    hits = np.nonzero(after & outside)[0]
    if len(hits) == 0 or hits[-1] == len(time) - 1:
        return None, rise
    return time[hits[-1] + 1] - EDGE, rise


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"resonator_sweep: {error}", file=sys.stderr)
        sys.exit(1)
