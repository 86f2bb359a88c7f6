"""Cell template"""

import math

# All lengths are in um. Layout code works in integer nm through nm().

SITE_NAME = "unripple12t"
SITE_WIDTH = 0.46
TRACK_PITCH = 0.34
TRACKS = 12
CELL_HEIGHT = 4.08
GRID = 0.005

# rails
VGND_MET1 = (-0.24, 0.24)
VGND_LI1 = (-0.085, 0.085)
VPWR_MET1 = (3.84, 4.32)
VPWR_LI1 = (3.995, 4.165)
RAIL_MCON_X0 = 0.23
RAIL_MCON_PITCH = 0.46

# wells and device zones
NWELL = (2.04, 4.27)
# the N-well runs past both sides, as the kit's cells carry it, so that it encloses a PMOS
# diffusion by 0.18 um at the end of a row where no cell abuts
NWELL_OVERHANG = 0.19
NMOS_ZONE = (0.40, 1.40)
PMOS_ZONE = (2.60, 3.75)
CHANNEL = (1.40, 2.60)

# Two channel rows carry the poly contacts and the horizontal li1. They are
# 0.48 apart, more than the 0.36 li1 pitch, because the poly pads of adjacent
# gates are staggered between the rows and need that much to clear each other.
CHANNEL_ROWS = (1.80, 2.28)
CHANNEL_LI1_PITCH_MIN = 0.36

# A split gate column contacts its NMOS half below and its PMOS half above, far enough apart
# that the two poly pads keep the poly margin between them at the column.
SPLIT_ROWS = (1.715, 2.28)
# every row that a poly contact may sit on, low to high
CONTACT_ROWS = tuple(sorted({*CHANNEL_ROWS, *SPLIT_ROWS}))

# met1 routing tracks inside the cell
MET1_TRACK_Y0 = 0.51
MET1_TRACKS = 10

# keep-out from a cell's left and right sides (half the margin spacing)
KEEPOUT = {"diff": 0.15, "tap": 0.15, "poly": 0.12, "li1": 0.095, "met1": 0.08}

# tap cell: ties inset from the sides by the kit's N-well enclosure of an N-tap,
# tall enough for two licons, with implant islands that meet the row's implants
TAP_INSET = 0.18
TAP_HEIGHT = 0.65
TAP_IMPLANT = {"nfet": (0.19, 1.20), "pfet": (2.90, 3.89)}

# implants run 0.19 um past the rails, so the rows that share a rail merge them
IMPLANT_OVERHANG = 0.19

# columns: diffusion contacts and gates alternate on a 0.23 um step
GATE_PITCH = 0.46
COLUMN_STEP = 0.23
FIRST_COLUMN_X = 0.275

# pin grid of the router above the cells
PIN_GRID_X0 = 0.23
PIN_GRID_Y0 = 0.17

# kit rules (sky130 periphery minimums)
KIT_SPACING = {
    "diff": 0.27, "tap": 0.27, "poly": 0.21, "licon": 0.17, "li1": 0.17,
    "mcon": 0.19, "met1": 0.14, "via": 0.17, "met2": 0.14,
    "poly_diff": 0.075, "licon_gate": 0.055,
}
MARGIN = 0.10

WIDTH = {"diff": 0.15, "poly": 0.15, "licon": 0.17, "li1": 0.17, "mcon": 0.17, "met1": 0.14}
ENCLOSURE = {
    "diff_licon": 0.04, "diff_licon_one": 0.06,
    "poly_licon": 0.05, "poly_licon_one": 0.08,
    "li1_licon": 0.0, "li1_licon_one": 0.08,
    "li1_mcon": 0.0,
    "met1_mcon": 0.03, "met1_mcon_one": 0.06,
    "nwell_pdiff": 0.18, "implant_diff": 0.125, "npc_licon": 0.10,
}
POLY_ENDCAP = 0.13
DIFF_PAST_POLY = 0.25
POLY_LICON_TO_DIFF = 0.19
LI1_MIN_AREA = 0.0561
MET1_MIN_AREA = 0.083
GATE_LENGTH = 0.15


def nm(value):
    """Round a length in um to integer nm."""
    return int(round(value * 1000))


def margin(rule):
    """A kit spacing raised by the margin and rounded up to the 5 nm grid, in um."""
    raised = KIT_SPACING[rule] * (1 + MARGIN) * 1000
    step = nm(GRID)
    return math.ceil(raised / step - 1e-6) * step / 1000.0


def keepout(layer):
    return KEEPOUT[layer]


def met1_tracks():
    return [round(MET1_TRACK_Y0 + TRACK_PITCH * k, 3) for k in range(MET1_TRACKS)]


def column_x(j):
    return round(FIRST_COLUMN_X + COLUMN_STEP * j, 3)


def cell_width(sites):
    return round(sites * SITE_WIDTH, 3)


def rail_mcon_x(width):
    count = int(round(width / RAIL_MCON_PITCH))
    return [round(RAIL_MCON_X0 + RAIL_MCON_PITCH * i, 3) for i in range(count)]
