# ----------------------------------------------------------------------------
# test_kit.py
# Kit location, rule table and platform tracks
# ----------------------------------------------------------------------------

import re

import pytest

from updownflops import template
from updownflops.errors import KitError
from updownflops.kit import Kit, read_rule_table


# environment
@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_variable_is_named(monkeypatch, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(KitError, match=f"{variable} is not set"):
        Kit("ihp-sg13g2")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_empty_variable_is_named(monkeypatch, variable):
    monkeypatch.setenv(variable, "")
    with pytest.raises(KitError, match=f"{variable} is not set"):
        Kit("ihp-sg13g2")


# rule table
@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {"grid": 0.005', "is not JSON"),
    ("M1.a 0.16\n", "is not JSON"),
    ('{"rules": {"grid": 0.005}}', 'has no "drc_rules" object'),
    ('["drc_rules"]', 'has no "drc_rules" object'),
    ('{"drc_rules": [0.005]}', 'has no "drc_rules" object'),
])
def test_garbled_rule_table_names_the_file(tmp_path, text, message):
    file = tmp_path / "sg13g2_tech_default.json"
    file.write_text(text)
    with pytest.raises(KitError, match=re.escape(f"rule table {file} {message}")):
        read_rule_table(file)


def test_manufacturing_grid_in_nm(kit, monkeypatch):
    assert kit.manufacturing_grid() == round(kit.rule("grid") * 1000)
    monkeypatch.setattr(kit, "_rules", {"grid": 0.01})
    assert kit.manufacturing_grid() == 10
    monkeypatch.setattr(kit, "_rules", {"grid": 0.0025})
    with pytest.raises(KitError, match="not a whole number of nm"):
        kit.manufacturing_grid()


# platform tracks
def garbled_tracks(kit, folder):
    text = kit.platform_tracks().read_text()
    kept = [line for line in text.splitlines() if not line.startswith("make_tracks Metal1 ")]
    assert len(kept) < len(text.splitlines())
    file = folder / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    file.parent.mkdir(parents=True)
    file.write_text("\n".join(kept) + "\n")
    return file


def test_tracks_without_metal1_name_the_file(kit, tmp_path):
    file = garbled_tracks(kit, tmp_path)
    with pytest.raises(KitError, match=re.escape(f"{file}: no make_tracks line for Metal1")):
        template.platform_tracks(file.read_text(), str(file))


def test_measurement_stops_on_garbled_tracks(kit, tmp_path):
    garbled_tracks(kit, tmp_path)
    garbled = Kit("ihp-sg13g2", pdk_root=kit.root.parent, flow_home=tmp_path)
    with pytest.raises(KitError, match="make_tracks.tcl: no make_tracks line for Metal1"):
        template.measure(garbled)
