"""Finger merge tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 a vss 1.5f
.ends
"""


def device(text, name):
    """Return the fields of one device line."""
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_fingers_merge_with_their_junctions(capsys):
    print("merge_fingers: three 2 um fingers become one device with m = 3 and the same junction total")
    text, fingers, devices = merge_fingers.merge(NETLIST)
    assert (fingers, devices) == (4, 2)
    fields = device(text, "X0")
    parameters = dict(field.split("=") for field in fields[6:])
    assert parameters["m"] == "3"

    # Net a holds 0.58 + 0.29 + 0.29 um2 of drain, net b 0.29 + 0.29 + 0.58, whatever the orientation
    assert 3 * float(parameters["ad"]) == pytest.approx(1.16)
    assert 3 * float(parameters["as"]) == pytest.approx(1.16)
    assert 3 * float(parameters["pd"]) == pytest.approx(9.16)
    assert "X1" not in [line.split()[0] for line in text.splitlines() if line]


def test_other_widths_and_capacitors_stay_apart():
    print("merge_fingers: a narrower finger and each MIM unit keep their own device")
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "m=" not in " ".join(device(text, "X3"))
    assert device(text, "X4")[3] == device(text, "X5")[3] == "sky130_fd_pr__cap_mim_m3_1"
    assert "m=" not in " ".join(device(text, "X5"))
    assert device(text, "C0") == ["C0", "a", "vss", "1.5f"]


def test_garbled_and_empty_netlists_fail(tmp_path):
    print("merge_fingers: a device with no junction area and a netlist with no transistor fail")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nC0 a b 1f\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1


def test_capacitor_order_is_fixed():
    """Two extractions that list the same capacitors in other orders give one netlist."""
    first = "* test\n\n.subckt cell a b vss\nC0 b a 2f\nC1 a vss 1f $ **FLOATING\n.ends\n"
    second = "* test\n\n.subckt cell a b vss\nC7 vss a 1f $ **FLOATING\nC3 a b 2f\n.ends\n"
    assert merge_fingers.sorted_capacitors(first.splitlines()) == merge_fingers.sorted_capacitors(second.splitlines())
    lines = merge_fingers.sorted_capacitors(first.splitlines())
    assert lines[2].startswith(".subckt")
    assert lines[3:5] == ["C0 a b 2f", "C1 a vss 1f $ **FLOATING"]
