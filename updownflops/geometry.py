# ----------------------------------------------------------------------------
# geometry.py
# Cell grid derived from the template and rules
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .errors import KitError


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass
class Grid:
    """Every length in nm; tracks are counted from the VSS rail upward."""

    step: int                       # manufacturing grid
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
    fingers: dict                   # kind -> (least, greatest) finger width the kit draws

    # rule values used by the drawing
    contact: int
    contact_space: int
    activ_contact_enclosure: int
    poly_contact_enclosure: int
    pad_activ_space: int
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
    n_activ_limit: int = 0          # highest nMOS Activ edge the wells allow
    p_activ_top: int = 0
    p_activ_limit: int = 0          # lowest pMOS Activ edge the wells allow
    margin: int = 0
    narrow: int = 0
    wide: int = 0
    track_pitch: int = 0
    pad: int = 0
    pad_clearance: int = 0          # pad centre to Activ, vertically
    strap_clearance: int = 0        # strap centre to Activ, vertically
    via_landing: tuple = (0, 0)
    pin_tracks: list = field(default_factory=list)     # lower track of an input pin
    access_tracks: list = field(default_factory=list)  # lower track of any other pin

    def up(self, value_nm):
        return int(math.ceil(value_nm / self.step - 1e-9)) * self.step

    def down(self, value_nm):
        return int(math.floor(value_nm / self.step + 1e-9)) * self.step

    def tight_pitch(self, length_nm):
        """Gate centre to contacted diffusion centre for a gate of this length."""
        return self.up(length_nm / 2 + self.contact_gate_space + self.contact / 2)

    def step_pitch(self, length_nm):
        """Gate centre to a shared diffusion whose other device is wider.

        The wider device's Activ reaches a contact span past the diffusion
        centre, and the narrower gate's poly must keep Gat.d from that step.
        """
        return self.up(length_nm / 2 + self.poly_activ_space + self.contact_span())

    def loose_pitch(self, length_nm):
        return max(self.tight_pitch(length_nm), self.narrow + self.metal_space)

    def wider_pitch(self, length_nm):
        return max(self.loose_pitch(length_nm),
                   self.up((self.narrow + self.wide) / 2) + self.metal_space)

    def contact_span(self):
        return self.contact // 2 + self.activ_contact_enclosure

    def activ_edges(self, kind, width_nm):
        """Bottom and top of a finger's Activ."""
        if kind == "n":
            return self.n_activ_bottom, self.n_activ_bottom + width_nm
        return self.p_activ_top - width_nm, self.p_activ_top

    def n_contacts(self, width_nm):
        top = self.n_activ_bottom + width_nm
        return [t for t in self.n_contact_tracks
                if self.tracks[t] + self.contact_span() <= top]

    def p_contacts(self, width_nm):
        bottom = self.p_activ_top - width_nm
        return [t for t in self.p_contact_tracks
                if self.tracks[t] - self.contact_span() >= bottom]

    def width_limits(self, kind):
        return self.fingers[kind]

    def pad_tracks(self, pad_tops, pad_bottoms, strap_tops, strap_bottoms):
        """Gate tracks whose pad and strap clear the Activ edges given.

        pad_tops and pad_bottoms are the nMOS Activ tops and pMOS Activ
        bottoms within reach of the pad, strap_* those under the strap.
        """
        result = []
        for track in self.gate_tracks:
            y = self.tracks[track]
            if all(y - self.pad_clearance >= top for top in pad_tops) and \
                    all(y + self.pad_clearance <= bottom for bottom in pad_bottoms) and \
                    all(y - self.strap_clearance >= top for top in strap_tops) and \
                    all(y + self.strap_clearance <= bottom for bottom in strap_bottoms):
                result.append(track)
        return result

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
        step=kit.manufacturing_grid(),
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
        fingers={"n": (nm(t("nmos_finger_least")), nm(t("nmos_finger_greatest"))),
                 "p": (nm(t("pmos_finger_least")), nm(t("pmos_finger_greatest")))},
        contact=r("Cnt_a"),
        contact_space=r("Cnt_b"),
        activ_contact_enclosure=r("Cnt_c"),
        poly_contact_enclosure=r("Cnt_d"),
        pad_activ_space=r("Cnt_e"),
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
    g.pad_clearance = max(g.contact // 2 + g.pad_activ_space, g.pad // 2 + g.poly_activ_space)
    g.strap_clearance = g.poly_width // 2 + g.poly_activ_space
    g.via_landing = (g.via_width + 2 * g.via_enclosure, g.via_width + 2 * g.via_endcap)
    span = g.contact_span()

    # device rows: outer edges from the ties and implants, never beyond the kit's own
    g.n_activ_bottom = max(g.substrate_tie[1] + g.poly_activ_space + g.poly_endcap,
                           g.psd_tie[1] + r("pSD_d"), g.psd_tie[1] + r("pSD_j"),
                           nm(t("nmos_row_edge")))
    g.p_activ_top = min(g.well_tie[0] - g.poly_activ_space - g.poly_endcap,
                        g.psd_pmos[1] - r("pSD_c"), g.psd_pmos[1] - r("pSD_i"),
                        nm(t("pmos_row_edge")))
    g.n_activ_limit = min(g.nwell[0] - r("NW_d"), g.psd_pmos[0] - r("pSD_d"),
                          g.psd_pmos[0] - r("pSD_j"))
    g.p_activ_limit = max(g.nwell[0] + r("NW_c"), g.psd_pmos[0] + r("pSD_c"),
                          g.psd_pmos[0] + r("pSD_i"))
    for kind, (least, greatest) in g.fingers.items():
        bottom, top = g.activ_edges(kind, greatest)
        fits = top <= g.n_activ_limit if kind == "n" else bottom >= g.p_activ_limit
        if not fits:
            raise KitError(f"the kit's widest {kind}MOS finger ({greatest} nm) does not fit "
                           "the device row between the ties and the wells")

    # tracks at Metal1 pitch, the lowest offset at which the narrowest finger
    # of each row the kit draws still holds a contact
    lowest = g.up(max(g.n_activ_bottom + span, g.vss_rail[1] + g.metal_space + g.wide // 2))
    highest = g.activ_edges("n", g.fingers["n"][0])[1] - span
    first = lowest
    while first <= highest:
        g.tracks = []
        y = first
        while y + g.narrow // 2 + g.metal_space <= g.vdd_rail[0]:
            g.tracks.append(y)
            y += g.track_pitch
        narrowest = g.activ_edges("p", g.fingers["p"][0])
        if any(y - span >= narrowest[0] and y + span <= narrowest[1] for y in g.tracks):
            break
        first += g.step
    else:
        raise KitError("no Metal1 track offset gives a contact in the narrowest nMOS and "
                       "pMOS fingers of the kit")
    if len(g.tracks) < 5:
        raise KitError(f"only {len(g.tracks)} Metal1 tracks fit between the rails")

    # contact tracks of each row, and gate tracks whose pad clears the narrowest fingers
    g.n_contact_tracks = [i for i, y in enumerate(g.tracks)
                          if y - span >= g.n_activ_bottom and y + span <= g.n_activ_limit]
    g.p_contact_tracks = [i for i, y in enumerate(g.tracks)
                          if y + span <= g.p_activ_top and y - span >= g.p_activ_limit]
    n_least = g.activ_edges("n", g.fingers["n"][0])[1]
    p_least = g.activ_edges("p", g.fingers["p"][0])[0]
    g.gate_tracks = [i for i, y in enumerate(g.tracks)
                     if y - g.pad_clearance >= n_least and y + g.pad_clearance <= p_least]
    if not g.gate_tracks:
        raise KitError("no gate track fits between the narrowest fingers of the two rows")

    # every pin holds a Via1 landing on a routing track of the platform, and
    # an input pin also crosses the band of the kit's own input pins
    band = (nm(t("pin_band_bottom")), nm(t("pin_band_top")))
    offset, pitch = nm(t("metal1_track_y_offset")), nm(t("metal1_track_y_pitch"))
    reach = max(g.via_landing) // 2
    for track in range(len(g.tracks) - 1):
        bottom, top = g.tracks[track] - g.narrow // 2, g.tracks[track + 1] + g.narrow // 2
        first = offset + pitch * -(-(bottom + reach - offset) // pitch)
        if first + reach <= top:
            g.access_tracks.append(track)
            if bottom <= band[1] and top >= band[0]:
                g.pin_tracks.append(track)
    if not g.pin_tracks:
        raise KitError("no two neighbouring Metal1 tracks hold a pin in the kit's pin band")

    # first column centre from the cell side, so that any neighbour abuts cleanly
    activ_side = max(g.activ_space - nm(t("side_clearance_activ")), (g.activ_space + 1) // 2,
                     r("pSD_c") - g.psd_overhang)
    metal_side = max(g.metal_space - nm(t("side_clearance_metal1")), g.metal_space // 2)
    g.margin = g.up(max(activ_side + span, metal_side + g.wide // 2))
    return g


def load_grid(kit):
    from .kit_template import TEMPLATE
    return build_grid(TEMPLATE, kit)
