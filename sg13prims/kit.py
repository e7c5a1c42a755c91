import json
import os
import re
from pathlib import Path

KITS = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layers": "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
        "klayout": "libs.tech/klayout",
        "xschemrc": "libs.tech/xschem/xschemrc",
        "technology": "sg13g2",
        "library": "SG13_dev",
    },
}

REQUIRED_LAYERS = ("activ_drw", "cont_drw", "psd_drw", "nwell_drw", "metal1_drw", "via1_drw",
                   "metal2_drw", "emwind_drw")

LAYER_LINE = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)")


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name="ihp-sg13g2", pdk_root=None, rules_file=None, layers_file=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': this library knows {', '.join(sorted(KITS))}")
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise KitError("PDK_ROOT is unset or empty, so the kit cannot be found")
        self.name = name
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit '{name}' is not installed under PDK_ROOT ({pdk_root})")
        paths = KITS[name]
        self.technology = paths["technology"]
        self.library = paths["library"]
        self.klayout_path = self.root / paths["klayout"]
        self.xschemrc = self.root / paths["xschemrc"]
        self.rules = read_rules(Path(rules_file) if rules_file else self.root / paths["rules"])
        self.layers = read_layers(Path(layers_file) if layers_file else self.root / paths["layers"])

    def rule(self, name):
        value = self.rules.get(name)
        if value is None:
            raise KitError(f"rule {name} is not in the kit's rule table")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"the kit's rule table gives {name} as {value!r}, not a number")
        return value

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"layer {name} is not in the kit's layer table") from None

    @property
    def grid(self):
        return self.rule("grid")

    def snap(self, value):
        grid = self.grid
        return round(round(value / grid) * grid, 6)


def read_rules(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's rule table {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"the kit's rule table {path} is garbled: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"the kit's rule table {path} has no drc_rules section")
    if "grid" not in rules:
        raise KitError(f"the kit's rule table {path} has no grid")
    return rules


def read_layers(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's layer table {path}: {error.strerror}") from None
    layers = {}
    for line in text.splitlines():
        match = LAYER_LINE.match(line)
        if match:
            layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    missing = [name for name in REQUIRED_LAYERS if name not in layers]
    if missing:
        raise KitError(f"the kit's layer table {path} lacks {', '.join(missing)}")
    return layers
