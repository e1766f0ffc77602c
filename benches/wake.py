#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py   Wake-up of the whole macro with a 2.4 GHz tone
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, macro, netlist, rf, spice  # noqa: E402
from measure.envelope import envelope, first_rise, settle_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "build/logic/wake_sequencer.vvp"

TONES = {"main": 2.40e9, "telemetry": 1.43e9}
TONE_DBM = -40.0
CLOCK = 32e6
EDGE = 0.3e-9
EN_AT = 20e-9
RAMP = 100e-9
AFTER = 1300e-9
BAND_AT = 1200e-9
POINTS_PER_PERIOD = 16
TAIL = 100e-9

# Transient accuracy
# At the project's reltol of 1e-4, 40 ns of this transient took 41 CPU seconds,
# against 17 s at 1e-3. With trapezoidal steps of a sixteenth of the carrier
# period at 1e-3, the tone gain after ready lies 0.11 to 0.13 dB under the AC gain.
TRANSIENT_OPTIONS = ".options reltol=1e-3\n"

# Only these vectors are kept, because the whole front end's nodes over the
# transient would take gigabytes.
SAVED = "v(rf_out) v(en) v(band) v(bias_ok) v(ready) v(vdd) i(vdd)"

# Sequencer in the logic simulator
# The bridges switch at mid-supply with 50 ps delays, near the kit's cells, not the 1 ns default.
SEQUENCER_CARDS = """\
.model to_logic adc_bridge (in_low = {half} in_high = {half} rise_delay = 50p fall_delay = 50p)
.model to_analog dac_bridge (out_low = 0 out_high = {vdd} out_undef = {half} t_rise = 100p t_fall = 100p)
.model sequencer d_cosim (simulation = "ivlng" sim_args = ["sequencer"])
Aenter  [clk en band bias_ok] [clk_d en_d band_d ok_d] to_logic
Aseq    [clk_d en_d band_d ok_d] [ready_d] sequencer
Aleave  [ready_d] [ready_a] to_analog
Rready  ready_a ready 1k
Cready  ready 0 5f
Rclk    clk_src clk 100
Cclk    clk 0 5f
"""


def clock_source(vdd, start):
    period = 1 / CLOCK
    return f"Vclk clk_src 0 pulse(0 {vdd} {start:.4e} {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})\n"


def case_deck(corner, code, case, band, tone_hz):
    vdd = corner.vdd
    amplitude = 2 * np.sqrt(2 * 50 * 10 ** (TONE_DBM / 10) * 1e-3)
    tone = f"dc 0 sin(0 {amplitude:.6e} {tone_hz:.6e})"
    pin = None
    if case in ("enable", "band"):
        supply = f"{vdd}"
        enable = f"pwl(0 0 {EN_AT:.4e} 0 {EN_AT + EDGE:.4e} {vdd})"
        stop = EN_AT + AFTER
        start = ""
        if case == "band":
            # The tone lies in the new band, which the pin selects after the first wake.
            old, new = (1 - band.pin) * vdd, band.pin * vdd
            pin = f"pwl(0 {old} {BAND_AT:.4e} {old} {BAND_AT + EDGE:.4e} {new})"
            stop = BAND_AT + AFTER
    else:
        supply = f"pwl(0 0 {RAMP:.4e} {vdd})"
        enable = supply
        stop = 0.9 * RAMP + AFTER
        start = " uic"
    step = 1 / (tone_hz * POINTS_PER_PERIOD)
    cards = SEQUENCER_CARDS.format(half=0.5 * vdd, vdd=vdd)
    return (macro.front(corner, f"wake bench, {case} case, {band.name} band", code, ok_load=False,
                        supply=supply, source=tone, enable=enable, band=band, pin=pin)
            + clock_source(vdd, 3e-9) + cards
            + TRANSIENT_OPTIONS + f".save {SAVED}\n.control\nset num_threads=1\n"
            + f"tran {step:.4e} {stop:.4e} 0 {step:.4e}{start}\n"
            + f"write {case}.raw {SAVED}\n.endc\n"), amplitude


def band_change(time, plot, vdd, level_db, centres, final_db):
    """Settling and ready after the band pin's edge, from that edge."""
    zero = BAND_AT + 0.5 * EDGE
    ready = plot["v(ready)"].real
    fall = first_rise(time, -ready, -0.5 * vdd, after=zero)
    if fall is None:
        raise MeasureError("band: ready did not fall on the band change")
    again = first_rise(time, ready, 0.5 * vdd, after=fall)
    if again is None:
        raise MeasureError("band: ready never rose again after the band change")
    settle = settle_time(centres, level_db, final_db, 1.0, start=zero)
    return {"settle_ns": settle * 1e9, "ready_drop_ns": (fall - zero) * 1e9, "ready_ns": (again - zero) * 1e9,
            "ready_margin_ns": (again - zero - settle) * 1e9}


def measure_case(plot, vdd, amplitude, final_db, case, tone_hz):
    time = plot["time"].real
    centres, level = envelope(time, plot["v(rf_out)"].real, tone_hz)
    level_db = 20 * np.log10(np.maximum(2 * level / amplitude, 1e-12))
    if case == "band":
        result = band_change(time, plot, vdd, level_db, centres, final_db)
        tail = centres >= time[-1] - TAIL
        result["tone_gain_db"] = float(np.mean(level_db[tail]))
        return result

    if case == "enable":
        zero = first_rise(time, plot["v(en)"].real, 0.5 * vdd)
    else:
        zero = first_rise(time, plot["v(vdd)"].real, 0.9 * vdd)
    if zero is None:
        raise MeasureError(f"{case}: the start edge is missing")
    settle = settle_time(centres, level_db, final_db, 1.0, start=zero)

    ok = first_rise(time, plot["v(bias_ok)"].real, 0.5 * vdd, after=zero)
    ready = first_rise(time, plot["v(ready)"].real, 0.5 * vdd, after=zero)
    if ok is None or ready is None:
        raise MeasureError(f"{case}: {'bias_ok' if ok is None else 'ready'} never rose")

    # Clock phase
    # Ready moves by up to one period with the phase of the release against the clock,
    # so the latest and earliest times are taken from the release, not from this one run.
    release = max(ok, zero)
    period = 1 / CLOCK
    edges = 3e-9 + np.arange(0, 200) * period
    first_edge = edges[np.searchsorted(edges, release)]
    counted = ready - first_edge
    latest = release + period + counted - zero
    earliest = release + counted - zero

    tail = centres >= time[-1] - TAIL
    supply = -plot["i(vdd)"].real
    power = vdd * np.mean(supply[time >= time[-1] - TAIL]) * 1e3
    return {
        "settle_ns": settle * 1e9,
        "ready_ns": latest * 1e9,
        "earliest_ns": earliest * 1e9,
        "ok_ns": (ok - zero) * 1e9,
        "ready_sim_ns": (ready - zero) * 1e9,
        "tone_gain_db": float(np.mean(level_db[tail])),
        "power_mw": float(power),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=("enable", "ramp", "band"))
    parser.add_argument("--band", default="main", choices=sorted(macro.BANDS),
                        help="the band of the tone, entered at the band case's edge")
    arguments = parser.parse_args()
    case, band = arguments.case, macro.BANDS[arguments.band]
    tone_hz = TONES[band.name]

    corner = spice.Corner()
    print(netlist.simulation_view(corner, merged=netlist.DRAWN))
    if not SEQUENCER.is_file():
        raise MeasureError(f"{SEQUENCER} is missing; run make logic")
    link = corner.folder / "sequencer"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)

    bands, centres = macro.sweep(corner, "wake code search", band=band)
    code = rf.nearest_code(centres, tone_hz)
    final_db = rf.level_at(bands[code]["freq"], bands[code]["gain"], tone_hz)
    print(f"* code {code}, centre {centres[code] / 1e9:.4f} GHz, "
          f"AC gain at {tone_hz / 1e9:.2f} GHz {final_db:.3f} dB")

    deck, amplitude = case_deck(corner, code, case, band, tone_hz)
    spice.run(corner.folder, case, deck)
    (plot,) = spice.plots(corner.folder, case)
    result = measure_case(plot, corner.vdd, amplitude, final_db, case, tone_hz)
    print("* " + case + ": " + ", ".join(f"{key} {value:.3f}" for key, value in result.items()))

    if case == "band":
        for key in ("settle_ns", "ready_drop_ns", "ready_ns", "ready_margin_ns", "tone_gain_db"):
            print(f"{key} = {result[key]:.3f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    print(f"settle_ns = {result['settle_ns']:.2f}")
    print(f"ready_ns = {result['ready_ns']:.2f}")
    print(f"ready_margin_ns = {result['earliest_ns'] - result['settle_ns']:.2f}")
    print(f"tone_gain_db = {result['tone_gain_db']:.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
