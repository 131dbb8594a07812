"""The slice template: every number of the design reference, section 1, held once.

All lengths in um. A slice is two CoreSite rows high: the lower row unflipped
(VSS at y = 0, VDD at 3.78), the upper row flipped (VDD at 3.78, VSS at 7.56),
so a slice abuts sg13g2_stdcell cells on both rows.
"""

HEIGHT = 7.56           # two 3.78 um CoreSite rows
ROW = 3.78
SITE_W = 0.48           # width grid (lef/lark_site.lef, SITE lark_dsite)
DBU = 0.001             # GDS database unit, um

# Metal1 rails, centred on the row lines (as in sg13g2_stdcell).
RAIL_W = 0.44
RAILS = ((0.0, "VSS"), (ROW, "VDD"), (HEIGHT, "VSS"))

# NWell: the kit's edge at 1.75 um, mirrored about the VDD rail; 0.24 um past
# the left and right edges as the kit cells draw it.
NWELL_Y = (1.75, HEIGHT - 1.75)          # 1.75 .. 5.81
NWELL_X_EXT = 0.24

# pSD at the kit's values, mirrored: the PMOS band of each row, and the ptap1
# strips under the VSS rails.  nSD is not drawn: as in the kit cells, n+ is
# every Activ outside pSD.
PSD_X_EXT = 0.07
PSD_BANDS = ((1.76, 3.60), (HEIGHT - 3.60, HEIGHT - 1.76))
PSD_PTAP = ((-0.18, 0.18), (HEIGHT - 0.18, HEIGHT + 0.18))

# Taps in every slice: ntap1 under VDD, ptap1 under each VSS rail (Activ strips
# the full width, contacts on the site grid).
TAP_ACTIV_HALF = 0.15
TAP_CONT_X0 = 0.24      # first tap contact centre; then every SITE_W

# Device rows (lower-row coordinates; the upper row is mirrored, y -> HEIGHT - y).
NMOS_EDGE = 0.50        # NMOS Activ bottom (rail side): pSD.j from the ptap1 pSD
PMOS_EDGE = 3.30        # PMOS Activ top (rail side): pSD.i inside the band
NMOS_W_MAX = 0.92       # Activ top at 1.42: Cnt.e/Gat.d to the gate contact, NW.d
PMOS_W_MAX = 1.24       # Activ bottom at 2.06: NW.c
GATE_Y = 1.64           # gate contact row
COL_PITCH = 0.96        # gate to gate; source/drain slots half-way between
FIRST_SLOT_X = 0.48

# Routing grid: x every SITE_W, y levels per row (pitch 0.52 keeps via pads
# 0.22 um apart, above M2.b).
ROUTE_LEVELS = (0.60, 1.12, 1.64, 2.16, 2.68, 3.20)

# Signal tracks (the design reference, section 1): Metal3 vertical at 0.96 um pitch
# from x = 0.48 um; stage-to-stage data on Metal2 at 0.48 um pitch.
M3_TRACK_X0 = 0.48
M3_TRACK_PITCH = 0.96
M3_TRACKS = {"clock": 0, "modulus": 1, "stage_clock": 2}
M3_W = 0.20
M2_PITCH = 0.48

# Via1 landing of a Metal1 signal pin: a square of the Metal2 of the kit's Via1
# in either direction (0.20 x 0.29 um), centred on the pin and kept M2.b from
# all other Metal2 of the slice.  The LEF gives every other Metal2 as OBS, the
# pin's own net included, so the block's router can land only there.
ACCESS_PAD = 0.29
ACCESS_SPACE = 0.21

# Every non-rail wire, pins included, stays this far inside the top and bottom
# edges: half of M3.b, so stacked slices never touch (review finding R2).
KEEPOUT = 0.105


def mirror_y(y: float) -> float:
    """Lower-row coordinate to upper-row coordinate."""
    return HEIGHT - y


def track_x(track: int) -> float:
    """Centre of Metal3 track `track`."""
    return M3_TRACK_X0 + track * M3_TRACK_PITCH


def route_levels() -> tuple:
    """All routing y levels of a slice, bottom to top."""
    return tuple(ROUTE_LEVELS) + tuple(sorted(mirror_y(y) for y in ROUTE_LEVELS))


def on_grid(value: float, pitch: float, tol: float = 1e-6) -> bool:
    k = round(value / pitch)
    return abs(value - k * pitch) <= tol


def check_width(width: float) -> None:
    """A slice width must be a whole number of sites."""
    if width <= 0 or not on_grid(width, SITE_W):
        raise ValueError(
            f"slice width {width:.3f} um is not a multiple of the {SITE_W} um site")


def access_square(x1: float, y1: float, x2: float, y2: float) -> tuple:
    """The Via1 landing of a Metal1 pin spanning x1..x2, y1..y2, as (x1, y1, x2, y2)."""
    cx, cy, h = (x1 + x2) / 2, (y1 + y2) / 2, ACCESS_PAD / 2
    return (cx - h, cy - h, cx + h, cy + h)


def check_keepout(y_bottom: float, y_top: float, what: str) -> None:
    """A non-rail wire must stay KEEPOUT inside the top and bottom edges."""
    if y_bottom < KEEPOUT - 1e-6 or y_top > HEIGHT - KEEPOUT + 1e-6:
        raise ValueError(
            f"{what} spans y {y_bottom:.3f}..{y_top:.3f} um: closer than "
            f"{KEEPOUT} um to the slice's top or bottom edge")
