# ----------------------------------------------------------------------------
# test_template.py
# Template measurement and the derived track grid
# ----------------------------------------------------------------------------

import copy

import pytest

from updownflops import template
from updownflops.errors import KitError
from updownflops.geometry import build_grid
from updownflops.kit import Kit
from updownflops.kit_template import TEMPLATE


def test_most_common_value_in_either_order():
    first = template.Tally()
    for value in (1, 2, 2, 3):
        first.add(value)
    second = template.Tally()
    for value in (3, 2, 1, 2):
        second.add(value)
    assert first.mode("x") == second.mode("x") == (2, 2, 4)


def test_tie_takes_the_least_value_in_either_order():
    first = template.Tally()
    second = template.Tally()
    for value in (5, 4):
        first.add(value)
    for value in (4, 5):
        second.add(value)
    assert first.mode("x")[0] == second.mode("x")[0] == 4


def test_empty_tally_fails():
    with pytest.raises(KitError, match="no kit cell"):
        template.Tally().mode("the rail")


def test_garbled_lef_fails():
    with pytest.raises(KitError, match="no core SITE"):
        template.lef_site("VERSION 5.7 ;\nMACRO x\nEND x\n", "garbled.lef")
    with pytest.raises(KitError, match="no LAYER Metal1"):
        template.lef_layer("LAYER Metal2\nEND Metal2\n", "Metal1", "garbled.lef")


def test_record_matches_the_lef_and_gds_of_sg13g2_inv_2(kit):
    # sg13g2_inv_2 in the kit's LEF: VDD rail RECT 0 3.56 1.92 4,
    # VSS rail RECT 0 -0.22 1.92 0.22, SITE CoreSite 0.48 BY 3.78
    assert TEMPLATE["vdd_rail_bottom"][0] == 3.56
    assert TEMPLATE["vdd_rail_width"][0] == 0.44
    assert TEMPLATE["vss_rail_center"][0] == 0.0
    assert TEMPLATE["site_width"][0] == 0.48 and TEMPLATE["row_height"][0] == 3.78
    # sg13g2_inv_2 in the kit's GDS: NWell (-240,1750;2160,4170), pSD (-70,1760;1990,3600)
    assert TEMPLATE["nwell_bottom"][0] == 1.75 and TEMPLATE["nwell_overhang"][0] == 0.24
    assert TEMPLATE["psd_pmos_top"][0] == 3.6 and TEMPLATE["psd_overhang"][0] == 0.07


def test_grid_matches_the_rule_sums(grid):
    # nMOS active sits pSD.j = 0.30 above the tie's pSD edge at 0.18, its first
    # contact Cnt.c + Cnt.a/2 = 0.15 above that; tracks follow at M1.a + M1.b
    assert grid.n_activ_bottom == 480
    assert grid.tracks[:2] == [630, 970]
    assert grid.track_pitch == 340
    # the pMOS active stops pSD.i = 0.30 below the pSD edge at 3.60
    assert grid.p_activ_top == 3300
    # gate to contact centre: Gat.a/2 + Cnt.f + Cnt.a/2 = 0.065 + 0.11 + 0.08
    assert grid.tight_pitch(130) == 255
    assert grid.gate_tracks == [3, 4]


def test_gate_tracks_follow_the_well(kit):
    # the best pair moves up a track when the well and the pMOS implant do
    shifted = copy.deepcopy(TEMPLATE)
    for name in ("nwell_bottom", "psd_pmos_bottom"):
        value = shifted[name]
        shifted[name] = (round(value[0] + 0.34, 3),) + value[1:]
    assert build_grid(TEMPLATE, kit).gate_tracks == [3, 4]
    assert build_grid(shifted, kit).gate_tracks == [4, 5]


def test_missing_template_entry_fails(kit):
    broken = dict(TEMPLATE)
    del broken["nwell_bottom"]
    with pytest.raises(KitError, match="nwell_bottom"):
        build_grid(broken, kit)


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="missing"):
        Kit("ihp-sg13g2", pdk_root=tmp_path).path("layer_map")
