import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEADER = "* ilfd, extracted by Magic\n.subckt ilfd a b g vss\n"
MODEL = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance_with_their_areas():
    text = HEADER + "\n".join([
        f"X0 a g b vss {MODEL} ad=0.3 pd=2.3 as=4.2 ps=30.0 w=2 l=0.15",
        f"X1 b g a vss {MODEL} ad=0.1 pd=1.0 as=0.5 ps=3.0 w=2 l=0.15",
        "C1 a vss 1.5e-15",
        ".ends ilfd"]) + "\n"
    merged = merge_fingers.merge(text)
    [device] = devices(merged)
    values = dict(word.split("=") for word in device[6:])
    assert device[:6] == ["X0", "a", "g", "b", "vss", MODEL] and values["m"] == "2"
    assert values["mult"] == "2"
    # X1 runs the other way round, so its source area joins X0's drain: (0.3 + 0.5) / 2 and (4.2 + 0.1) / 2
    assert float(values["ad"]) == pytest.approx(0.4) and float(values["as"]) == pytest.approx(2.15)
    assert float(values["pd"]) == pytest.approx(2.65) and float(values["ps"]) == pytest.approx(15.5)
    assert "C1 a vss 1.5e-15" in merged and merged.rstrip().endswith(".ends ilfd")


def test_fingers_on_other_nets_or_sizes_stay_apart():
    text = HEADER + "\n".join([
        f"X0 a g b vss {MODEL} ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        f"X1 a b b vss {MODEL} ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        f"X2 a g b vss {MODEL} ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
        f"X3 a g vss vss {MODEL} ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        "X4 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=18",
        ".ends ilfd"]) + "\n"
    merged = merge_fingers.merge(text)
    assert [words[0] for words in devices(merged)] == ["X0", "X1", "X2", "X3", "X4"]
    assert all(" m=1 mult=1" in line for line in merged.splitlines() if "nfet" in line)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge(f"X0 a g b vss {MODEL} w=2 l=0.15\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + f"X0 a g b vss {MODEL} ad=1 w=2\n.ends ilfd\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + f"X0 a g b vss {MODEL} ad=1 bare w=2 l=0.15\n.ends ilfd\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + f"X0 a g b vss {MODEL} w=2 l=0.15 m=2\n.ends ilfd\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + f"X0 a g b vss {MODEL} w=2 l=0.15 mult=2\n.ends ilfd\n")


def test_resistors_and_mim_capacitors_pass_through():
    lines = ["X5 sense outn vss sky130_fd_pr__res_xhigh_po w=1 l=40",
             "X6 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=40",
             "X7 injn inj_gate2 sky130_fd_pr__cap_mim_m3_1 l=8 w=8"]
    merged = merge_fingers.merge(HEADER + "\n".join(lines) + "\n.ends ilfd\n")
    assert all(line in merged.splitlines() for line in lines)


loads_spec = importlib.util.spec_from_file_location("ring_loads", ROOT / "layout" / "ring_loads.py")
ring_loads = importlib.util.module_from_spec(loads_spec)
loads_spec.loader.exec_module(ring_loads)


def test_ring_loads_sum_each_node_by_neighbour():
    text = "\n".join([
        ".subckt ilfd outp outn stage1p stage1n vdd vss",
        "C0 outp vss 2.5e-15",
        "C1 vss outp 0.5f",
        "C2 outp outn 3.1e-15",
        "C3 stage1p outp 1e-15",
        "C4 outp vdd 400a",
        "X0 outp g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".ends ilfd"])
    loads = ring_loads.loads(text)["outp"]
    assert loads["vss"] == pytest.approx(3.0) and loads["partner"] == pytest.approx(3.1)
    assert loads["ring"] == pytest.approx(1.0) and loads["total"] == pytest.approx(7.5)
    assert ring_loads.loads(text)["outn"]["partner"] == pytest.approx(3.1)


def test_ring_loads_refuse_a_capacitor_without_a_value():
    with pytest.raises(ValueError):
        ring_loads.loads("C0 outp vss big\n")
