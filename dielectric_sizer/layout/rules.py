from dataclasses import dataclass

DBU_UM = 0.001
GRID = 5


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int


LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "pnpid": (82, 44),
    "prbndry": (235, 4),
}

# values in nm (areas in nm2), named as in the kit's KLayout deck sky130A_mr.drc
RULES = {r.name: r for r in (
    Rule("nwell.1", 840),
    Rule("nwell.2a", 1270),
    Rule("lvtn.1a", 380),
    Rule("lvtn.2", 380),
    Rule("difftap.1", 150),
    Rule("difftap.3", 270),
    Rule("poly.1a", 150),
    Rule("poly.2", 210),
    Rule("npc.1", 270),
    Rule("npc.2", 270),
    Rule("nsdm.1", 380),
    Rule("nsdm.2", 380),
    Rule("psdm.1", 380),
    Rule("psdm.2", 380),
    Rule("licon.2", 170),
    Rule("licon.3", 170),
    Rule("licon.4", 90),
    Rule("li.1", 170),
    Rule("li.3", 170),
    Rule("li.5", 80),
    Rule("li.6", 56100),
    Rule("ct.1_a", 170),
    Rule("ct.2", 190),
    Rule("m1.1", 140),
    Rule("m1.2", 140),
    Rule("m1.5", 60),
    Rule("m1.6", 83000),
    Rule("via.1a_a", 150),
    Rule("via.2", 170),
    Rule("via.4a", 55),
    Rule("via.5a", 85),
    Rule("m2.1", 140),
    Rule("m2.2", 140),
    Rule("m2.4", 55),
    Rule("m2.5", 85),
    Rule("m2.6", 67600),
    Rule("via2.1a_a", 200),
    Rule("via2.2", 200),
    Rule("via2.4", 40),
    Rule("via2.5", 85),
    Rule("m3.1", 300),
    Rule("m3.2", 300),
    Rule("m3.3cd", 400),
    Rule("m3.4", 65),
    Rule("m3.6", 240000),
    Rule("via3.1_a", 200),
    Rule("via3.2", 200),
    Rule("via3.4", 60),
    Rule("via3.5", 90),
    Rule("m4.1", 300),
    Rule("m4.2", 300),
    Rule("m4.3", 65),
    Rule("m4.4a", 240000),
    Rule("m4.5ab", 400),
    Rule("capm.1", 1000),
    Rule("capm.2a", 840),
    Rule("capm.2b", 1200),
    Rule("capm.2b_a", 1200),
    Rule("capm.3", 140),
    Rule("capm.4", 140),
    Rule("capm.5", 140),
    Rule("capm.11", 500),

    # not checked by the KLayout deck, so named and valued as in the
    # kit's Magic tech file, which checks them
    Rule("difftap.2", 420),
    Rule("difftap.8", 180),
    Rule("difftap.9", 340),
    Rule("difftap.10", 180),
    Rule("difftap.11", 130),
    Rule("poly.1b", 350),
    Rule("poly.4", 75),
    Rule("poly.5", 55),
    Rule("poly.7", 250),
    Rule("poly.8", 130),
    Rule("licon.5a", 40),
    Rule("licon.5c", 60),
    Rule("licon.7", 120),
    Rule("licon.8", 50),
    Rule("licon.8a", 80),
    Rule("licon.9", 110),
    Rule("licon.11", 55),
    Rule("licon.14", 190),
    Rule("licon.15", 100),
    Rule("npc.4", 90),
    Rule("nsd.5a", 125),
    Rule("nsd.5b", 125),
    Rule("nsd.7", 130),
    Rule("psd.5a", 125),
    Rule("psd.5b", 125),
    Rule("psd.7", 130),
    Rule("lvtn.3a", 180),
    Rule("lvtn.4b", 180),
    Rule("lvtn.10", 380),
    Rule("capm.8", 140),

    # res_xhigh_po
    Rule("licon.1b", 190),
    Rule("licon.1c", 2000),
    Rule("licon.2c", 510),
    Rule("poly.9", 480),
    Rule("rpm.1b", 350),
    Rule("rpm.3", 200),
    Rule("rpm.4", 110),
    Rule("rpm.5", 95),
    Rule("urpm.1a", 1270),
    Rule("urpm.2", 840),
)}


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise RuleError(f"no design rule named {name!r}") from None


def on_grid(value):
    return (value + GRID - 1) // GRID * GRID


def check_min(name, value):
    limit = rule(name)
    if value < limit:
        raise RuleError(f"{value} nm is below {name} ({limit} nm)")
    if value % GRID:
        raise RuleError(f"{value} nm is off the {GRID} nm grid")
    return value
