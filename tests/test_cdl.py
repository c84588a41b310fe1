# ----------------------------------------------------------------------------
# test_cdl.py
# Schematic reader: pin tables, sizes and nets
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES
from updownflops.cdl import read_cdl, stack_nets
from updownflops.errors import SchematicError


@pytest.fixture
def read(kit, models):
    def read_case(file, cell=None, manufacturing_grid=None):
        grid = manufacturing_grid or kit.manufacturing_grid()
        return read_cdl(CASES / f"{file}.cdl", cell or file, models, grid)
    return read_case


# pin tables
@pytest.mark.parametrize("cell, input_pin, output_pin", [
    ("forward",  "A", "Y"),
    ("backward", "Y", "A"),
])
def test_only_the_wanted_subcircuit_gives_directions(read, cell, input_pin, output_pin):
    schematic = read("two_subcircuits", cell)
    assert schematic.directions == {input_pin: "INPUT", output_pin: "OUTPUT",
                                    "VDD": "INOUT", "VSS": "INOUT"}
    assert {device.gate for device in schematic.devices} == {input_pin}


def test_second_pin_table_in_one_subcircuit_fails(read, tmp_path, kit, models):
    text = (CASES / "inverter.cdl").read_text().replace(
        "*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I Y:O VDD:B VSS:B\n*.PININFO A:I")
    file = tmp_path / "inverter.cdl"
    file.write_text(text)
    with pytest.raises(SchematicError, match="second \\*.PININFO"):
        read_cdl(file, "inverter", models, kit.manufacturing_grid())


def test_subcircuit_without_ends_fails(tmp_path, kit, models):
    text = (CASES / "two_subcircuits.cdl").read_text().replace(".ENDS", "", 1)
    file = tmp_path / "two_subcircuits.cdl"
    file.write_text(text)
    with pytest.raises(SchematicError, match="backward starts before the .ENDS of forward"):
        read_cdl(file, "forward", models, kit.manufacturing_grid())


# sizes
def test_fractional_finger_count_fails(read):
    with pytest.raises(SchematicError) as caught:
        read("fractional_fingers")
    message = str(caught.value)
    assert "device MP1" in message and "ng=2.5" in message and "whole number" in message
    assert "cell fractional_fingers" in message
    assert str(CASES / "fractional_fingers.cdl") in message


def test_finger_off_the_kit_grid_fails(read):
    with pytest.raises(SchematicError, match="MN1 finger width 362.5 nm is off the 5 nm grid"):
        read("off_grid_finger")


def test_grid_comes_from_the_caller(read):
    # 720 nm and 1080 nm fingers are on a 5 nm grid and a 10 nm grid, not on a 25 nm one
    assert read("inverter", manufacturing_grid=10).devices[0].width == 720
    with pytest.raises(SchematicError, match="MN1 finger width 720.0 nm is off the 25 nm grid"):
        read("inverter", manufacturing_grid=25)


def test_grid_is_a_required_argument(models):
    with pytest.raises(TypeError, match="manufacturing_grid"):
        read_cdl(CASES / "inverter.cdl", "inverter", models)


# nets
def test_floating_gate_fails(read):
    with pytest.raises(SchematicError, match=r"net F reaches only gates and no port"):
        read("floating_gate")


def test_gate_driven_inside_the_cell_is_accepted(read):
    schematic = read("inverter_pair")
    assert "M" in schematic.nets()


def test_vertical_bar_is_an_ordinary_net_character(read):
    schematic = read("pipe_nets")
    assert schematic.ports == ["A|0", "Y|0", "VDD", "VSS"]
    assert schematic.directions == {"A|0": "INPUT", "Y|0": "OUTPUT",
                                    "VDD": "INOUT", "VSS": "INOUT"}
    assert schematic.nets() == ["mid|a", "A|0", "VSS", "VDD", "Y|0"]
    fingers = schematic.fingers()
    assert [finger.gate for finger in fingers] == ["A|0", "A|0", "mid|a", "mid|a"]
    assert stack_nets(fingers, schematic.ports) == set()


def test_error_names_a_net_with_a_vertical_bar(read, tmp_path, kit, models):
    text = (CASES / "pipe_nets.cdl").read_text().replace("Y|0 mid|a VSS", "Y|0 f|loat VSS")
    text = text.replace("Y|0 mid|a VDD", "Y|0 f|loat VDD")
    file = tmp_path / "pipe_nets.cdl"
    file.write_text(text)
    with pytest.raises(SchematicError, match=re.escape("net f|loat reaches only gates")):
        read_cdl(file, "pipe_nets", models, kit.manufacturing_grid())


# named stages
def test_stages_are_read_in_their_order(read):
    schematic = read("stage_chain")
    assert schematic.stages == {"last": ["MN3", "MP3"], "first": ["MN1", "MP1"],
                                "middle": ["MN2", "MP2"]}


def test_schematic_without_stages_has_none(read):
    assert read("inverter_pair").stages == {}


@pytest.mark.parametrize("old, new, message", [
    ("*.STAGE middle MN2 MP2", "*.STAGE first MN2 MP2", "line 11: stage first is named twice"),
    ("*.STAGE middle MN2 MP2", "*.STAGE middle MN2 MP2 MN9",
     "line 11: stage middle names the unknown device MN9"),
    ("*.STAGE middle MN2 MP2", "*.STAGE middle MN2 MP2 MN1",
     "line 11: device MN1 of stage middle is already in stage first"),
    ("*.STAGE middle MN2 MP2", "*.STAGE middle MN2", "line 16: device MP2 is in no stage"),
    ("*.STAGE middle MN2 MP2", "*.STAGE middle", "line 11: \\*.STAGE needs a name and at least"),
], ids=["named_twice", "unknown_device", "in_two_stages", "in_no_stage", "empty"])
def test_bad_stage_fails_naming_its_line(tmp_path, kit, models, old, new, message):
    text = (CASES / "stage_chain.cdl").read_text()
    assert old in text
    file = tmp_path / "stage_chain.cdl"
    file.write_text(text.replace(old, new))
    with pytest.raises(SchematicError, match=message):
        read_cdl(file, "stage_chain", models, kit.manufacturing_grid())
