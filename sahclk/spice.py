"""Running ngspice from the command benches, at signoff's corner or a development corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "coil", "ilfd", "tspc16", "outbuf"]

# Development corners, as in the specification's limits; signoff passes its own header instead
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical", "fref": 46.9e6},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high", "fref": 48.0e6},
    "ff_cold": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low", "fref": 45.8e6},
}

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


GMIN_ATTEMPT = re.compile(r"Note: Starting dynamic gmin stepping\n(?:(?!Note: ).*\n)*?Warning: Dynamic gmin stepping failed\n")


class SimulationError(RuntimeError):
    """ngspice failed or printed an error, so its results are worthless."""


class Corner:
    """Where the bench runs: signoff's environment when it is set, else a named development corner."""

    def __init__(self, name=None, tag="run"):
        environment = os.environ
        if name is None and environment.get("SIGNOFF_HEADER"):
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.fref = float(environment["SIGNOFF_FREF"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
            return
        name = name or "tt"
        if name not in CORNERS:
            raise SimulationError(f"no corner {name!r}; there are {', '.join(CORNERS)}")
        corner = CORNERS[name]
        self.name, self.vdd, self.temp, self.fref = name, corner["vdd"], corner["temp"], corner["fref"]
        self.folder = ROOT / "build" / "runs" / f"{name}-{tag}"
        self.header = _development_header(corner)
        self.netlist = "\n".join(path.read_text() for cell in CELLS if (path := ROOT / "cells" / f"{cell}.spice").exists())

    @classmethod
    def anywhere(cls, name, settings, folder, netlist):
        """A corner of any process, supply, temperature and passives, with its own run folder and netlist.

        settings holds the keys of CORNERS. Without fref the header defines
        none, so a deck that needs one fails.
        """
        corner = cls.__new__(cls)
        corner.name, corner.vdd, corner.temp = name, settings["vdd"], settings["temp"]
        corner.fref = settings.get("fref", float("nan"))
        corner.folder = Path(folder)
        header = _development_header({"fref": corner.fref} | dict(settings))
        corner.header = header if "fref" in settings else re.sub(r"(?m)^\.param fref=.*\n?", "", header)
        corner.netlist = netlist
        return corner

    def deck(self, title, body):
        """A whole deck: title, models, corner, cells and the bench's own lines."""
        return "\n".join([title, self.header, self.netlist, body, ".end", ""])


def _development_header(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"no model library at {library}")
    found = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise SimulationError(f"{library} has no section {corner['process']}")
    lines = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        if corner["res"] != "typical":
            # The kit pairs its passive corners with typical devices, so the slow and fast ones are swapped in
            line = line.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
            line = line.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
        if line.startswith("."):
            lines.append(line)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param fref={corner['fref']}"]
    return "\n".join(lines)


def run(corner, name, deck):
    """Run one deck in batch mode in the corner's folder and return its printed output."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (corner.folder / ".spiceinit").write_text(STARTUP)
        environment["SPICE_USERINIT_DIR"] = str(corner.folder)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    # A failed dynamic gmin stepping can print range errors of a resistor model on its way.
    # ngspice then goes on to true gmin or source stepping, so those lines alone are dropped.
    text = GMIN_ATTEMPT.sub("", text)
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice printed '{found.group(0).strip()}' on {path}; see {log}")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} has no header of vector names")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns under {len(names)} names, or too few rows")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


# What signoff's own start-up file sets, for development runs
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
"""
