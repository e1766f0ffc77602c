#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Verilog-A model fitted from block runs, against the transistors
# ----------------------------------------------------------------------------
import csv
import os
import re
import sys
from pathlib import Path

# One core a run, numpy's too
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, fit, macro, netlist, rf, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model/preselector.va"
OSDI = ROOT / "build/model/preselector.osdi"

TARGETS = (2.36e9, 2.43e9, 2.50e9)
COMPARED = (2.33e9, 2.53e9)
REFERENCE = 2.43e9
LEVELS = 5
LNA_SWEEP = (1.8e9, 3.2e9, 141)

# KLU factors the RF-mode resonator core about a third faster than the default
# solver. It takes no .nodeset and breaks .noise, so it stays in this block run.
RESONATOR_OPTIONS = ".options klu\n"
CURVE_STEP = 4


# ----------------------------------------------------------------------------
# Cell values from the netlists
# ----------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def subcircuit(path, name):
    """Device lines of one subcircuit, continuation lines joined and comments dropped."""
    lines, inside = [], False
    for raw in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        line = raw.split("$", 1)[0].strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"{path} holds no whole subcircuit {name}")


def device(lines, model, nets):
    """Parameter text of the one device of this model between these two nets."""
    found = []
    for line in lines:
        words = line.split()
        if model in (word.lower() for word in words):
            at = [word.lower() for word in words].index(model)
            if {words[1].lower(), words[2].lower()} == set(nets):
                found.append(" ".join(words[at + 1:]))
    if len(found) != 1:
        raise MeasureError(f"expected one {model} between {' and '.join(nets)}, found {len(found)}")
    return found[0]


def coil_value(path, cell, nets):
    parameters = device(subcircuit(path, cell), "coil", nets)
    found = re.search(r"\bl\s*=\s*(\S+)", parameters)
    if not found:
        raise MeasureError(f"the coil between {' and '.join(nets)} in {path} has no l")
    return number(found[1])


def string_units(netlist):
    units = sum(1 for line in subcircuit(netlist, "tune_dac") if " rppd " in f" {line.lower()} ")
    if units < 2:
        raise MeasureError("the tune_dac netlist holds no resistor string")
    return units


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def control(lines):
    return ".control\nset num_threads=1\nset appendwrite\n" + "\n".join(lines) + "\n.endc\n"


def dac_run(corner):
    """vtune, the string top and the five levels at every code, and the supply current."""
    outputs = "v(vtune) v(xdac.top) " + " ".join(f"v(vlev{level})" for level in range(1, LEVELS + 1)) + " i(vdd)"
    lines = []
    for code in range(macro.CODES):
        lines += macro.set_code(code, corner.vdd) + ["op", f"write dac.raw {outputs}"]
    deck = (f"* model bench: tune_dac at every code at {corner.name}\n" + corner.preamble()
            + f"Vdd vdd 0 {corner.vdd}\nVen en_src 0 {corner.vdd}\nRen en_src en 1k\n" + macro.bits(0, corner.vdd)
            + "Xdac tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd 0 tune_dac\n"
            + control(lines))
    spice.run(corner.folder, "dac", deck)
    plots = spice.plots(corner.folder, "dac")
    if len(plots) != macro.CODES:
        raise MeasureError(f"expected {macro.CODES} DAC operating points, found {len(plots)}")

    def value(name):
        return np.array([plot[name][0].real for plot in plots])

    return dict(vtune=value("v(vtune)"), top=value("v(xdac.top)"), supply=-value("i(vdd)"),
                levels=np.array([value(f"v(vlev{level})")[0] for level in range(1, LEVELS + 1)]))


def coil_run(corner, values):
    """Impedance of the project's coil model at each inductance, at the reference frequency."""
    lines = [f"Vc{index} c{index} 0 dc 0 ac 1\nXc{index} c{index} 0 coil l={value:.6e}"
             for index, value in enumerate(values)]
    currents = " ".join(f"i(vc{index})" for index in range(len(values)))
    deck = (f"* model bench: coils at {corner.name}\n" + corner.preamble() + "\n".join(lines) + "\n"
            + control([f"ac lin 1 {REFERENCE} {REFERENCE}", f"write coils.raw {currents}"]))
    spice.run(corner.folder, "coils", deck)
    (plot,) = spice.plots(corner.folder, "coils")
    return [fit.coil(REFERENCE, -1 / plot[f"i(vc{index})"][0]) for index in range(len(values))]


# Every port of the resonator core sits on a source, so each drive gives one
# column of its admittance matrix.
RESONATOR_PORTS = ("res_in", "rf_out", "node_a", "node_b", "node_s", "vtune") + tuple(
    f"vlev{level}" for level in range(1, LEVELS + 1)) + ("vss",)


def resonator_run(corner, biases, levels, middle):
    """Admittance columns of the extracted resonator core.

    node_a and node_b are driven at every bias, and the taps, stub bypass and
    level nets once, at the middle bias.
    """
    sources = []
    for port in RESONATOR_PORTS:
        level = levels[int(port[4:]) - 1] if port.startswith("vlev") else 0.0
        sources.append(f"V{port} p_{port} 0 dc {level:.6f} ac 0")
    currents = " ".join(f"i(v{port})" for port in RESONATOR_PORTS)
    tuned = ("node_a", "node_b", "node_s", "vtune")

    def bias(voltage):
        return [f"alter v{port} dc = {voltage:.6f}" for port in tuned]

    def drive(port):
        return [f"alter v{port} acmag = 1", f"ac lin 1 {REFERENCE} {REFERENCE}", f"write resonator.raw {currents}",
                f"alter v{port} acmag = 0"]

    lines = []
    for voltage in biases:
        lines += bias(voltage) + drive("node_a") + drive("node_b")
    once = ("res_in", "rf_out", "node_s") + tuple(f"vlev{level}" for level in range(1, LEVELS + 1))
    lines += bias(middle)
    for port in once:
        lines += drive(port)
    deck = (f"* model bench: resonator_core admittance at {corner.name}\n" + corner.preamble() + RESONATOR_OPTIONS
            + "\n".join(sources)
            + "\nXres " + " ".join(f"p_{port}" for port in RESONATOR_PORTS) + " resonator_core\n" + control(lines))
    spice.run(corner.folder, "resonator", deck)
    plots = spice.plots(corner.folder, "resonator")
    if len(plots) != 2 * len(biases) + len(once):
        raise MeasureError(f"expected {2 * len(biases) + len(once)} resonator AC plots, found {len(plots)}")

    # Current into the circuit at each port, for a 1 V drive
    def column(plot):
        return {port: -plot[f"i(v{port})"][0] for port in RESONATOR_PORTS}

    swept = [(column(a), column(b)) for a, b in zip(plots[0:2 * len(biases):2], plots[1:2 * len(biases):2])]
    return swept, dict(zip(once, (column(plot) for plot in plots[2 * len(biases):])))


SWITCH_PORTS = ("lna_out", "high_in", "high_out", "rf_out")


def switch_run(corner):
    """Admittance columns of the band switches with the band pin low, each port driven in turn."""
    sources = "\n".join(f"V{port} s_{port} 0 dc 0 ac 0" for port in SWITCH_PORTS)
    currents = " ".join(f"i(v{port})" for port in SWITCH_PORTS)
    lines = []
    for port in SWITCH_PORTS:
        lines += [f"alter v{port} acmag = 1", f"ac lin 1 {REFERENCE} {REFERENCE}", f"write switch.raw {currents}",
                  f"alter v{port} acmag = 0"]
    deck = (f"* model bench: band switches at {corner.name}\n" + corner.preamble() + sources
            + f"\nVdd vdd 0 {corner.vdd}\nXsel s_lna_out s_high_in s_high_out s_low_in s_low_out s_rf_out 0 vdd 0 "
            + "band_switch\n" + control(lines))
    spice.run(corner.folder, "switch", deck)
    plots = spice.plots(corner.folder, "switch")
    if len(plots) != len(SWITCH_PORTS):
        raise MeasureError(f"expected {len(SWITCH_PORTS)} band switch AC plots, found {len(plots)}")
    return {driven: {port: -plot[f"i(v{port})"][0] for port in SWITCH_PORTS}
            for driven, plot in zip(SWITCH_PORTS, plots)}


def idle_level_run(corner, levels, middle):
    """Capacitance that the telemetry-band resonator hangs on each level net in the main band.

    Its ports are held at ground by the band switches' shunts, and its tune
    feed sits at the middle code's voltage.
    """
    names = [f"vlev{level}" for level in range(1, LEVELS + 1)]
    sources = [f"V{name} l_{name} 0 dc {voltage:.6f} ac 0" for name, voltage in zip(names, levels)]
    currents = " ".join(f"i(v{name})" for name in names)
    lines = []
    for name in names:
        lines += [f"alter v{name} acmag = 1", f"ac lin 1 {REFERENCE} {REFERENCE}", f"write idle.raw {currents}",
                  f"alter v{name} acmag = 0"]
    deck = (f"* model bench: idle telemetry-band resonator at {corner.name}\n" + corner.preamble("resonator_low")
            + "\n".join(sources) + f"\nVtune l_vtune 0 dc {middle:.6f}\n"
            + "Xlow 0 0 l_vtune " + " ".join(f"l_{name}" for name in names) + " 0 resonator_low\n" + control(lines))
    spice.run(corner.folder, "idle", deck)
    plots = spice.plots(corner.folder, "idle")
    if len(plots) != LEVELS:
        raise MeasureError(f"expected {LEVELS} idle resonator AC plots, found {len(plots)}")
    return [capacitance(-plot[f"i(v{name})"][0]) for name, plot in zip(names, plots)]


def passive_run(corner, parts):
    """Admittance of single kit devices, each copied from the netlist with its own geometry."""
    lines = []
    for index, (model, parameters) in enumerate(parts):
        body = " 0" if model == "rppd" else ""
        lines.append(f"Vp{index} p{index} 0 dc 0 ac 1\nXp{index} p{index} 0{body} {model} {parameters}")
    currents = " ".join(f"i(vp{index})" for index in range(len(parts)))
    deck = (f"* model bench: LNA passives at {corner.name}\n" + corner.preamble() + "\n".join(lines) + "\n"
            + control([f"ac lin 1 {REFERENCE} {REFERENCE}", f"write passives.raw {currents}"]))
    spice.run(corner.folder, "passives", deck)
    (plot,) = spice.plots(corner.folder, "passives")
    return [-plot[f"i(vp{index})"][0] for index in range(len(parts))]


def lna_run(corner):
    """S-parameters between 50 ohm ports and input noise of the LNA, biased by bias_ref."""
    start, stop, points = LNA_SWEEP
    sweep = f"lin {points} {start} {stop}"
    deck = (f"* model bench: LNA with bias_ref at {corner.name}\n" + corner.preamble("lna")
            + f"Vdd vdd 0 {corner.vdd}\nVen en_src 0 {corner.vdd}\nRen en_src en 1k\n"
            + "Xbias en ibias pchg bias_ok vdd 0 bias_ref\nCok bias_ok 0 5f\n"
            + "Xlna p1 p2 ibias pchg 0 vdd 0 lna\n"
            + "V1 s1 0 dc 0 ac 1\nR1 s1 p1 50 noisy=0\nV2 s2 0 dc 0 ac 0\nR2 s2 p2 50 noisy=0\n"
            + control([f"ac {sweep}", "write lna.raw v(p1) v(p2)",
                       "alter v1 acmag = 0", "alter v2 acmag = 1",
                       f"ac {sweep}", "write lna.raw v(p1) v(p2)",
                       "alter v1 acmag = 1", "alter v2 acmag = 0",
                       f"noise v(p2) v1 {sweep}", "setplot previous", "write lna.raw inoise_spectrum"]))
    spice.run(corner.folder, "lna", deck)
    forward, reverse, noise = spice.plots(corner.folder, "lna")
    freq = forward["frequency"].real
    return dict(freq=freq, s11=2 * forward["v(p1)"] - 1, s21=2 * forward["v(p2)"], s22=2 * reverse["v(p2)"] - 1,
                noise=np.abs(noise["inoise_spectrum"]))


# ----------------------------------------------------------------------------
# Parameter extraction
# ----------------------------------------------------------------------------

def capacitance(admittance):
    return admittance.imag / (2 * np.pi * REFERENCE)


def dac_parameters(netlist, dac, vdd):
    units = string_units(netlist)
    top = float(np.mean(dac["top"]))
    taps = fit.string_taps(dac["vtune"], top, units)
    zero, offset = fit.code_taps(taps)
    level_taps = fit.string_taps(dac["levels"], top, units)
    current = float(np.mean(dac["supply"]))
    unit = top / units / current
    header = (vdd - top) / current
    p = dict(string_top_voltage=top, string_units=units, unit_resistance=unit, header_resistance=header,
             zero_code_tap=zero, code_tap_offset=offset)
    p.update({f"level_{level + 1}_tap": int(tap) for level, tap in enumerate(level_taps)})
    return p


def resonator_parameters(swept, once, biases, levels):
    """Taps, fixed capacitors, sub-bank C-V laws, depletion share and loss of the resonator core."""
    p = {}
    node_a = [a for a, _ in swept]
    node_b = [b for _, b in swept]
    p["input_tap_capacitance"] = float(np.mean([-capacitance(a["res_in"]) for a in node_a]))
    p["output_tap_capacitance"] = float(np.mean([-capacitance(b["rf_out"]) for b in node_b]))
    p["cross_capacitance"] = -capacitance(once["res_in"]["rf_out"])
    p["input_capacitance"] = -capacitance(once["res_in"]["vss"])
    p["output_capacitance"] = -capacitance(once["rf_out"]["vss"])
    p["bleed_resistance"] = 1 / once["res_in"]["res_in"].real
    p["stub_bypass_capacitance"] = -capacitance(once["node_s"]["vss"])
    for level in range(1, LEVELS + 1):
        p[f"level_{level}_capacitance"] = -capacitance(once[f"vlev{level}"]["vss"])

    # One C-V law a level, fitted to the mean of the node_a and node_b sub-banks
    laws = []
    for level in range(1, LEVELS + 1):
        channel = np.array([-(capacitance(a[f"vlev{level}"]) + capacitance(b[f"vlev{level}"])) / 2 for a, b in swept])
        try:
            laws.append(fit.fit_channel(biases - levels[level - 1], channel))
        except MeasureError as error:
            if "does not rise" not in str(error):
                raise

            # A sub-bank that never leaves depletion over the codes is a fixed capacitance.
            print(f"* sub-bank {level} stays in depletion over every code, so its law is flat")
            laws.append(dict(overlap=float(np.mean(channel)), oxide=0.0, threshold=float(np.max(biases)) + 1.0,
                             slope=0.04, incline=0.0, error=float(np.max(np.abs(channel - np.mean(channel))))))
        for key in ("overlap", "oxide", "threshold", "slope", "incline"):
            p[f"bank_{level}_{key}"] = laws[-1][key]
    channels = sum(fit.channel_capacitance(biases - voltage, law["overlap"], law["oxide"], law["threshold"],
                                           law["slope"], law["incline"]) for voltage, law in zip(levels, laws))
    shares = [fit.depleted_capacitance(biases - voltage, law["oxide"], law["threshold"], law["slope"])
              for voltage, law in zip(levels, laws)]

    # Fixed capacitance of each node and each sub-bank's depletion share
    count = len(biases)
    first = np.concatenate([np.ones(count), np.zeros(count)])
    ground = np.concatenate([[-capacitance(a["vss"]) for a in node_a], [-capacitance(b["vss"]) for b in node_b]])
    (fixed_a, fixed_b, *ratios), ground_error = fit.fit_linear(
        [first, 1 - first] + [np.tile(share, 2) for share in shares], ground, "node ground capacitance")
    p.update(node_a_fixed_capacitance=fixed_a, node_b_fixed_capacitance=fixed_b)
    p.update({f"bank_{level}_depletion": float(ratio) for level, ratio in enumerate(ratios, 1)})
    depleted = sum(ratio * share for ratio, share in zip(ratios, shares))

    # Loss of each node against its summed channel capacitance
    loss = np.concatenate([[a["node_a"].real for a in node_a], [b["node_b"].real for b in node_b]])
    (floor, slope), _ = fit.fit_linear([np.ones(2 * count), np.tile(channels, 2)], loss, "node loss")
    p.update(node_loss_floor=floor, node_loss_slope=slope)

    # Whole node capacitance given back by the laws, taps included
    total_a = np.array([capacitance(a["node_a"]) for a in node_a])
    total_b = np.array([capacitance(b["node_b"]) for b in node_b])
    law_a = channels + depleted + fixed_a + p["input_tap_capacitance"]
    law_b = channels + depleted + fixed_b + p["output_tap_capacitance"]
    return p, dict(channel_ff=1e15 * max(law["error"] for law in laws), ground_ff=1e15 * ground_error,
                   node_pct=100 * max(np.max(np.abs(law_a / total_a - 1)), np.max(np.abs(law_b / total_b - 1))),
                   asymmetry_pct=100 * np.max(np.abs(total_b / total_a - 1)))


def switch_parameters(columns):
    """Series resistance and shunt admittances of the two band switches in the main band's path."""
    p = {}
    for name, (outer, inner), (outer_side, inner_side) in (
            ("input", ("lna_out", "high_in"), ("lna", "input")),
            ("output", ("rf_out", "high_out"), ("load", "output"))):
        series = -columns[outer][inner]
        p[f"switch_{name}_resistance"] = float((1 / series).real)
        for side, port in ((outer_side, outer), (inner_side, inner)):
            shunt = columns[port][port] - series
            p[f"switch_{side}_conductance"] = max(float(shunt.real), 0.0)
            p[f"switch_{side}_capacitance"] = max(capacitance(shunt), 0.0)
    return p


def lna_parameters(corner, netlist, lna, coils):
    """The LNA two-port from its S-parameters, with its output network from the netlist."""
    lines = subcircuit(netlist, "lna_core")
    parts = [("cap_cmim", device(lines, "cap_cmim", ("drain", "lna_out"))),
             ("rppd", device(lines, "rppd", ("drain", "vdd"))),
             ("rppd", device(lines, "rppd", ("lna_out", "vss")))]
    match, drain, output = passive_run(corner, parts)
    known = dict(lna_match_capacitance=capacitance(match), lna_drain_resistance=1 / drain.real,
                 lna_output_resistance=1 / output.real,
                 lna_drain_inductance=coils["drain"][0], lna_drain_coil_resistance=coils["drain"][1],
                 lna_output_inductance=coils["output"][0], lna_output_coil_resistance=coils["output"][1],
                 lna_input_inductance=coils["gate"][0] + coils["source"][0])
    p, errors = fit.fit_lna(lna["freq"], lna["s11"], lna["s21"], lna["s22"], known)
    p["lna_input_noise"] = float(np.interp(REFERENCE, lna["freq"], lna["noise"]))
    return p, errors


# ----------------------------------------------------------------------------
# Model and transistor sweeps
# ----------------------------------------------------------------------------

def model_card(p):
    lines = [".model preselector_fit preselector"]
    for name, value in p.items():
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.9e}"
        lines.append(f"+ {name}={text}")
    return "\n".join(lines) + "\n"


def va_parameters():
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", SOURCE.read_text(), re.M)
    if not names:
        raise MeasureError(f"{SOURCE} declares no parameter")
    return set(names)


def fixture(code):
    """One model instance at a code, between a 50 ohm source and a 50 ohm load."""
    return (f"Vs{code} s{code} 0 dc 0 ac 1\nRs{code} s{code} i{code} 50 noisy=0\n"
            f"N{code} i{code} o{code} 0 preselector_fit code={code}\nRl{code} o{code} 0 50 noisy=0")


def model_run(corner, p):
    """AC of the model at every code, each code in its own 50 ohm fixture."""
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI} is missing or older than {SOURCE}; build it with make model")
    missing = va_parameters() - set(p)
    if missing:
        raise MeasureError(f"the fit left model parameters unset: {', '.join(sorted(missing))}")
    start, stop, points = macro.MAIN.sweep
    lines = [fixture(code) for code in range(macro.CODES)]
    outputs = " ".join(f"v(i{code}) v(o{code})" for code in range(macro.CODES))
    deck = (f"* model bench: Verilog-A model at every code at {corner.name}\n.temp {corner.temp}\n" + model_card(p)
            + "\n".join(lines) + "\n"
            + control([f"pre_osdi {OSDI}", f"ac lin {points} {start} {stop}", f"write model.raw {outputs}"]))
    spice.run(corner.folder, "model", deck)
    (plot,) = spice.plots(corner.folder, "model")
    freq = plot["frequency"].real
    bands = []
    for code in range(macro.CODES):
        try:
            band = macro.analyse({"frequency": freq, "v(rf_in)": plot[f"v(i{code})"], "v(rf_out)": plot[f"v(o{code})"]})
            bands.append(macro.skirts(band))
        except MeasureError as error:
            print(f"* model code {code}: {error}")
            bands.append(None)
    return bands


def model_noise(corner, p, chosen):
    """Noise figure of the model at the chosen codes and centres."""
    lines, fixtures = [], []
    for code, centre in chosen:
        fixtures.append(fixture(code))
        lines += [f"noise v(o{code}) vs{code} lin 3 {centre - 1e6:.6e} {centre + 1e6:.6e}", "setplot previous",
                  "write model_noise.raw inoise_spectrum"]
    deck = (f"* model bench: Verilog-A model noise at {corner.name}\n.temp {corner.temp}\n" + model_card(p)
            + "\n".join(fixtures) + "\n" + control([f"pre_osdi {OSDI}"] + lines))
    spice.run(corner.folder, "model_noise", deck)
    plots = spice.plots(corner.folder, "model_noise")
    if len(plots) != len(chosen):
        raise MeasureError(f"expected {len(chosen)} model noise plots, found {len(plots)}")
    return [float(rf.noise_figure(np.interp(centre, plot["frequency"].real, np.abs(plot["inoise_spectrum"]))))
            for (_, centre), plot in zip(chosen, plots)]


def transistor_run(corner):
    """AC of the whole front end on transistors at every code, as the tune bench builds it."""
    nodesets = macro.operating_point(corner, "model bench, operating point")
    spice.run(corner.folder, "front", macro.sweep_deck(corner, "model bench, transistors", name="front",
                                                        nodesets=nodesets))
    plots = spice.plots(corner.folder, "front")
    if len(plots) != macro.CODES:
        raise MeasureError(f"expected {macro.CODES} front-end AC plots, found {len(plots)}")
    results = {}
    for code, plot in enumerate(plots):
        freq = plot["frequency"].real
        results[code] = dict(freq=freq, gain=rf.db20(2 * plot["v(rf_out)"]))
        try:
            results[code].update(macro.analyse(plot))
        except MeasureError as error:
            print(f"* transistor code {code}: {error}")
    return results


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

CODE_COLUMNS = ["code", "vtune_v", "model_centre_ghz", "model_lower_ghz", "model_upper_ghz", "model_bw_mhz",
                "model_peak_db", "model_gain_db", "model_rej_low_db", "model_rej_high_db", "transistor_centre_ghz"]


def write_codes(path, p, bands, transistors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODE_COLUMNS)
        for code, band in enumerate(bands):
            tap = p["zero_code_tap"] if code == 0 else p["code_tap_offset"] + code
            row = [code, f"{p['string_top_voltage'] * tap / p['string_units']:.5f}"]
            if band:
                row += [f"{band[key] / 1e9:.5f}" for key in ("centre_hz", "lower_hz", "upper_hz")]
                row += [f"{band['bandwidth_hz'] / 1e6:.2f}"]
                row += [f"{band[key]:.3f}" for key in ("peak_db", "gain_db", "rej_low_db", "rej_high_db")]
            else:
                row += [""] * 8
            transistor = transistors.get(code, {})
            row.append(f"{transistor['centre_hz'] / 1e9:.5f}" if "centre_hz" in transistor else "")
            writer.writerow(row)


def write_curves(path, bands, transistors):
    """S21 of the model and the transistors at the tuned codes, the transistors' only inside their grid."""
    codes = sorted(transistors)
    freq = bands[codes[0]]["freq"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_ghz"] + [f"{kind}_{code}_db" for code in codes for kind in ("model", "transistor")])
        for index in range(0, len(freq), CURVE_STEP):
            row = [f"{freq[index] / 1e9:.4f}"]
            for code in codes:
                grid, gain = transistors[code]["freq"], transistors[code]["gain"]
                inside = grid[0] <= freq[index] <= grid[-1]
                row += [f"{bands[code]['gain'][index]:.3f}",
                        f"{np.interp(freq[index], grid, gain):.3f}" if inside else ""]
            writer.writerow(row)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spice.Corner()
    print(netlist.simulation_view(corner, merged=("lna_core",), rf=("resonator_core", "resonator_low_core")))
    lna_cell, resonator_cell = ROOT / "cells/lna.spice", ROOT / "cells/resonator.spice"

    # DAC
    dac = dac_run(corner)
    p = dac_parameters(corner.netlist, dac, corner.vdd)
    print(f"* string: top {p['string_top_voltage']:.4f} V, unit {p['unit_resistance']:.1f} ohm, "
          f"header {p['header_resistance']:.1f} ohm, taps {p['zero_code_tap']} and {p['code_tap_offset']} + code, "
          "levels " + " ".join(str(p[f'level_{level}_tap']) for level in range(1, LEVELS + 1)))

    # Coils
    nets = {"arm_a": (resonator_cell, "resonator", ("node_a", "node_c")),
            "arm_b": (resonator_cell, "resonator", ("node_c", "node_b")),
            "stub": (resonator_cell, "resonator", ("node_c", "node_s")),
            "gate": (lna_cell, "lna", ("rf_in", "gin")), "source": (lna_cell, "lna", ("src", "vss")),
            "drain": (lna_cell, "lna", ("vdd", "drain")), "output": (lna_cell, "lna", ("lna_out", "vss"))}
    values = {name: coil_value(*where) for name, where in nets.items()}
    coils = dict(zip(values, coil_run(corner, list(values.values()))))
    for name in ("arm_a", "arm_b", "stub"):
        p.update({f"{name}_inductance": coils[name][0], f"{name}_resistance": coils[name][1]})

    # Resonator core
    vtune = np.sort(dac["vtune"])
    biases = np.unique(np.concatenate([vtune, 0.5 * (vtune[1:] + vtune[:-1])]))
    swept, once = resonator_run(corner, biases, dac["levels"], float(np.median(dac["vtune"])))
    found, quality = resonator_parameters(swept, once, biases, dac["levels"])
    p.update(found)
    print(f"* resonator core: C-V law within {quality['channel_ff']:.2f} fF a level, ground term within "
          f"{quality['ground_ff']:.2f} fF, node capacitance within {quality['node_pct']:.2f}%, "
          f"node_a against node_b {quality['asymmetry_pct']:.2f}%")

    # The idle telemetry-band resonator loads the level nets
    idle = idle_level_run(corner, dac["levels"], float(np.median(dac["vtune"])))
    for level, value in enumerate(idle, start=1):
        p[f"level_{level}_capacitance"] += value
    print("* idle telemetry-band resonator on the level nets: "
          + ", ".join(f"{1e12 * value:.3f}" for value in idle) + " pF")

    # Band switches
    found = switch_parameters(switch_run(corner))
    p.update(found)
    print(f"* band switches: {found['switch_input_resistance']:.2f} and {found['switch_output_resistance']:.2f} ohm, "
          f"shunts {1e15 * found['switch_lna_capacitance']:.1f}, {1e15 * found['switch_input_capacitance']:.1f}, "
          f"{1e15 * found['switch_output_capacitance']:.1f} and {1e15 * found['switch_load_capacitance']:.1f} fF")

    # LNA
    lna = lna_run(corner)
    found, errors = lna_parameters(corner, corner.netlist, lna, coils)
    p.update(found)
    inside = (lna["freq"] >= 2.2e9) & (lna["freq"] <= 2.7e9)
    print(f"* LNA fit, largest error from 2.2 to 2.7 GHz: s11 {np.max(errors['s11'][inside]):.3f}, "
          f"s21 {np.max(errors['s21'][inside]):.2f} dB, s22 {np.max(errors['s22'][inside]):.3f}")

    # Model over every code
    bands = model_run(corner, p)
    centres = np.array([band["centre_hz"] if band else np.nan for band in bands])
    if not np.any(np.isfinite(centres)):
        raise MeasureError("no code of the model gave a passband")
    print("* code  model_ghz  gain_db  bw_pct")
    for code, band in enumerate(bands):
        if band:
            print(f"* {code:4d}  {band['centre_hz'] / 1e9:9.4f}  {band['gain_db']:7.2f}  "
                  f"{100 * band['bandwidth_hz'] / band['centre_hz']:6.2f}")

    print(f"coverage_mhz = {macro.MAIN.coverage(centres[np.isfinite(centres)]) / 1e6:.3f}")

    # Transistors at every code
    transistors = transistor_run(corner)
    compared = []
    for code in range(macro.CODES):
        transistor_centre = transistors[code].get("centre_hz")
        if transistor_centre is None or not np.isfinite(centres[code]):
            continue
        error = centres[code] - transistor_centre
        compared.append((code, transistor_centre, error))
        print(f"* code {code:2d}: model {centres[code] / 1e9:.4f} GHz, transistors {transistor_centre / 1e9:.4f} GHz, "
              f"error {error / 1e6:+7.2f} MHz, gain {bands[code]['gain_db']:6.2f} against "
              f"{transistors[code]['gain_db']:6.2f} dB")
    inside = [abs(error) for _, centre, error in compared if COMPARED[0] <= centre <= COMPARED[1]]

    # Agreement at the codes that the model tunes to the three channels
    codes = sorted({rf.nearest_code(centres, target) for target in TARGETS})
    errors = [100 * abs(centres[code] - transistors[code]["centre_hz"]) / transistors[code]["centre_hz"]
              for code in codes if "centre_hz" in transistors[code]]
    figures = model_noise(corner, p, [(code, centres[code]) for code in codes])
    print("* model noise figure: " + ", ".join(f"code {code} {nf:.2f} dB" for code, nf in zip(codes, figures)))

    write_codes(corner.folder / "model.csv", p, bands, transistors)
    write_curves(corner.folder / "model_curves.csv", bands, {code: transistors[code] for code in codes})
    (corner.folder / "model.cir").write_text(model_card(p))

    # A code whose transistor passband was not found leaves the agreement unmeasured.
    if len(errors) == len(codes):
        print(f"fc_error_pct = {rf.worst(errors, 'max'):.4f}")
    if inside:
        print(f"centre_error_mhz = {rf.worst(inside, 'max') / 1e6:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
