import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import BAR, CUT, CUT_PITCH, TIE, WIRE, middle, snap  # noqa: E402

# DEVICE SIZES
# (w um, l um, gates) as in ip/pap_drv.sp, with the tall single-gate devices folded
XHP1 = (8.5, 0.40, 2)     # and its mirror XPB
XHN1 = (4.0, 0.45, 2)     # and its mirror XNB
XHP2 = (13.0, 0.40, 4)
XHN2 = (3.4, 0.45, 2)
XKP = (0.3, 4.0, 1)
XKN = (0.3, 4.0, 1)
XRY = (1.0, 0.45, 1)
XPM = (9.6, 0.40, 4)
XNM = (5.6, 0.45, 2)
XP2 = (34.0, 0.40, 14)
XN2 = (15.0, 0.45, 8)

# SPACINGS
TIE_SPACE = 0.6           # device Activ to tie Activ, for pSD.i1 and pSD.j1
WELL = 0.62               # NWell around its ties (NW.e1) and from the substrate ties
P_GAP = 1.0               # between PMOS Activ
OUT_STRAP = 1.0           # width of the OUT straps on Metal3
TRACK_PITCH = 0.9         # channel tracks on Metal2

drawing = kit.Drawing("pap_drv")
rect, label, stack, trunk = drawing.rect, drawing.label, drawing.stack, drawing.trunk
tie_ring, active_box, place = drawing.tie_ring, drawing.active_box, drawing.device


def side_tap(stripe, x, high):
    # a 0.3 um keeper takes no strap pad, whose Metal1 would come too close to its gate bar
    rect("Metal1", stripe.left, stripe.bottom, x, stripe.top)
    stack(x, middle((stripe.bottom, stripe.top)), 1, high)


def wide_via2(x, band):
    # two columns of Via2 under a Metal3 strap of width OUT_STRAP
    rows = max(1, int((band[1] - band[0] - 0.21 + 0.22) / CUT_PITCH))
    for column in (-CUT_PITCH / 2, CUT_PITCH / 2):
        for row in range(rows):
            y = snap(middle(band) + (row - (rows - 1) / 2) * CUT_PITCH)
            rect("Via2", x + column - CUT / 2, y - CUT / 2, x + column + CUT / 2, y + CUT / 2)


# PLAN
for name, size in (("XKP", XKP), ("XKN", XKN), ("XRY", XRY)):
    if size[2] != 1:
        raise ValueError(f"{name} is drawn with one gate, not {size[2]}")
width = {name: active_box(kind, size).width() for name, kind, size in (
    ("XHP1", "pmosHV", XHP1), ("XHN1", "nmosHV", XHN1), ("XHP2", "pmosHV", XHP2), ("XHN2", "nmosHV", XHN2),
    ("XKP", "pmosHV", XKP), ("XKN", "nmosHV", XKN), ("XRY", "nmosHV", XRY), ("XPM", "pmosHV", XPM),
    ("XNM", "nmosHV", XNM), ("XP2", "pmosHV", XP2), ("XN2", "nmosHV", XN2))}

# columns from the axis out: keepers, then the hold's second stack device and the mid stage, then the pair
x_keeper = -width["XKP"] / 2
x_hp2 = x_keeper - P_GAP - width["XHP2"]
x_pm = -x_keeper + P_GAP
x_pair = x_hp2 - P_GAP - width["XHP1"]                   # left edge of XHP1; XPB mirrors it
pair_centre = x_pair + width["XHP1"] / 2
x_a = snap(x_pair - 0.3)
x_b = -x_a
x_y_pair = snap(pair_centre)                             # Y trunk over the A-side pair, BB's mirrors it
x_bb = snap(x_hp2 + width["XHN2"] / 2)                   # BB trunk down the hold column
x_ry = x_bb + width["XHN2"] / 2 + 0.9                    # left edge of XRY
x_x = snap(x_ry - 0.4)
x_y_mid = snap(-x_keeper + P_GAP / 2)
x_m_keeper = 0.0
x_m_mid = snap(x_pm + width["XPM"] / 2)
x_p2 = -x_pair + P_GAP
x_m_last = snap(x_p2 + 1.5)                              # between the B trunk and the OUT straps
x_n2 = x_p2 + (width["XP2"] - width["XN2"]) / 2

ring_left = snap(x_a - WIRE / 2 - 0.3 - TIE)
ring_right = snap(max(x_p2 + width["XP2"] + TIE_SPACE + TIE, x_b + WIRE / 2 + 0.3 + TIE))

# PMOS ROW
y_n0 = 0.0
y_p = y_n0 + TIE + TIE_SPACE
xhp1 = place("pmosHV", XHP1, x_pair, y_p)
xpb = place("pmosHV", XHP1, -x_pair - width["XHP1"], y_p, mirror=True)
xhp2 = place("pmosHV", XHP2, x_hp2, y_p)
xkp = place("pmosHV", XKP, x_keeper, y_p)
xpm = place("pmosHV", XPM, x_pm, y_p)
xp2 = place("pmosHV", XP2, x_p2, y_p)

for device in (xhp1, xpb, xkp, xpm, xp2):
    device.to_tie(device.sources, y_n0 + TIE / 2)

# YP on the lower band, Y from XHP2 on the upper one, BB from XPB on its mirror
low_band = (y_p + 0.6, y_p + 1.0)
high_band = (xhp2.top - 1.05, xhp2.top - 0.65)
xhp1.strap(xhp1.drains, *low_band, reach_right=xhp2.sources[0].center().x)
xhp2.strap(xhp2.sources, *low_band)
xhp2.strap(xhp2.drains, *high_band, reach_left=x_y_pair)
stack(x_y_pair, middle(high_band), 2, 3)
xpb.strap(xpb.drains, *high_band)
stack(-x_y_pair, middle(high_band), 2, 3)

xpm_band = xpm.band()
xpm.strap(xpm.drains, *xpm_band, reach_left=x_m_mid, reach_right=x_m_mid)
stack(x_m_mid, middle(xpm_band), 2, 3)

side_tap(xkp.drains[0], x_y_mid, 3)

gate_a = xhp1.gate_bar("top", reach_left=x_a - WIRE / 2)
stack(x_a, middle(gate_a), 1, 3)
gate_b = xpb.gate_bar("top", reach_right=x_b + WIRE / 2)
stack(x_b, middle(gate_b), 1, 3)
gate_hold = xhp2.gate_bar("top")
stack(x_bb, middle(gate_hold), 1, 3)
gate_keeper = xkp.gate_bar("top")
stack(x_m_keeper, middle(gate_keeper), 1, 3)
gate_mid = xpm.gate_bar("top", reach_left=x_y_mid - WIRE / 2)
stack(x_y_mid, middle(gate_mid), 1, 3)
gate_last = xp2.gate_bar("top")
stack(x_m_last, middle(gate_last), 1, 3)

# N-WELL AND ITS GUARD
y_n1 = max(device.top for device in (xhp1, xpb, xhp2, xpm, xp2)) + BAR + 0.3
tie_ring("ntap1", ring_left, ring_right, [y_n0, y_n1])
y_well_top = y_n1 + TIE + WELL
rect("NWell", ring_left - WELL, y_n0 - WELL, ring_right + WELL, y_well_top)

# CHANNEL TRACKS
y_bb = y_n1 + 0.3
y_y = y_bb + TRACK_PITCH
y_m = y_y + TRACK_PITCH

# NMOS ROW
# top-aligned under the VSS strip, so every gate bar faces the channel
y_t0 = y_well_top + WELL
tallest = max(active_box("nmosHV", size).height() for size in (XHN1, XHN2, XRY, XKN, XNM, XN2))
y_n_top = y_t0 + TIE + BAR + 0.3 + tallest
y_t1 = y_n_top + TIE_SPACE


def place_n(size, x, mirror=False):
    return place("nmosHV", size, x, y_n_top - active_box("nmosHV", size).height(), mirror=mirror)


xhn1 = place_n(XHN1, pair_centre - width["XHN1"] / 2)
xnb = place_n(XHN1, -pair_centre - width["XHN1"] / 2, mirror=True)
xhn2 = place_n(XHN2, x_bb - width["XHN2"] / 2)
xry = place_n(XRY, x_ry)
xkn = place_n(XKN, x_keeper)
xnm = place_n(XNM, x_m_mid - width["XNM"] / 2)
xn2 = place_n(XN2, x_n2)

for device in (xnb, xhn2, xry, xkn, xnm, xn2):
    device.to_tie(device.sources, y_t1 + TIE / 2)

# YN on the lower band, Y from XHN1 and BB from XNB on the upper one
n_low = (xhn2.bottom + 0.2, xhn2.bottom + 0.6)
n_high = (y_n_top - 0.65, y_n_top - 0.25)
xhn1.strap(xhn1.sources, *n_low, reach_right=x_bb)
xhn2.strap(xhn2.drains, *n_low)
xhn1.strap(xhn1.drains, *n_high)
stack(x_y_pair, middle(n_high), 2, 3)
xnb.strap(xnb.drains, *n_high)
stack(-x_y_pair, middle(n_high), 2, 3)

reset_band = xry.band(rows=1)
xry.strap(xry.drains, *reset_band)
x_reset_drain = xry.drains[0].center().x
stack(x_reset_drain, middle(reset_band), 2, 3)

xnm_band = xnm.band()
xnm.strap(xnm.drains, *xnm_band)
stack(x_m_mid, middle(xnm_band), 2, 3)

side_tap(xkn.drains[0], x_y_mid, 3)

gate_a_n = xhn1.gate_bar("bottom", reach_left=x_a - WIRE / 2)
stack(x_a, middle(gate_a_n), 1, 3)
gate_b_n = xnb.gate_bar("bottom", reach_right=x_b + WIRE / 2)
stack(x_b, middle(gate_b_n), 1, 3)
gate_hold_n = xhn2.gate_bar("bottom")
stack(x_bb, middle(gate_hold_n), 1, 3)
gate_reset = xry.gate_bar("bottom", reach_left=x_x - WIRE / 2)
stack(x_x, middle(gate_reset), 1, 3)
gate_keeper_n = xkn.gate_bar("bottom")
stack(x_m_keeper, middle(gate_keeper_n), 1, 3)
gate_mid_n = xnm.gate_bar("bottom", reach_left=x_y_mid - WIRE / 2)
stack(x_y_mid, middle(gate_mid_n), 1, 3)
gate_last_n = xn2.gate_bar("bottom", reach_left=x_m_last - WIRE / 2)
stack(x_m_last, middle(gate_last_n), 1, 3)

# SUBSTRATE RING
tie_ring("ptap1", ring_left, ring_right, [y_t0, y_t1])

# TRACKS AND TRUNKS
rect("Metal2", x_bb - WIRE / 2, y_bb - WIRE / 2, -x_y_pair + WIRE / 2, y_bb + WIRE / 2)
for x in (x_bb, -x_y_pair):
    stack(x, y_bb, 2, 3)
rect("Metal2", x_y_pair - WIRE / 2, y_y - WIRE / 2, x_y_mid + WIRE / 2, y_y + WIRE / 2)
for x in (x_y_pair, x_reset_drain, x_y_mid):
    stack(x, y_y, 2, 3)
rect("Metal2", x_m_keeper - WIRE / 2, y_m - WIRE / 2, x_m_mid + WIRE / 2, y_m + WIRE / 2)
for x in (x_m_keeper, x_m_mid):
    stack(x, y_m, 2, 3)

# M reaches the last stage on Metal4 above the B trunk's end, so it runs beside neither A nor B
y_m_link = middle(xnm_band)
rect("Metal4", x_m_mid - WIRE / 2, y_m_link - WIRE / 2, x_m_last + WIRE / 2, y_m_link + WIRE / 2)
for x in (x_m_mid, x_m_last):
    stack(x, y_m_link, 3, 4)

trunk(x_a, y_n0, middle(gate_a_n))
trunk(x_b, y_n0, middle(gate_b_n))
trunk(x_x, y_n0, middle(gate_reset))
trunk(x_y_pair, middle(high_band), middle(n_high))
trunk(-x_y_pair, middle(high_band), middle(n_high))
trunk(x_bb, middle(gate_hold), middle(gate_hold_n))
trunk(x_reset_drain, y_y, middle(reset_band))
trunk(x_m_keeper, middle(gate_keeper), middle(gate_keeper_n))
trunk(x_y_mid, middle((xkp.bottom, xkp.top)), middle((xkn.bottom, xkn.top)))
trunk(x_m_mid, middle(xpm_band), middle(xnm_band))
trunk(x_m_last, middle(gate_last), y_m_link)

# OUT
# Metal3 straps over XN2's drains join the two drain straps, and the middle one runs on to the top edge
out_p = xp2.band(rows=3)
xp2.strap(xp2.drains, *out_p)
out_n = xn2.band(rows=3)
x_out = [drain.center().x for drain in xn2.drains]
reach = OUT_STRAP / 2 - WIRE / 2
xn2.strap(xn2.drains, *out_n, reach_left=x_out[0] - reach, reach_right=x_out[-1] + reach)
for x in x_out:
    rect("Metal3", x - OUT_STRAP / 2, out_p[0], x + OUT_STRAP / 2, out_n[1])
    wide_via2(x, out_p)
    wide_via2(x, out_n)
x_port = x_out[len(x_out) // 2]
rect("Metal3", x_port - OUT_STRAP / 2, out_n[1], x_port + OUT_STRAP / 2, y_t1 + TIE)

# THICK OXIDE
drawing.thick_oxide()

# PORTS
label("Metal3", "A", db.DBox(x_a - WIRE / 2, y_n0 - WIRE / 2, x_a + WIRE / 2, y_n0 + WIRE / 2))
label("Metal3", "B", db.DBox(x_b - WIRE / 2, y_n0 - WIRE / 2, x_b + WIRE / 2, y_n0 + WIRE / 2))
label("Metal3", "X", db.DBox(x_x - WIRE / 2, y_n0 - WIRE / 2, x_x + WIRE / 2, y_n0 + WIRE / 2))
label("Metal3", "OUT", db.DBox(x_port - OUT_STRAP / 2, y_t1 + TIE - WIRE, x_port + OUT_STRAP / 2, y_t1 + TIE))
label("Metal1", "VDDH", db.DBox(-1.0, y_n0 + 0.3, 1.0, y_n0 + TIE - 0.3))
label("Metal1", "VSS", db.DBox(-1.0, y_t1 + 0.3, 1.0, y_t1 + TIE - 0.3))

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pap_drv.gds")
