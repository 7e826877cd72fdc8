"""Reading ngspice output: binary raw files of transients and wrdata tables of noise runs and operating points."""

import re
from pathlib import Path

import numpy as np

from . import spice


class NoiseError(spice.SimulationError):
    """A noise figure that ngspice did not give, or gave as nonsense."""


def read_raw(path):
    """Voltage vectors of a binary raw file of real data, by node name, with the time scale."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    header, found, body = data.partition(b"\nBinary:\n")
    if not found:
        raise NoiseError(f"{path} has no binary data section")
    header = header.decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    names = re.findall(r"^\t\d+\t(\S+)\t(\S+)", header, re.M)
    if not count or not points or len(names) != int(count[1]):
        raise NoiseError(f"{path} lists {len(names)} variables and should list {count[1] if count else 'a count'}")
    if len(body) != int(points[1]) * len(names) * 8:
        raise NoiseError(f"{path} holds {len(body)} bytes of data, not {points[1]} points of {len(names)} reals")
    values = np.frombuffer(body, dtype="<f8").reshape(-1, len(names))
    table = {}
    for index, (name, kind) in enumerate(names):
        if kind == "time":
            table["time"] = values[:, index]
        elif kind == "voltage":
            table[name.lower().removeprefix("v(").removesuffix(")")] = values[:, index]
    if "time" not in table or len(table) < 2:
        raise NoiseError(f"{path} holds no time scale or no node")
    return table


def read_noise(path):
    """Columns of a wrdata file of noise spectra: frequency and each named density (V or A per root Hz)."""
    table = spice.read_table(path)
    if "frequency" not in table:
        raise NoiseError(f"{path} has no frequency column")
    for name, column in table.items():
        if not np.all(np.isfinite(column)) or np.any(column < 0):
            raise NoiseError(f"{path} holds a density of {name} that is negative or not a number")
    return table


def read_point(path):
    """Named values of a wrdata file of one operating point."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if not names or len(values) != len(names):
        raise NoiseError(f"{path} does not hold one value a name")
    point = {}
    try:
        # A complex vector is written as its real part and then its imaginary part under the same name
        for name, value in zip(names, values):
            point.setdefault(name.lower(), float(value))
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    return point
