# ----------------------------------------------------------------------------
# geometry.py
# Cell grid derived from the template and rules
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .errors import KitError

GRID_NM = 5          # manufacturing grid


def nm(value_um):
    return int(round(value_um * 1000))


def up(value_nm, step=GRID_NM):
    return int(math.ceil(value_nm / step - 1e-9)) * step


def down(value_nm, step=GRID_NM):
    return int(math.floor(value_nm / step + 1e-9)) * step


@dataclass
class Grid:
    """Every length in nm; tracks are counted from the VSS rail upward."""

    site: int
    height: int
    rail_width: int
    vss_rail: tuple
    vdd_rail: tuple
    substrate_tie: tuple
    well_tie: tuple
    tie_contact_offset: int
    tie_contact_pitch: int
    nwell: tuple
    nwell_overhang: int
    psd_tie: tuple
    psd_pmos: tuple
    psd_overhang: int

    # rule values used by the drawing
    contact: int
    contact_space: int
    activ_contact_enclosure: int
    poly_contact_enclosure: int
    metal_width: int
    metal_space: int
    metal_endcap: int
    metal_area: int
    poly_width: int
    poly_space: int
    poly_endcap: int
    poly_activ_space: int
    contact_gate_space: int
    activ_space: int
    via_width: int
    via_enclosure: int
    via_endcap: int
    metal2_width: int
    metal2_endcap: int

    # derived
    tracks: list = field(default_factory=list)
    n_contact_tracks: list = field(default_factory=list)
    p_contact_tracks: list = field(default_factory=list)
    gate_tracks: list = field(default_factory=list)
    n_activ_bottom: int = 0
    n_activ_top: int = 0
    p_activ_bottom: int = 0
    p_activ_top: int = 0
    margin: int = 0
    narrow: int = 0
    wide: int = 0
    track_pitch: int = 0
    pad: int = 0
    via_landing: tuple = (0, 0)

    def tight_pitch(self, length_nm):
        """Gate centre to contacted diffusion centre for a gate of this length."""
        return up(length_nm / 2 + self.contact_gate_space + self.contact / 2)

    def loose_pitch(self, length_nm):
        return max(self.tight_pitch(length_nm), self.narrow + self.metal_space)

    def wider_pitch(self, length_nm):
        return max(self.loose_pitch(length_nm), up((self.narrow + self.wide) / 2) + self.metal_space)

    def contact_span(self):
        return self.contact // 2 + self.activ_contact_enclosure

    def n_contacts(self, width_nm):
        top = self.n_activ_bottom + width_nm
        return [t for t in self.n_contact_tracks
                if self.tracks[t] + self.contact_span() <= top]

    def p_contacts(self, width_nm):
        bottom = self.p_activ_top - width_nm
        return [t for t in self.p_contact_tracks
                if self.tracks[t] - self.contact_span() >= bottom]

    def width_limits(self, kind):
        if kind == "n":
            least = self.tracks[self.n_contact_tracks[0]] + self.contact_span() - self.n_activ_bottom
            return least, self.n_activ_top - self.n_activ_bottom
        least = self.p_activ_top - (self.tracks[self.p_contact_tracks[-1]] - self.contact_span())
        return least, self.p_activ_top - self.p_activ_bottom

    def sites_for(self, width_nm):
        return int(math.ceil(width_nm / self.site - 1e-9))


def build_grid(template, kit):
    """Derive the track grid from the measured template and the kit's rule table."""

    def t(name):
        if name not in template:
            raise KitError(f"template entry {name} is missing")
        return template[name][0]

    def r(name):
        return nm(kit.rule(name))

    grid = Grid(
        site=nm(t("site_width")),
        height=nm(t("row_height")),
        rail_width=nm(t("vss_rail_width")),
        vss_rail=(nm(t("vss_rail_bottom")), nm(t("vss_rail_top"))),
        vdd_rail=(nm(t("vdd_rail_bottom")), nm(t("vdd_rail_top"))),
        substrate_tie=(nm(t("substrate_tie_bottom")), nm(t("substrate_tie_top"))),
        well_tie=(nm(t("well_tie_bottom")), nm(t("well_tie_top"))),
        tie_contact_offset=nm(t("tie_contact_offset")),
        tie_contact_pitch=nm(t("tie_contact_pitch")),
        nwell=(nm(t("nwell_bottom")), nm(t("nwell_top"))),
        nwell_overhang=nm(t("nwell_overhang")),
        psd_tie=(nm(t("psd_tie_bottom")), nm(t("psd_tie_top"))),
        psd_pmos=(nm(t("psd_pmos_bottom")), nm(t("psd_pmos_top"))),
        psd_overhang=nm(t("psd_overhang")),
        contact=r("Cnt_a"),
        contact_space=r("Cnt_b"),
        activ_contact_enclosure=r("Cnt_c"),
        poly_contact_enclosure=r("Cnt_d"),
        metal_width=r("M1_a"),
        metal_space=r("M1_b"),
        metal_endcap=r("M1_c1"),
        metal_area=int(round(kit.rule("M1_d") * 1e6)),
        poly_width=r("Gat_a"),
        poly_space=r("Gat_b"),
        poly_endcap=r("Gat_c"),
        poly_activ_space=r("Gat_d"),
        contact_gate_space=r("Cnt_f"),
        activ_space=r("Act_b"),
        via_width=r("V1_a"),
        via_enclosure=r("V1_c"),
        via_endcap=r("V1_c1"),
        metal2_width=r("Mn_a"),
        metal2_endcap=nm(kit.deck_rule("M2.c1")),
    )
    g = grid
    g.narrow = g.metal_width
    g.wide = g.contact + 2 * g.metal_endcap
    g.track_pitch = g.metal_width + g.metal_space
    g.pad = g.contact + 2 * g.poly_contact_enclosure
    g.via_landing = (g.via_width + 2 * g.via_enclosure, g.via_width + 2 * g.via_endcap)
    span = g.contact_span()

    # device rows between the ties, leaving room for the poly end caps
    g.n_activ_bottom = max(g.substrate_tie[1] + g.poly_activ_space + g.poly_endcap,
                           g.psd_tie[1] + nm(kit.rule("pSD_d")),
                           g.psd_tie[1] + nm(kit.rule("pSD_j")))
    g.p_activ_top = min(g.well_tie[0] - g.poly_activ_space - g.poly_endcap,
                        g.psd_pmos[1] - nm(kit.rule("pSD_c")),
                        g.psd_pmos[1] - nm(kit.rule("pSD_i")))

    # tracks at Metal1 pitch from the lowest nMOS contact to below the VDD rail
    first = max(g.n_activ_bottom + span, g.vss_rail[1] + g.metal_space + g.wide // 2)
    g.tracks = []
    y = first
    while y + g.metal_width // 2 + g.metal_space <= g.vdd_rail[0]:
        g.tracks.append(y)
        y += g.track_pitch
    if len(g.tracks) < 5:
        raise KitError(f"only {len(g.tracks)} Metal1 tracks fit between the rails")

    # gate contacts: the adjacent pair of tracks that leaves the widest devices
    pad_clearance = max(g.contact // 2 + nm(kit.rule("Cnt_e")), g.pad // 2 + g.poly_activ_space)
    n_limit = min(g.nwell[0] - nm(kit.rule("NW_d")), g.psd_pmos[0] - nm(kit.rule("pSD_d")),
                  g.psd_pmos[0] - nm(kit.rule("pSD_j")))
    p_limit = max(g.nwell[0] + nm(kit.rule("NW_c")), g.psd_pmos[0] + nm(kit.rule("pSD_c")),
                  g.psd_pmos[0] + nm(kit.rule("pSD_i")))
    best = None
    for k in range(1, len(g.tracks) - 2):
        n_top = min(g.tracks[k] - pad_clearance, n_limit)
        p_bottom = max(g.tracks[k + 1] + pad_clearance, p_limit)
        n_tracks = [i for i in range(k) if g.tracks[i] + span <= n_top]
        p_tracks = [i for i in range(k + 2, len(g.tracks))
                    if g.tracks[i] - span >= p_bottom and g.tracks[i] + span <= g.p_activ_top]
        if not n_tracks or not p_tracks:
            continue
        score = (n_top - g.n_activ_bottom) + (g.p_activ_top - p_bottom)
        if best is None or score > best[0]:
            best = (score, k, n_top, p_bottom, n_tracks, p_tracks)
    if best is None:
        raise KitError("no pair of gate-contact tracks fits between the device rows")
    _, k, g.n_activ_top, g.p_activ_bottom, g.n_contact_tracks, g.p_contact_tracks = best
    g.gate_tracks = [k, k + 1]

    # first column centre from the cell side, so that any neighbour abuts cleanly
    activ_side = max(g.activ_space - nm(t("side_clearance_activ")), (g.activ_space + 1) // 2,
                     nm(kit.rule("pSD_c")) - g.psd_overhang)
    metal_side = max(g.metal_space - nm(t("side_clearance_metal1")), g.metal_space // 2)
    g.margin = up(max(activ_side + span, metal_side + g.wide // 2))
    return g


def load_grid(kit):
    from .kit_template import TEMPLATE
    return build_grid(TEMPLATE, kit)
