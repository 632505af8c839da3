"""Row template of the RH library, in nm with y = 0 at the VSS rail."""

from .rules import value

# grids
X_STEP = 80
Y_STEP = 30
SITE_WIDTH = 480
ROW_HEIGHT = 5040
SITE_NAME = "RhCoreSite"

# rails and guard bars
# rails are 0.48 wide, not the kit's 0.44, so that their edges stay on the 30 nm y grid
RAIL_HALF = 240
SUB_BAR = (-150, 150)
SUB_BAR_PSD = (SUB_BAR[0] - value("pSD.c1"), SUB_BAR[1] + value("pSD.c1"))
WELL_BAR = (ROW_HEIGHT - 150, ROW_HEIGHT + 150)
TIE_PITCH = 480
TIE_OFFSET = 240

# device regions
N_REGION = (SUB_BAR_PSD[1] + value("pSD.j"), 1980)
P_REGION = (2640, WELL_BAR[0] - value("pSD.d1") - value("pSD.i"))

# wells and implant
NWELL = (2310, WELL_BAR[1] + value("NW.e"))
NWELL_OVERHANG = 240
PSD_OVERHANG = 80
P_PSD = (NWELL[0], WELL_BAR[0] - value("pSD.d1"))

# gate access in the gap between the wells
GATE_CONTACT_Y = 2310
POLY_BAND = (2160, 2460)

# routing
TRACK_PITCH = 420
TRACK_ROWS = tuple(TRACK_PITCH * k for k in range(2, 11))
METAL2_PITCH = 480
METAL2_OFFSET = 240
GATE_PITCH_CONTACTED = 560
GATE_PITCH_PLAIN = 320
CONTACT_OFFSET = 280

# NMOS are drawn from the bottom and PMOS from the top, so that their contacts take the Metal1 rows
# next to the rails and the supply strips stay short
CONTACT_REACH = value("Cnt.a") // 2 + value("Cnt.c")
N_ALIGN_BOTTOM = TRACK_ROWS[0] - CONTACT_REACH
P_ALIGN_TOP = TRACK_ROWS[-1] + CONTACT_REACH
assert N_REGION[0] <= N_ALIGN_BOTTOM and P_ALIGN_TOP <= P_REGION[1]


def track_columns(width):
    """Metal2 tracks inside a cell, as x in nm."""
    return [x for x in range(METAL2_OFFSET, width, METAL2_PITCH)]


def tie_columns(width):
    return [x for x in range(TIE_OFFSET, width, TIE_PITCH)]


def contact_rows(kind, device_width):
    """Track rows that carry the diffusion contacts of a device of this width."""
    bottom, top = activ_span(kind, device_width)
    region = N_REGION if kind == "n" else P_REGION
    if bottom < region[0] or top > region[1]:
        raise ValueError(f"a {kind}-device of width {device_width} nm does not fit its region {region}")
    rows = [y for y in TRACK_ROWS if y - CONTACT_REACH >= bottom and y + CONTACT_REACH <= top]
    if not rows:
        raise ValueError(f"a {kind}-device of width {device_width} nm has no room for a contact")
    return rows


def activ_span(kind, device_width):
    if kind == "n":
        return N_ALIGN_BOTTOM, N_ALIGN_BOTTOM + device_width
    return P_ALIGN_TOP - device_width, P_ALIGN_TOP


def coordinates():
    """Every template coordinate, for the grid test."""
    values = {
        "site_width": SITE_WIDTH, "row_height": ROW_HEIGHT, "rail_half": RAIL_HALF,
        "tie_pitch": TIE_PITCH, "tie_offset": TIE_OFFSET, "nwell_overhang": NWELL_OVERHANG,
        "psd_overhang": PSD_OVERHANG,
        "gate_contact_y": GATE_CONTACT_Y, "track_pitch": TRACK_PITCH,
        "metal2_pitch": METAL2_PITCH, "metal2_offset": METAL2_OFFSET,
        "n_align_bottom": N_ALIGN_BOTTOM, "p_align_top": P_ALIGN_TOP,
    }
    for name, pair in [("sub_bar", SUB_BAR), ("sub_bar_psd", SUB_BAR_PSD), ("well_bar", WELL_BAR),
                       ("n_region", N_REGION), ("p_region", P_REGION), ("nwell", NWELL),
                       ("p_psd", P_PSD), ("poly_band", POLY_BAND)]:
        values[name + "_low"], values[name + "_high"] = pair
    for index, row in enumerate(TRACK_ROWS):
        values[f"track_{index}"] = row
    return values


X_VALUES = {"site_width", "tie_pitch", "tie_offset", "nwell_overhang", "psd_overhang", "metal2_pitch", "metal2_offset"}
