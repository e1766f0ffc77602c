# ----------------------------------------------------------------------------
# macro.py   Fixture and code sweep of the preselector front end
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, rf, spice

CODES = 32


@dataclass(frozen=True)
class Band:
    """One setting of the band pin with its channels and sweep grids."""

    name: str
    pin: int
    blocks: tuple
    search: tuple
    sweep: tuple
    code_sweep: tuple
    targets: tuple
    noise: tuple

    @property
    def edges(self):
        return self.blocks[0][0], self.blocks[-1][1]

    def coverage(self, centres):
        """Largest distance from a channel of any block to the nearest centre."""
        return max(rf.coverage(centres, low, high) for low, high in self.blocks)

    def largest_step(self, centres):
        return rf.largest_step(centres, *self.edges)


# Every code's passband lies inside the code sweep's grid, 8 MHz in the main
# band and 4 MHz in the telemetry band. Against the 2 MHz wide sweep they
# moved no tuned centre by more than 0.03 MHz in the main band at tt and
# 0.01 MHz in the telemetry band at tt, ss_cold and ff_hot. The wide sweep
# reaches 300 MHz beyond the band for rejection.
MAIN = Band("main", 0, ((2.36e9, 2.50e9),), (2.05e9, 2.85e9), (1.8e9, 3.2e9, 701), (1.96e9, 2.96e9, 126),
            (2.36e9, 2.43e9, 2.50e9), (2.30e9, 2.56e9, 53))
TELEMETRY = Band("telemetry", 1, ((1.395e9, 1.400e9), (1.427e9, 1.432e9)), (1.20e9, 1.65e9),
                 (0.9e9, 1.9e9, 501), (1.10e9, 1.78e9, 171), (1.395e9, 1.400e9, 1.427e9, 1.432e9),
                 (1.35e9, 1.48e9, 27))
BANDS = {band.name: band for band in (MAIN, TELEMETRY)}

# Source and load
# Both 50 ohm ends are noiseless, so the noise figure holds only the macro's own noise.
FIXTURE = """\
Vdd      vdd      0        {supply}
Vrf      rf_src   {return_node:<8} {source}
Rsource  rf_src   rf_in    50 noisy=0
Rload    rf_out   0        50 noisy=0
Ven      en_src   0        {enable}
Ren      en_src   en       1k
Vband    band_src 0        {band}
Rband    band_src band     1k
"""

PARENTS = ("lna", "resonator", "resonator_low", "rf_front")
FRONT = "Xdut rf_in rf_out tune4 tune3 tune2 tune1 tune0 band en bias_ok vdd 0 rf_front\n"


def bits(code, vdd):
    """Tune-bit sources behind 1 kohm, tune4 the MSB."""
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"Vt{bit} t{bit}_src 0 {level}")
        lines.append(f"Rt{bit} t{bit}_src tune{bit} 1k")
    return "\n".join(lines) + "\n"


def fixture(corner, supply=None, source="dc 0 ac 1", enable=None, return_node="0", band=MAIN, pin=None):
    """Supply, RF ports, enable and band pin. pin overrides the band's own level with a source."""
    return FIXTURE.format(supply=supply or f"{corner.vdd}", source=source, enable=enable or f"{corner.vdd}",
                          return_node=return_node, band=pin or f"{band.pin * corner.vdd}")


def set_code(code, vdd):
    return [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]


def front(corner, title, code=0, ok_load=True, **sources):
    """Title, models, cells, fixture and tune bits around the front end at one code.

    bias_ok is loaded by a sequencer input unless the bench brings the sequencer.
    """
    return (f"* {title} at {corner.name}\n" + corner.preamble(*PARENTS)
            + fixture(corner, **sources) + bits(code, corner.vdd) + "Cok bias_ok 0 5f\n" * ok_load + FRONT)


def operating_point(corner, title, code=0, band=MAIN):
    """.nodeset cards for every node of the front end, from one operating point at a code.

    Without them the bias loop sends every code's operating point through gmin
    stepping, some 500 Newton iterations, which cost more than the AC sweep itself.
    """
    deck = front(corner, title, code, band=band) + ".control\nset num_threads=1\nop\nwrite op.raw all\n.endc\n"
    spice.run(corner.folder, "op", deck)
    (plot,) = spice.plots(corner.folder, "op")
    nodes = [name for name in plot.vectors if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise MeasureError("the operating point holds no node voltage")
    return "".join(f".nodeset {name}={plot[name][0].real:.6g}\n" for name in nodes)


def sweep_deck(corner, title, codes=range(CODES), grid=None, name="sweep", nodesets="", band=MAIN):
    """AC deck of the front end at the given codes, on the band's code grid unless given one."""
    start, stop, points = grid or band.code_sweep

    # Each code's plot is dropped once written, because ngspice keeps every
    # node of every plot, which took 2.4 GB over the 32 codes.
    lines = [".control", "set num_threads=1", "set appendwrite"]
    for code in codes:
        lines += set_code(code, corner.vdd)
        lines += [f"ac lin {points} {start} {stop}", f"write {name}.raw v(rf_in) v(rf_out)", "destroy all"]
    lines += [".endc"]
    return front(corner, title, band=band) + nodesets + "\n".join(lines) + "\n"


def analyse(plot, band=MAIN):
    """Passband, rejection and match of one code's AC plot, 50 ohm at both ends."""
    freq = plot["frequency"].real
    s21 = 2 * plot["v(rf_out)"]
    s11 = 2 * plot["v(rf_in)"] - 1
    gain = rf.db20(s21)
    found = rf.passband(freq, gain, *band.search)
    found.update(freq=freq, gain=gain, s11=rf.db20(s11))
    return found


def skirts(band):
    """Rejection on both sides and worst match of a chosen code's passband."""
    low, high = rf.rejection(band["freq"], band["gain"], band)
    return dict(band, rej_low_db=low, rej_high_db=high,
                s11_db=rf.worst_match(band["freq"], band["s11"], band["centre_hz"]))


def analyse_sweep(plots, report=print, band=MAIN):
    """Every code's passband (None where none was found) and the array of centres."""
    if len(plots) != CODES:
        raise MeasureError(f"expected {CODES} AC plots, found {len(plots)}")
    bands = []
    for code, plot in enumerate(plots):
        try:
            bands.append(analyse(plot, band))
        except MeasureError as error:
            report(f"* code {code}: {error}")
            bands.append(None)
    centres = np.array([band["centre_hz"] if band else np.nan for band in bands])
    if not np.any(np.isfinite(centres)):
        raise MeasureError("no code gave a passband")
    return bands, centres


def sweep(corner, title, nodesets=None, band=MAIN):
    """Run the code sweep of the front end and analyse it."""
    nodesets = operating_point(corner, title, band=band) if nodesets is None else nodesets
    spice.run(corner.folder, "sweep", sweep_deck(corner, title, nodesets=nodesets, band=band))
    return analyse_sweep(spice.plots(corner.folder, "sweep"), band=band)


def wide(corner, title, codes, nodesets="", band=MAIN):
    """The passbands of a few codes over the whole 2 MHz grid, for rejection and match."""
    codes = list(codes)
    spice.run(corner.folder, "wide", sweep_deck(corner, title, codes, band.sweep, "wide", nodesets, band))
    plots = spice.plots(corner.folder, "wide")
    if len(plots) != len(codes):
        raise MeasureError(f"expected {len(codes)} wide AC plots, found {len(plots)}")
    return {code: analyse(plot, band) for code, plot in zip(codes, plots)}
