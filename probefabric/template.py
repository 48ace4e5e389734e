"""The probefabric 7-track template: every figure of the row, in one place.

All lengths are in micrometres.  Rule names in comments are those of the
SKY130 periphery rules as the kit's Magic tech file (sky130A.tech, drc
section) and KLayout deck (sky130A_mr.drc) spell them.
"""

# --- row and grid -----------------------------------------------------------
TRACK = 0.34                 # met1 / li1 horizontal track pitch
N_TRACKS = 7
ROW_H = round(N_TRACKS * TRACK, 3)   # 2.38
SITE_W = 0.46                # placement site width, also the poly pitch
SITE_NAME = "probefabric_site"
GRID_X = SITE_W / 2          # stick column pitch (0.23): poly and contact columns alternate
GRID_Y = TRACK / 2           # stick level pitch (0.17): li1 tracks sit on odd levels
# Pins: every signal pin's li1 covers a point of the met1 routing grid (0.34 um both
# ways, offset 0.17: make_tracks met1), where the router can drop an mcon.
PIN_GRID = TRACK
PIN_GRID_OFFSET = TRACK / 2
DBU = 0.001                  # GDS database unit (1 nm); Magic internal unit is 0.005
MAG_UNIT = 0.005
MFG_GRID = 0.005             # manufacturing grid: the KLayout deck's x.1b (ongrid 0.005), tech LEF MANUFACTURINGGRID

# --- supply rails --------------------------------------------------------------
RAIL_M1_W = 0.48             # met1 VGND/VPWR rail, centred on the row edge
RAIL_LI_W = 0.17             # li1 rail under it (li.1 minimum width 0.17)
RAIL_MCON_PITCH = SITE_W     # one mcon per site, at the site centre

# --- diffusion rows --------------------------------------------------------------
NDIFF_BOT = 0.30             # n rows grow up from here
PDIFF_TOP = 2.08             # p rows grow down from here
NWELL_Y = 1.06               # n-well bottom edge = nsdm/psdm edge = lvtn top edge
#   nwell enclosure of pdiff 0.18 (diff/tap.8)  -> pdiff bottom >= NWELL_Y + 0.18
#   nwell spacing to ndiff 0.34 (diff/tap.9)     -> ndiff top    <= NWELL_Y - 0.34
NWELL_ENC_PDIFF = 0.18       # diff/tap.8
NWELL_SPACE_NDIFF = 0.34     # diff/tap.9
W_MIN = 0.42                 # smallest W the kit's models bin (see README: deviation)
WN_MAX = round(NWELL_Y - NWELL_SPACE_NDIFF - NDIFF_BOT, 3)   # 0.42
# The gate contact sits between the rows at PCON_Y; its licon keeps 0.19 from any
# diffusion (licon.14) and 0.235 from p diffusion (licon.9 + psdm.5a), which sets WP_MAX.
PCON_LEVEL = 6               # stick level of the usual gate-contact row
PCON_Y = PCON_LEVEL * TRACK / 2          # 1.02
LICON_SPACE_DIFF = 0.19      # licon.14 (poly licon to diffusion)
LICON_SPACE_PDIFF = 0.235    # licon.9 + psdm.5a (poly licon to p diffusion)
WP_MAX = round(PDIFF_TOP - (PCON_Y + 0.085 + LICON_SPACE_PDIFF), 3)   # 0.74
GATE_L = 0.15                # poly.1a
# Gate contacts on neighbouring poly columns (one SITE_W apart, same level) are spread
# apart by PCON_NUDGE per pitch: poly pads 0.27 wide then keep poly.2 (0.21) and li1 pads
# 0.33 wide keep li.3 (0.17).  The outer one of a run moves at most PCON_NUDGE_MAX, which
# keeps its poly pad poly.2 from the next poly column (0.385 - 0.135 - 0.04 = 0.21).
PCON_NUDGE = 0.04
PCON_NUDGE_MAX = 0.04

# --- implants and marker layers --------------------------------------------------
# Every cell: nsdm and lvtn below NWELL_Y, psdm and nwell above, bands the full cell
# width, so any two cells abut (also across flipped rows) with no implant corner.
LVTN_BOT = 0.0
IMPLANT_MIN = 0.38           # nsdm.1/psdm.1 width and nsdm.2/psdm.2 spacing (same for lvtn.1a/lvtn.2)
# The tap cell keeps the same implant at both row edges (so taps in neighbouring rows
# never meet other implants corner to corner) and holds two islands between them:
# psdm around the p-tap, nsdm around the n-tap.  The island edges keep IMPLANT_MIN
# from NWELL_Y, where the neighbours' nsdm/psdm meet, so no same-implant corners
# come closer than the spacing rule.
TAP_PSDM_Y = (IMPLANT_MIN, round(NWELL_Y + IMPLANT_MIN, 3))                 # 0.38 .. 1.44
TAP_NSDM_Y = (TAP_PSDM_Y[1], round(ROW_H - IMPLANT_MIN, 3))                 # 1.44 .. 2.00

# --- device and contact figures ----------------------------------------------------
LICON = 0.17                 # licon.1
MCON = 0.17                  # ct.1
LI_W = 0.17                  # li.1
LI_SPACE = 0.17              # li.3: li1 spacing
DIFF_SPACE = 0.27            # diff/tap.3 (the KLayout deck's difftap.3): diffusion and tap spacing
POLY_W = GATE_L
DIFF_ENC_LICON_END = 0.06    # licon.5c: diff enclosure of licon on one pair of sides
DIFF_END_EXT = LICON / 2 + DIFF_ENC_LICON_END  # diffusion end beyond a contact column centre
LI_ENC_LICON = 0.08          # li.5: li1 enclosure of licon on one pair of sides
POLY_ENC_PCON = 0.05         # licon.8: poly enclosure of poly licon
POLY_ENC_PCON_END = 0.08     # licon.8a: ... on one pair of sides
NPC_ENC_PCON = 0.10          # licon.15: npc enclosure of poly licon
M1_ENC_MCON = 0.03           # ct.4 / m1.4: met1 enclosure of mcon
M1_ENC_MCON_END = 0.06       # m1.5: ... on one pair of sides
M1_STRAP_W = 0.14            # m1.1: met1 minimum width, for the cells' internal met1 straps
# met2 inside a cell (its internal straps; the router sees them as OBS) and via1 to it
VIA1 = 0.15                  # via.1a
VIA1_M1_ENC = 0.055          # via.4a: met1 enclosure of via1
VIA1_M1_ENC_END = 0.085      # via.5a: ... on one pair of sides
VIA1_M2_ENC = 0.055          # m2.4: met2 enclosure of via1
VIA1_M2_ENC_END = 0.085      # m2.5: ... on one pair of sides
VIA1_MAG = VIA1 + 2 * VIA1_M1_ENC   # Magic draws via1 as its 0.26 um met1 footprint (width v1/m1)
M2_STRAP_W = 0.14            # m2.1

IMPLANT_ENC_DIFF = 0.125     # nsd.5a / psd.5a; also the cell-edge keep-out of diffusion
TAP_ENC_LICON = 0.12         # licon.7: tap enclosure of licon on one pair of sides
TAP_END_EXT = LICON / 2 + TAP_ENC_LICON      # tap end beyond a contact column centre
NWELL_SPACE_PTAP = 0.13      # diff/tap.11: p-tap to n-well
# tap rows sit inside their implant islands with the implant enclosure
PTAP_Y = (round(TAP_PSDM_Y[0] + IMPLANT_ENC_DIFF, 3), round(NWELL_Y - NWELL_SPACE_PTAP, 3))     # 0.505 .. 0.93
NTAP_Y = (round(TAP_NSDM_Y[0] + IMPLANT_ENC_DIFF, 3), round(TAP_NSDM_Y[1] - IMPLANT_ENC_DIFF, 3))  # 1.565 .. 1.875

# --- latch-up: tap spacing ----------------------------------------------------------
LU_MAX_DIST = 15.0           # LU.2: any diffusion within 15 um of a tap licon
TAP_DISTANCE = 14.0          # OpenROAD `tapcell -distance`: taps at most every 2x14 um in a
                             # row, checkerboarded with the rows beside it; every diffusion is
                             # <= 14 um from a tap, which may be in a neighbouring row
TAP_MAX_SPACING = 2 * TAP_DISTANCE

# --- GDS layers (layer, datatype): libs.tech/klayout/tech/sky130A.lyp ----------------
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}

# --- devices -----------------------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

# --- the datasheets' stated point -----------------------------------------------------
# The operating point of every datasheet delay (and of the Liberty constraint bench's load):
# grid points of both tables, so the datasheet figure is the Liberty figure itself (no
# interpolation).  Liberty corner -> (input slew ns, load pF).
STATED = {"tt_025C_1v80": (0.04, 0.008), "tt_025C_0v50": (40.0, 0.008)}


def snap(v: float) -> float:
    """Round to the GDS database unit."""
    return round(round(v / DBU) * DBU, 3)
