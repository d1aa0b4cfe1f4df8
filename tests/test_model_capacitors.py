"""Model capacitor lookup tests"""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model_sndr.py"
SPEC = importlib.util.spec_from_file_location("model_sndr", BENCH)
model_sndr = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_sndr)

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"

SCHEMATIC = f"""* named units
.subckt int1 suma sumb fbp fbn topp topn up un d0p d0n vss
xcip0 suma fbp {UNIT}
xcip1 suma fbp {UNIT}
xcin0 sumb fbn {UNIT}
xcin1 sumb fbn {UNIT}
xcup0 topp up {UNIT}
xcun0 topn un {UNIT}
xcd0p0 topp d0p {UNIT}
xcd0n0 topn d0n {UNIT}
xcd0n1 topn d0n {UNIT}
xota_ctrl ctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends int1
.subckt other a b
xcip0 suma fbp {UNIT}
.ends other
"""

# The same units numbered as an extraction writes them, in another order, with
# dummies, a shorted unit and an amplifier capacitor between them
EXTRACTED = f"""* numbered units
.subckt int1 suma sumb fbp fbn topp topn up un d0p d0n vss
X7 topn d0n {UNIT}
X12 vss vss {UNIT}
X3 sumb fbn {UNIT}
X40 suma fbp {UNIT}
X41 suma suma {UNIT}
X5 topn un
+ {UNIT}
X9 topp d0p {UNIT}
X2 sumb fbn {UNIT}
X1 suma fbp {UNIT}
X30 topp up {UNIT}
X8 topn d0n {UNIT}
X99 a_1_2# outp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
.ends
"""


def groups(capacitors):
    """Count the units of each group."""
    counts = {}
    for unit in capacitors:
        group = unit.rstrip("0123456789")
        counts[group] = counts.get(group, 0) + 1
    return counts


def test_groups_from_plate_nets(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(SCHEMATIC)
    capacitors = model_sndr.subcircuit_capacitors(path, "int1")
    assert groups(capacitors) == {"ip": 2, "in": 2, "up": 1, "un": 1, "d0p": 1, "d0n": 2}
    assert set(capacitors.values()) == {("4.85", "4.85")}


def test_extracted_names_give_the_same_groups(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    assert groups(model_sndr.subcircuit_capacitors(extracted, "int1")) == \
        groups(model_sndr.subcircuit_capacitors(schematic, "int1"))


def test_swapped_plates_are_not_a_unit(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(SCHEMATIC.replace("xcup0 topp up", "xcup0 up topp"))
    assert "up" not in groups(model_sndr.subcircuit_capacitors(path, "int1"))


def test_ratio_follows_the_group_sizes(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(SCHEMATIC)
    capacitors = model_sndr.subcircuit_capacitors(path, "int1")
    figures = {f"int1_{unit}": 50e-15 for unit in capacitors}
    # One side holds two DAC units and the other one, against two C_I units each
    assert model_sndr.side_ratio(figures, "int1", "d0{side}\\d+") == pytest.approx(0.75)
    assert model_sndr.side_ratio(figures, "int1", model_sndr.PATTERNS["u"]) == pytest.approx(0.5)


def test_subcircuit_without_units_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(SCHEMATIC)
    with pytest.raises(model_sndr.BenchError):
        model_sndr.subcircuit_capacitors(path, "int2")
    path.write_text(".subckt int1 a b\nxcap a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n.ends\n")
    with pytest.raises(model_sndr.BenchError):
        model_sndr.subcircuit_capacitors(path, "int1")
