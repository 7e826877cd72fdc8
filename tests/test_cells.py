import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "sahclk.toml").read_text())
CELLS = CONFIG["library"]["cells"]

# Ports of each block, in order
PORTS = {
    "pfd": "ref fb en up upb dn dnb phase_ok vdd vss",
    "chargepump": "up upb dn dnb ibias hold vmid out vdd vss",
    "loopfilter": "in vctrl vss",
    "vco": "tankp tankn vctrl b0 b1 b2 en bias_en ibias vdd vss",
    "coil": "p n ctr",
    "ilfd": "injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss",
    "tspc16": "inp inn out vdd vss",
    "bias": "en iref_cp iref_vco iref_ilfd iref_buf vdd vss",
    "outbuf": "inp inn ibias outp outn vdd vss",
}
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")


def subcircuits(text):
    """{name: (ports, element lines)} of a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (" ".join(words[2:]).lower(), [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is None:
            raise AssertionError(f"line outside any subcircuit: {line}")
        else:
            found[current][1].append(words)
    return found


def offences(cell):
    """Elements of a cell that are not kit devices, its own subcircuits or allowed plain parts."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    parts = subcircuits(text)
    wrong = []
    for name, (_, elements) in parts.items():
        for words in elements:
            kind = words[0][0].lower()
            if words[0].startswith("."):
                wrong.append(f"{name}: control card {words[0]}")
            elif kind == "x":
                model = next(word for word in reversed(words) if "=" not in word).lower()
                if not (KIT_DEVICE.fullmatch(model) or model in parts):
                    wrong.append(f"{name}: {words[0]} is a {model}")
            elif kind == "c" and words[0].lower().startswith("cw_"):
                continue
            elif kind in "rlc" and cell == "coil":
                continue
            else:
                wrong.append(f"{name}: {words[0]} is not a kit device")
    return parts, wrong


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_kit_devices(cell):
    parts, wrong = offences(cell)
    assert cell in parts, f"cells/{cell}.spice has no .subckt {cell}"
    assert parts[cell][0] == PORTS[cell]
    assert not wrong


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell != "coil"])
def test_every_transistor_has_junction_areas(cell):
    parts, _ = offences(cell)
    for name, (_, elements) in parts.items():
        for words in elements:
            if any(re.search(r"__[np]fet_", word) for word in words):
                keys = {word.split("=")[0].lower() for word in words if "=" in word}
                assert {"ad", "as", "pd", "ps"} <= keys, f"{cell}/{name}: {words[0]} lacks junction areas"


def test_a_behavioural_element_is_caught(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "pfd.spice").write_text(".subckt pfd ref fb en up upb dn dnb phase_ok vdd vss\n"
                                     "Bup up vss V = v(ref)\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends pfd\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    _, wrong = offences("pfd")
    assert wrong == ["pfd: Bup is not a kit device"]


def test_the_coil_alone_may_hold_plain_inductors(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "vco.spice").write_text(".subckt vco a b\nL1 a b 4n\nCw_a a 0 2f\n.ends vco\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    _, wrong = offences("vco")
    assert wrong == ["vco: L1 is not a kit device"]


def test_varactor_bias_runs_from_bias_en():
    # The ladder feeds the varactor gates and bank nodes, which must be biased before the core starts
    _, elements = subcircuits((ROOT / "cells" / "vco.spice").read_text())["vco"]
    gates = {words[0]: words[2] for words in elements if words[0].startswith("XM")}
    assert gates["XMlad"] == "bias_en"
    assert gates["XMgaten"] == "en"
    assert gates["XMoff"] == "enb"


def placements(text, model):
    return [line.split() for line in re.findall(rf"(?m)^\s*\"?([Xx]\w+ [^\"\n]* {model})\b\"?", text)]


def test_every_oscillator_placement_has_the_cell_ports():
    ports = len(PORTS["vco"].split())
    found = []
    for path in ("cells/pll.spice", "benches/vco.sp", "sahclk/noise_runs.py"):
        found += [(path, words) for words in placements((ROOT / path).read_text(), "vco")]
    assert {path for path, _ in found} == {"cells/pll.spice", "benches/vco.sp", "sahclk/noise_runs.py"}
    for path, words in found:
        assert len(words) - 2 == ports, f"{path}: {' '.join(words)}"
    stand_in = subcircuits((ROOT / "benches" / "dev" / "models.spice").read_text())["vco_model"][0]
    assert stand_in == PORTS["vco"]


def test_a_placement_short_of_a_port_is_counted():
    words, = placements('        "Xvco tankp tankn vctrl b0 b1 b2 en ibias vdd 0 vco",\n', "vco")
    assert len(words) - 2 == len(PORTS["vco"].split()) - 1
