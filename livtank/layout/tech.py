"""SG13G2 layers and the drawing rules the primitives use, in nm."""

import klayout.db as kdb

DBU = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2.text": (134, 25),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
    "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23),
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
    "NoRCX": (148, 0),
    "prBoundary": (189, 4),
}

# metals from the bottom, each followed by the via above it
METAL_STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# device limits of sg13_lv_nmos and sg13_lv_pmos (kit PCell and model ranges)
MOS_W_MIN = 150
MOS_W_MAX = 10000
MOS_L_MIN = 130
MOS_L_MAX = 10000

# layout rules
ACT_SPACE = 210          # Act.b
GAT_SPACE = 180          # Gat.b
GAT_ACT_SPACE = 70       # Gat.d
GAT_ENDCAP = 180         # Gat.c
CNT = 160                # Cnt.a
CNT_SPACE = 180          # Cnt.b
CNT_ACT_ENC = 70         # Cnt.c
CNT_GAT_ENC = 70         # Cnt.d
CNT_POLY_ACT_SPACE = 140 # Cnt.e
CNT_GATE_SPACE = 110     # Cnt.f
M1_WIDTH = 160           # M1.a
M1_SPACE = 180           # M1.b
M1_WIDE_SPACE = 220      # M1.e
M1_ENDCAP = 50           # M1.c1
M1_AREA = 90000          # M1.d, in nm2
VIA1 = 190               # V1.a
VIA1_SPACE = 220         # V1.b
VIA1_ENC = 50            # V1.c1 and Metal2 end enclosure
M2_WIDTH = 200           # M2.a
M2_SPACE = 210           # M2.b
M2_WIDE_SPACE = 240      # M2.e
TM1_WIDTH = 1640         # TM1.a
TM1_SPACE = 1640         # TM1.b
TV2 = 900                # TV2.a
TV2_SPACE = 1060         # TV2.b
TV2_TM1_ENC = 500        # TV2.c
TV2_TM2_ENC = 500        # TV2.d
TM2_WIDTH = 2000         # TM2.a
TM2_SPACE = 2000         # TM2.b
PSD_ACT_ENC = 30         # pSD.c1
PSD_GATE_SPACE = 300     # pSD.j
NWELL_ACT_ENC = 310      # pSD/NW enclosure of P+Activ, kept at half NW.a
NWELL_WIDTH = 620        # NW.a
LATCHUP_TIE = 20000      # LU.b


class LayoutError(ValueError):
    """A primitive was asked for a shape the kit cannot build."""


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def on_grid(value_nm):
    return value_nm % GRID == 0


def grid_up(value_nm):
    return -(-value_nm // GRID) * GRID


def to_nm(value_um, what):
    """Microns to integer nm, refusing values off the 5 nm grid."""
    try:
        nm = round(float(value_um) * 1000)
    except (TypeError, ValueError):
        raise LayoutError(f"{what}: {value_um!r} is not a number") from None
    if abs(nm - float(value_um) * 1000) > 1e-6 or not on_grid(nm):
        raise LayoutError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return nm


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(
        kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layout, metal, text, pin_box):
    """A port: a pin shape with its name, both on the metal's pin layer."""
    pins = cell.shapes(layer(layout, f"{metal}.pin"))
    pins.insert(pin_box)
    centre = pin_box.center()
    pins.insert(kdb.Text(text, centre.x, centre.y))
