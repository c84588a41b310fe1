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
    # nMOS active sits pSD.j = 0.30 above the tie's pSD edge at 0.18, and the
    # pMOS active stops pSD.i = 0.30 below the pSD edge at 3.60
    assert grid.n_activ_bottom == 480
    assert grid.p_activ_top == 3300
    # the narrowest kit pMOS finger (0.42 um, 2.88 to 3.30) holds a contact
    # centred 0.15 um (Cnt.c + Cnt.a/2) inside it only at 3.03 or higher, and
    # 3.03 is 0.65 + 7 pitches of M1.a + M1.b
    assert grid.track_pitch == 340
    assert grid.tracks == [650 + 340 * k for k in range(8)]
    # pads 0.22 um (Cnt.a/2 + Cnt.e) clear of the narrowest fingers' Activ,
    # 0.48 to 0.90 and 2.88 to 3.30
    assert grid.gate_tracks == [2, 3, 4, 5]
    # gate to contact centre: Gat.a/2 + Cnt.f + Cnt.a/2 = 0.065 + 0.11 + 0.08;
    # gate to a wider neighbour's Activ step: Gat.a/2 + Gat.d + 0.15
    assert grid.tight_pitch(130) == 255
    assert grid.step_pitch(130) == 285
    assert grid.width_limits("n") == (420, 770) and grid.width_limits("p") == (420, 1120)


def shifted(name, value):
    changed = copy.deepcopy(TEMPLATE)
    changed[name] = (value,) + changed[name][1:]
    return changed


@pytest.mark.parametrize("least, first", [(0.42, 650), (0.425, 645), (0.44, 630)])
def test_track_offset_follows_the_narrowest_pmos(kit, least, first):
    # one grid step wider lets the contact track sit one step lower, down to
    # the nMOS contact at 0.63
    assert build_grid(shifted("pmos_finger_least", least), kit).tracks[0] == first


@pytest.mark.parametrize("bottom, inputs", [(1.75, [2, 3]), (1.755, [3])])
def test_input_pins_cross_the_kit_pin_band(kit, bottom, inputs):
    # the pin on tracks 2 and 3 reaches up to 1.75; a band that starts one
    # grid step above leaves only tracks 3 and 4
    grid = build_grid(shifted("pin_band_bottom", bottom), kit)
    assert grid.pin_tracks == inputs


@pytest.mark.parametrize("offset, access", [(0.0, [2, 3, 6]), (0.165, [1, 2, 4, 5])])
def test_every_pin_holds_a_landing_on_a_platform_track(kit, offset, access):
    # platform tracks of 0.48 pitch; at offset 0.165 the pin on tracks 2 and 3
    # (1.25 to 1.75) holds its 0.29 landing on 1.605, at the pin's edge
    grid = build_grid(shifted("metal1_track_y_offset", offset), kit)
    assert grid.access_tracks == access


def test_no_pin_in_the_band_fails(kit):
    # one grid step more and no input pin holds a landing within the band
    with pytest.raises(KitError, match="pin band"):
        build_grid(shifted("metal1_track_y_offset", 0.17), kit)


def test_widest_finger_must_fit_the_row(kit):
    # a pMOS row reaches from 3.30 down to 2.06, NW.c above the well edge
    build_grid(shifted("pmos_finger_greatest", 1.24), kit)
    with pytest.raises(KitError, match="widest pMOS finger"):
        build_grid(shifted("pmos_finger_greatest", 1.245), kit)


def test_pad_tracks_clear_the_activ_around_them(grid):
    # a 0.72 um nMOS (top 1.20) and a 1.08 um pMOS (bottom 2.22) leave only
    # track 3 at 1.67; a pMOS bottom one step higher frees track 4 at 2.01
    assert grid.pad_tracks([1200], [2220], [], []) == [3]
    assert grid.pad_tracks([1200], [2225], [], []) == [3]
    assert grid.pad_tracks([1200], [2230], [], []) == [3, 4]
    # a strap needs Gat.a/2 + Gat.d = 0.135 um only
    assert grid.pad_tracks([], [], [1535], [2145]) == [3, 4]
    assert grid.pad_tracks([], [], [1540], [2145]) == [4]


def test_garbled_kit_gds_names_the_file(kit, tmp_path):
    root = tmp_path / "ihp-sg13g2"
    cells = root / "libs.ref" / "sg13g2_stdcell"
    for folder in ("lef", "cdl"):
        (cells / folder).parent.mkdir(parents=True, exist_ok=True)
        (cells / folder).symlink_to(kit.root / "libs.ref" / "sg13g2_stdcell" / folder)
    (root / "libs.tech").symlink_to(kit.root / "libs.tech")
    gds = cells / "gds" / "sg13g2_stdcell.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"this is no GDS stream\n")
    garbled = Kit("ihp-sg13g2", pdk_root=tmp_path, flow_home=kit.flow_home)
    with pytest.raises(KitError, match=f"{gds}: the kit's cell GDS cannot be read"):
        template.measure(garbled)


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
