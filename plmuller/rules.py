import json
import math
import os
import re
import tomllib
from decimal import Decimal
from pathlib import Path

TABLE = Path(__file__).with_name("rules.toml")
TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# scale of the kit's unit suffixes to um
UNITS = {"m": Decimal("1000"), "u": Decimal("1"), "n": Decimal("0.001")}


class RuleError(Exception):
    pass


def polarity(kind):
    # the kit's rule prefix of a device: nmos or pmos
    return "pmos" if "pmos" in kind else "nmos"


def numeric(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=0.005):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


def snap_up(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / TECH


def read_kit(path=None):
    path = Path(path) if path else kit_path()
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the kit's rules from {path}: {error}") from None
    return params


def read_table(path=None):
    path = Path(path) if path else TABLE
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"cannot read the rule table {path}: {error}") from None


class Rules:
    def __init__(self, table=None, kit=None):
        self.table = read_table(table)
        self.params = read_kit(kit)
        self.grid = self.number("row", "grid")
        self.bands = self._bands()

    def __getitem__(self, name):
        try:
            value = self.params[name]
        except KeyError:
            raise RuleError(f"the kit has no rule {name}") from None
        if not isinstance(value, (int, float)):
            raise RuleError(f"the kit's rule {name} is not a number: {value!r}")
        return float(value)

    def entry(self, *keys):
        value = self.table
        for key in keys:
            try:
                value = value[key]
            except (KeyError, TypeError):
                raise RuleError(f"the rule table has no {'.'.join(keys)}") from None
        return value

    def number(self, *keys):
        value = self.entry(*keys)
        if isinstance(value, list):
            if len(value) != 2 or not all(numeric(v) for v in value) or value[0] >= value[1]:
                raise RuleError(f"the rule table's {'.'.join(keys)} is not a pair low, high: {value!r}")
            return value
        if not numeric(value):
            raise RuleError(f"the rule table's {'.'.join(keys)} is not a number: {value!r}")
        return value

    def kit_length(self, name):
        # the kit writes device limits as text with a unit ("10u")
        try:
            value = self.params[name]
        except KeyError:
            raise RuleError(f"the kit has no rule {name}") from None
        found = re.fullmatch(r"([0-9]+(?:\.[0-9]+)?)([mun])", value) if isinstance(value, str) else None
        if not found:
            raise RuleError(f"the kit's rule {name} is not a length such as '10u': {value!r}")
        return float(Decimal(found[1]) * UNITS[found[2]])

    def kit_devices(self):
        # every model name the kit's PCells can place
        return sorted({value for name, value in self.params.items()
                       if name.endswith("_model") and isinstance(value, str)})

    def text(self, *keys):
        value = self.entry(*keys)
        if not isinstance(value, str):
            raise RuleError(f"the rule table's {'.'.join(keys)} is not a name: {value!r}")
        return value

    def layer(self, name):
        value = self.entry("layers", name)
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, int) and not isinstance(v, bool) for v in value)):
            raise RuleError(f"the rule table's layer {name} is not a layer and datatype: {value!r}")
        return tuple(value)

    # template

    @property
    def height(self):
        return self.number("row", "height")

    @property
    def site(self):
        return self.number("row", "site")

    @property
    def most_sites(self):
        value = self.number("row", "most_sites")
        if not isinstance(value, int) or value < 2:
            raise RuleError(f"the rule table's row.most_sites is not a whole number above 1: {value!r}")
        return value

    @property
    def widest(self):
        return round(self.site * self.most_sites, 6)

    def least_tie_sites(self, kind):
        # a substrate tie's pSD strip must hold pSD_k by itself
        if kind != "substrate":
            return 1
        height = 2 * self.number("tie", "substrate_psd_top")
        beyond = self.number("psd", "beyond")
        needed = self["pSD_k"] / height - 2 * beyond
        return max(1, math.ceil(needed / self.site - 1e-9))

    def _bands(self):
        tie_low = self.number("tie", "substrate_activ")[1]
        tie_high = self.number("tie", "well_activ")[0]
        psd_low = self.number("tie", "substrate_psd_top")
        psd_pmos = self.number("psd", "pmos_y")
        nwell = self.number("nwell", "y")[0]
        cap = self["Gat_d"] + self["Gat_c"]

        # pSD.j keeps the tie's pSD 0.30 from an NFET gate, which the end cap rule alone misses
        nmos = (
            max(tie_low + self["Act_b"], tie_low + cap, psd_low + self["pSD_j"]),
            min(nwell - self["NW_d"], psd_pmos[0] - self["pSD_j"]),
        )
        # pSD.i wants 0.30 of pSD around a PFET gate, and pSD stops 0.03 short of the well tie
        pmos = (
            max(nwell + self["NW_c"], psd_pmos[0] + self["pSD_i"]),
            min(tie_high - self["Act_b"], tie_high - cap, psd_pmos[1] - self["pSD_i"],
                psd_pmos[1] - self["pSD_c"]),
        )
        bands = {"nmos": tuple(snap(v, self.grid) for v in nmos),
                 "pmos": tuple(snap(v, self.grid) for v in pmos)}
        for kind, (low, high) in bands.items():
            if high - low < self["Act_a"]:
                raise RuleError(f"the {kind} band {low} to {high} is narrower than Act_a")
        return bands

    def band(self, kind):
        return self.bands[polarity(kind)]

    # pins

    @property
    def pin_width(self):
        return self.number("pin", "landing", "width")

    @property
    def pin_least_length(self):
        # two Via1 landings on centres one via pitch apart
        drawn = self.number("pin", "via_pitch") + self.number("pin", "landing", "length")
        return snap(max(drawn, self.number("pin", "least_length")), self.grid)

    def pin_tracks(self, sites):
        pitch = self.number("pin", "pitch")
        return [snap(pitch * k, self.grid) for k in range(1, sites)]

    def pin_span(self):
        # a pin bar keeps M1_b from both rails, rounded inwards to the grid
        low = self.number("rail", "vss")[1] + self["M1_b"]
        high = self.number("rail", "vdd")[0] - self["M1_b"]
        return snap_up(low, self.grid), snap_down(high, self.grid)

    def via_rows(self, low, high):
        # Via1 centres on y = 0.42 j whose landing fits inside low..high
        pitch = self.number("pin", "via_pitch")
        half = self.number("pin", "landing", "length") / 2
        rows = []
        j = int(low // pitch) - 1
        while pitch * j - half <= high:
            y = snap(pitch * j, self.grid)
            if y - half >= low - 1e-9 and y + half <= high + 1e-9:
                rows.append(y)
            j += 1
        return rows

    # device sizes

    def least_contacted_width(self):
        return snap(self["Cnt_a"] + 2 * self["Cnt_c"], self.grid)

    def least_length(self, kind):
        return self["Gat_a1"] if "nmos" in kind else self["Gat_a2"]

    def greatest_width(self, kind):
        # the kit's maxW, or the row's band for the device where that is narrower
        low, high = self.band(kind)
        return snap_down(min(self.kit_length(f"{polarity(kind)}_maxW"), high - low), self.grid)

    def greatest_length(self, kind):
        return self.kit_length(f"{polarity(kind)}_maxL")

    def greatest_fingers(self, kind):
        device = polarity(kind)
        value = self.params.get(f"{device}_maxNG")
        if not (isinstance(value, str) and value.isascii() and value.isdigit() and int(value) > 0):
            raise RuleError(f"the kit's {device}_maxNG is not a whole number of fingers: {value!r}")
        return int(value)


_rules = None


def rules():
    global _rules
    if _rules is None:
        _rules = Rules()
    return _rules
