# ----------------------------------------------------------------------------
# netlist.py   Simulation views of the extracted cell netlists
# ----------------------------------------------------------------------------
import re
from collections import OrderedDict

from measure import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Drawn cores
# Their fingers come out of the extraction one device each. A transient pays
# for every PSP instance alike, so the benches without mismatch samples run
# each group of fingers that share all four nets as one device with m.
DRAWN = ("lna_core", "resonator_core")
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Name of the subcircuit that each line of a netlist lies in (None outside any)."""
    inside = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
            yield inside, line
            continue
        yield inside, line
        if words and words[0].lower() == ".ends":
            inside = None


def _mos(line):
    """Nets, model and parameters of one MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    if any("=" in word for word in words[1:6]):
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MeasureError(f"cannot read the MOS line {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def merge_fingers(text, cells):
    """Write every group of MOS fingers that share all four nets, model, w and l as one device with m.

    Drain and source are swapped where a finger is drawn the other way round, and each
    merged device carries the mean junction area and perimeter of its fingers, so the
    total diode of the group is kept. Only the named subcircuits are touched.
    """
    found = set()
    out = []
    groups = OrderedDict()

    def flush():
        for (nets, model, rest), fingers in groups.items():
            name = fingers[0][0]
            count = sum(finger[2] for finger in fingers)
            means = {key: sum(finger[1][key] for finger in fingers) / count for key in JUNCTION}
            extra = " ".join(f"{key}={value}" for key, value in rest if key != "computed")
            junction = " ".join(f"{key}={means[key]:.6g}" for key in JUNCTION)
            out.append(f"{name} {' '.join(nets)} {model} {junction} {extra} m={count}".rstrip())
        groups.clear()

    for inside, line in subcircuits(text):
        parsed = _mos(line) if inside in cells else None
        if parsed is not None:
            found.add(inside)
        if parsed is None:
            if line.split()[:1] and line.split()[0].lower() == ".ends" and inside in cells:
                flush()
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        multiplier = int(round(number(params.pop("m", "1"))))
        if params.get("ng", "1") not in ("1", "1.0"):
            out.append(line)
            continue
        values = {key: number(params.pop(key, "0")) * multiplier for key in JUNCTION}

        # The kit computes all four junction values itself wherever as is zero
        computed = values["as"] <= 1e-50 * multiplier
        if computed:
            values = dict.fromkeys(JUNCTION, 0.0)
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = ((drain, gate, source, bulk), model, tuple(params.items()) + (("computed", computed),))
        groups.setdefault(key, []).append((name, values, multiplier))
    missing = set(cells) - found
    if missing:
        raise MeasureError(f"no MOS finger found in {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def rf_mode(text, cell):
    """Set the kit's RF mode (rfmode=1) on every MOS instance of one subcircuit."""
    out = []
    count = 0
    for inside, line in subcircuits(text):
        parsed = _mos(line) if inside == cell else None
        if parsed is not None:
            if re.search(r"\brfmode\s*=", line, re.I):
                raise MeasureError(f"{parsed[0]} in {cell} already sets rfmode")
            line = line.rstrip() + " rfmode=1"
            count += 1
        out.append(line)
    if count == 0:
        raise MeasureError(f"no MOS instance found in {cell}")
    return "\n".join(out) + "\n", count


def present(text, cells):
    """The named cells that the netlist defines."""
    defined = {line.split()[1] for inside, line in subcircuits(text) if line.split()[:1] == [".subckt"]}
    return tuple(cell for cell in cells if cell in defined)


def devices(text, cell):
    """Number of simulated MOS devices in one subcircuit."""
    return sum(1 for inside, line in subcircuits(text) if inside == cell and _mos(line) is not None)


def simulation_view(corner, merged=(), rf=()):
    """Write the cells as the simulator gets them and point the corner at that copy.

    Fingers of the cells in merged run as one device each, and every MOS
    finger of the cells in rf runs in the kit's RF mode. Returns a line for the log.
    """
    text = corner.netlist.read_text()
    notes = []
    for cell in rf:
        text, count = rf_mode(text, cell)
        notes.append(f"{count} {cell} fingers in the RF mode")
    if merged:
        before = {cell: devices(text, cell) for cell in merged}
        text = merge_fingers(text, merged)
        notes += [f"{cell} {before[cell]} MOS as {devices(text, cell)}" for cell in merged]
    corner.use_netlist("cells_view.spice", text)
    return "* " + ", ".join(notes)
