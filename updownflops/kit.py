# ----------------------------------------------------------------------------
# kit.py
# Kit files, layer map and DRC rule table
# ----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

from .errors import KitError


KIT_NAMES = ("ihp-sg13g2",)

# files of the kit, relative to its root
KIT_FILES = {
    "cell_lef":   "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef":   "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "cell_gds":   "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "cell_cdl":   "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    "layer_map":  "libs.tech/klayout/tech/sg13g2.lyp",
    "technology": "libs.tech/klayout/tech/sg13g2.lyt",
    "rule_table": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "rule_deck":  "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
}

# track definitions of the OpenROAD flow platform
PLATFORM_TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"


class Kit:
    """The SG13G2 kit under PDK_ROOT, with its layer map and rule table."""

    def __init__(self, name="ihp-sg13g2", pdk_root=None, flow_home=None):
        if name not in KIT_NAMES:
            raise KitError(f"kit '{name}' is not supported; the library is drawn "
                           f"for {', '.join(KIT_NAMES)} only")
        self.name = name
        pdk_root = pdk_root or environment("PDK_ROOT", "the folder that holds the kit")
        flow_home = flow_home or environment("FLOW_HOME",
                                             "the flow folder of OpenROAD-flow-scripts")
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} is missing")
        self.flow_home = Path(flow_home)
        self._layers = None
        self._rules = None

    def path(self, key):
        file = self.root / KIT_FILES[key]
        if not file.is_file():
            raise KitError(f"kit file {file} is missing")
        return file

    def platform_tracks(self):
        file = self.flow_home / PLATFORM_TRACKS
        if not file.is_file():
            raise KitError(f"platform file {file} is missing")
        return file

    # layer map
    def layers(self):
        if self._layers is None:
            self._layers = read_layer_map(self.path("layer_map"))
        return self._layers

    def layer(self, name):
        layers = self.layers()
        if name not in layers:
            raise KitError(f"layer {name} is not in the kit's layer map")
        return layers[name]

    # DRC rule table
    def rules(self):
        if self._rules is None:
            self._rules = read_rule_table(self.path("rule_table"))
        return self._rules

    def rule(self, name):
        rules = self.rules()
        if name not in rules:
            raise KitError(f"rule {name} is not in the kit's rule table")
        return rules[name]

    def manufacturing_grid(self):
        """The grid in nm that every drawn coordinate and finger width sits on."""
        grid = round(self.rule("grid") * 1000, 6)
        if grid <= 0 or grid != int(grid):
            raise KitError(f"rule grid of the kit's rule table is {self.rule('grid')} um, "
                           "not a whole number of nm")
        return int(grid)

    def database_unit(self):
        """The database unit of the kit's KLayout technology, in um."""
        match = re.search(r"<dbu>\s*([\d.eE+-]+)\s*</dbu>", self.path("technology").read_text())
        if not match or float(match.group(1)) <= 0:
            raise KitError(f"{self.path('technology')} gives no database unit")
        return float(match.group(1))

    def deck_rule(self, name):
        """A rule value that only the deck's own message states."""
        text = self.path("rule_deck").read_text()
        match = re.search(r'output\("' + re.escape(name) + r'",\s*"[^"]*=\s*([\d.]+)"\)', text)
        if not match:
            raise KitError(f"rule {name} is not in the kit's rule deck")
        return float(match.group(1))


def environment(variable, meaning):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"{variable} is not set; it must name {meaning}")
    return value


def read_layer_map(file):
    """Map 'Metal1.drawing' style names to (layer, datatype) from a .lyp file."""
    text = Path(file).read_text()
    layers = {}
    for match in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not layers:
        raise KitError(f"no layers could be read from {file}")
    return layers


def read_rule_table(file):
    try:
        document = json.loads(Path(file).read_text())
    except ValueError as error:
        raise KitError(f"rule table {file} is not JSON: {error}") from None
    table = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise KitError(f"rule table {file} has no \"drc_rules\" object")
    return {key: float(value) for key, value in table.items()
            if isinstance(value, (int, float))}
