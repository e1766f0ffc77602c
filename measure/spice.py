# ----------------------------------------------------------------------------
# spice.py   ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

from measure import MeasureError, rawfile

ROOT = Path(__file__).resolve().parents[1]

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find a valid modelname|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|is not a valid .* line", re.I | re.M)


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the bench runs under signoff, which sets SIGNOFF_* ({error} is missing)") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")

    def use_netlist(self, name, text):
        """Simulate a view of the cells written into the run folder in place of signoff's netlist."""
        path = self.folder / name
        path.write_text(text)
        self.netlist = path

    def preamble(self, *parents):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "cells" / (name + ".spice")}"' for name in parents]
        return "\n".join(lines) + "\n"


def run(folder, name, deck):
    """Run one deck in batch mode in folder. Returns the log; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or found:
        raise MeasureError(f"ngspice failed on {path}: " + "; ".join(found[:3] or [f"exit code {done.returncode}"]))
    return log


def plots(folder, name):
    return rawfile.read(Path(folder) / f"{name}.raw")


def cpu_seconds():
    """CPU time of this bench and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
