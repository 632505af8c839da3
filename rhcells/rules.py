"""IHP SG13G2 rule values that the template and the generator use, in nm."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    section: str
    text: str


# Each value is the one in the kit's "SG13G2 Layout Rules", Rev. 0.4, at the section given.
_TABLE = [
    Rule("grid", 5, "3.1", "manufacturing grid"),
    Rule("NW.b", 620, "5.1", "NWell space or notch, same net"),
    Rule("NW.c", 310, "5.1", "NWell enclosure of P+Activ"),
    Rule("NW.d", 310, "5.1", "NWell space to external N+Activ"),
    Rule("NW.e", 240, "5.1", "NWell enclosure of an NWell tie"),
    Rule("Act.a", 150, "5.5", "Activ width"),
    Rule("Act.b", 210, "5.5", "Activ space or notch"),
    Rule("Act.c", 230, "5.5", "Activ drain/source extension"),
    Rule("Gat.a", 130, "5.8", "GatPoly width"),
    Rule("Gat.b", 180, "5.8", "GatPoly space or notch"),
    Rule("Gat.c", 180, "5.8", "GatPoly extension over Activ (end cap)"),
    Rule("Gat.d", 70, "5.8", "GatPoly space to Activ"),
    Rule("pSD.c1", 30, "5.10", "pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d1", 30, "5.10", "pSD space to N+Activ in NWell"),
    Rule("pSD.i", 300, "5.10", "pSD enclosure of a PFET gate"),
    Rule("pSD.j", 300, "5.10", "pSD space to an NFET gate"),
    Rule("Cnt.a", 160, "5.14", "Cont width, exact"),
    Rule("Cnt.b", 180, "5.14", "Cont space"),
    Rule("Cnt.c", 70, "5.14", "Activ enclosure of Cont"),
    Rule("Cnt.d", 70, "5.14", "GatPoly enclosure of Cont"),
    Rule("Cnt.e", 140, "5.14", "Cont on GatPoly space to Activ"),
    Rule("Cnt.f", 110, "5.14", "Cont on Activ space to GatPoly"),
    Rule("Cnt.g1", 90, "5.14", "pSD space to Cont on nSD-Activ"),
    Rule("M1.a", 160, "5.16", "Metal1 width"),
    Rule("M1.b", 180, "5.16", "Metal1 space or notch"),
    Rule("M1.c1", 50, "5.16", "Metal1 end cap enclosure of Cont"),
    Rule("M1.d", 90000, "5.16", "Metal1 area, nm2"),
    Rule("M2.a", 200, "5.17", "Metal2 width"),
    Rule("M2.b", 210, "5.17", "Metal2 space or notch"),
    Rule("M2.c", 5, "5.17", "Metal2 enclosure of Via1"),
    Rule("M2.c1", 50, "5.17", "Metal2 end cap enclosure of Via1"),
    Rule("M2.d", 144000, "5.17", "Metal2 area, nm2"),
    Rule("V1.a", 190, "5.19", "Via1 width, exact"),
    Rule("V1.b", 220, "5.19", "Via1 space"),
    Rule("V1.c", 10, "5.19", "Metal1 enclosure of Via1"),
    Rule("V1.c1", 50, "5.19", "Metal1 end cap enclosure of Via1"),
]

RULES = {rule.name: rule for rule in _TABLE}


def value(name):
    return RULES[name].value
