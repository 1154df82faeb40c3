import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import BAR, TIE, WIRE, middle, snap  # noqa: E402

# DEVICE SIZES
# (w um, l um, gates) as in ip/pap_ls.sp
MN = (52.0, 0.45, 26)     # MN1, MN2, each drawn as two halves
MP = (8.1, 0.62, 4)       # MP1, MP2, each drawn as two halves
MRB = (4.5, 0.45, 3)      # and its mirror MDA
MRA = (3.0, 0.40, 2)      # and its mirror MDB
MRE = (3.0, 0.45, 1)
MRV = (3.0, 0.45, 1)
MIN = (1.0, 0.45, 1)
MIP = (1.0, 0.40, 1)
MRP = (0.5, 8.0, 1)

# CAPACITORS
# (w um, l um) of the cmim
CA = (3.3, 3.3)           # and CB
CX = (6.3, 6.3)
CXB = (3.6, 3.6)

# SPACINGS
TIE_SPACE = 0.6           # device Activ to tie Activ, for pSD.i1 and pSD.j1
WELL = 0.62               # NWell around its ties, NW.e1
CHANNEL = 0.5             # between facing gate bars
AXIS_GAP = 1.0            # Activ gap at the mirror axis

drawing = kit.Drawing("pap_ls")
rect, label, stack, trunk = drawing.rect, drawing.label, drawing.stack, drawing.trunk
tie_ring, tie_gate, cap, active_box = drawing.tie_ring, drawing.tie_gate, drawing.cap, drawing.active_box
place = drawing.device
band, bar_vias = kit.Device.band, kit.Device.bar_vias


def top_plate_tap(mim, x, y):
    # the TopVia1 lands on its own Metal5 island at (x, y), beside the bottom plate
    inside_x = min(max(x, mim.left + 0.8), mim.right - 0.8)
    inside_y = min(max(y, mim.bottom + 0.8), mim.top - 0.8)
    rect("TopMetal1", min(x, inside_x) - 0.82, min(y, inside_y) - 0.82, max(x, inside_x) + 0.82, max(y, inside_y) + 0.82)
    stack(x, y, 4, 6)


def split(size):
    w, l, gates = size
    if gates % 2:
        raise ValueError(f"a matched pair drawn in halves needs an even gate count, not {gates}")
    return (w / 2, l, gates // 2)


# PLAN
for name, size in (("MRE", MRE), ("MRV", MRV), ("MIN", MIN), ("MIP", MIP), ("MRP", MRP)):
    if size[2] != 1:
        raise ValueError(f"the detector's {name} is drawn with one gate, not {size[2]}")
half_n = split(MN)
half_p = split(MP)
width_n = active_box("nmosHV", half_n).width()
width_p = active_box("pmosHV", half_p).width()
inner = AXIS_GAP / 2

# the widest row sets the guard rings
outer = max(
    inner + width_n,
    inner + width_p + 1.0 + active_box("pmosHV", MRA).width(),
    0.95 + active_box("nmosHV", MRE).width() + 0.5 + active_box("nmosHV", MRV).width() + 1.0 + active_box("nmosHV", MRB).width(),
    0.95 + active_box("nmosHV", MIN).width() + 1.0 + active_box("nmosHV", MRB).width(),
    0.95 + active_box("pmosHV", MRP).width(),
    0.95 + active_box("pmosHV", MIP).width(),
)
ring_left, ring_right = -(outer + TIE_SPACE + TIE), outer + TIE_SPACE + TIE
x_a = -snap(inner + 0.74 * width_n)      # A trunk in the left half; B's mirror on the right
x_b = -snap(inner + 0.40 * width_n)      # B trunk in the left half; A's mirror on the right
x_db, x_d = -(ring_right + 0.8), ring_right + 0.8
x_vss = -(ring_right + 1.6)
x_x, x_xb = -0.35, 0.35
x_edge = x_vss - 0.8

# PULL-DOWNS
# cross-quad: MN1 at upper left and lower right, MN2 at lower left and upper right
y_t0 = 0.0
mn2b = place("nmosHV", half_n, -inner - width_n, y_t0 + TIE + TIE_SPACE)
mn1b = place("nmosHV", half_n, inner, mn2b.bottom, mirror=True)
y_row1 = mn2b.top + 2 * BAR + CHANNEL
mn1a = place("nmosHV", half_n, -inner - width_n, y_row1)
mn2a = place("nmosHV", half_n, inner, y_row1, mirror=True)
y_t1 = mn1a.top + TIE_SPACE

for device in (mn2b, mn1b):
    device.to_tie(device.sources, y_t0 + TIE / 2)
for device in (mn1a, mn2a):
    device.to_tie(device.sources, y_t1 + TIE / 2)

for device, x_trunk in ((mn1a, x_a), (mn2a, -x_a), (mn2b, x_b), (mn1b, -x_b)):
    low, high = band(device)
    device.strap(device.drains, low, high, reach_left=x_trunk, reach_right=x_trunk)
    stack(x_trunk, middle((low, high)), 2, 3)

# D AND DB ACROSS THE CHANNEL
# D crosses on Metal2 at the axis and DB bridges over it on Metal3
lower = mn2b.gate_bar("top")
mn1b.gate_bar("top")
upper = mn1a.gate_bar("bottom")
mn2a.gate_bar("bottom")
for device, bar in ((mn2b, lower), (mn1b, lower), (mn1a, upper), (mn2a, upper)):
    bar_vias(device, bar, 6)
rect("Metal2", mn1a.fingers[0].left, upper[0], 0.2, upper[1])
rect("Metal2", -0.2, lower[0], 0.2, upper[1])
rect("Metal2", -0.2, lower[0], x_d + WIRE / 2, lower[1])
rect("Metal2", x_db - WIRE / 2, lower[0], -0.7, lower[1])
rect("Metal2", 0.7, upper[0], mn2a.fingers[-1].right, upper[1])
stack(-0.9, middle(lower), 2, 3)
stack(0.9, middle(upper), 2, 3)
channel_middle = (lower[1] + upper[0]) / 2
rect("Metal3", -1.1, middle(lower), -0.7, channel_middle + WIRE / 2)
rect("Metal3", -1.1, channel_middle - WIRE / 2, 1.1, channel_middle + WIRE / 2)
rect("Metal3", 0.7, channel_middle - WIRE / 2, 1.1, middle(upper))
stack(x_db, middle(lower), 2, 3)
stack(x_d, middle(lower), 2, 3)

# SUBSTRATE RING
tie_ring("ptap1", ring_left, ring_right, [y_t0, y_t1])
for y in (y_t0, y_t1):
    rect("Metal1", x_vss - WIRE / 2, y + 0.2, -x_vss + WIRE / 2, y + TIE - 0.2)
    stack(x_vss, y + TIE / 2, 1, 3)
    stack(-x_vss, y + TIE / 2, 1, 3)

# RESET DEVICES, THEIR MIRRORS AND THE DETECTOR'S NMOS
y_reset = y_t1 + TIE + TIE_SPACE
mda = place("nmosHV", MRB, -outer, y_reset)
mrb = place("nmosHV", MRB, outer - active_box("nmosHV", MRB).width(), y_reset, mirror=True)
mre = place("nmosHV", MRE, x_x - 0.6 - active_box("nmosHV", MRE).width(), y_reset)
mrv = place("nmosHV", MRV, mre.left - 0.5 - active_box("nmosHV", MRV).width(), y_reset)
mn_in = place("nmosHV", MIN, x_xb + 0.6, y_reset, mirror=True)

for device in (mda, mrb):
    device.to_tie(device.sources, y_t1 + TIE / 2)
mrv.to_tie(mrv.sources, y_t1 + TIE / 2)
mn_in.to_tie(mn_in.sources, y_t1 + TIE / 2)

for device, x_trunk in ((mda, x_a), (mrb, -x_a)):
    low, high = band(device)
    device.strap(device.drains, low, high, reach_left=x_trunk, reach_right=x_trunk)
    stack(x_trunk, middle((low, high)), 2, 3)

dummy_bar = mda.gate_bar("top", reach_left=mda.sources[0].left)
tie_gate(dummy_bar, mda.sources[0])

reset_bar = mrb.gate_bar("top")
bar_vias(mrb, reset_bar, 2)
rect("Metal2", x_x - WIRE / 2, reset_bar[0], mrb.fingers[-1].right, reset_bar[1])

detector_band = band(mre, rows=1)
mre.strap(mre.drains, *detector_band, reach_right=x_x)
low, high = band(mrv, rows=1)
rect("Metal1", mrv.drains[0].left, low, mre.sources[0].right, high)

enable_bar = mre.gate_bar("top")
stack(middle((mre.fingers[0].left, mre.fingers[-1].right)), middle(enable_bar), 1, 4)
rect("Metal4", x_edge, enable_bar[0], middle((mre.fingers[0].left, mre.fingers[-1].right)), enable_bar[1])
label("Metal4", "EN", db.DBox(x_edge, enable_bar[0], x_edge + WIRE, enable_bar[1]))

supply_bar = mrv.gate_bar("top")
stack(middle((mrv.fingers[0].left, mrv.fingers[-1].right)), middle(supply_bar), 1, 2)
rect("Metal2", x_edge, supply_bar[0], middle((mrv.fingers[0].left, mrv.fingers[-1].right)), supply_bar[1])
label("Metal2", "VDD", db.DBox(x_edge, supply_bar[0], x_edge + WIRE, supply_bar[1]))

low, high = band(mn_in, rows=1)
mn_in.strap(mn_in.drains, low, high, reach_left=x_xb)
stack(x_xb, middle((low, high)), 2, 3)
inverter_low = mn_in.gate_bar("top", reach_left=x_x - WIRE / 2)
stack(x_x, middle(inverter_low), 1, 3)

# one Metal2 spine under the X trunk takes the row's X pads, whose heights move with the sizes
x_pads = (middle(inverter_low), middle(detector_band), middle(reset_bar))
rect("Metal2", x_x - WIRE / 2, min(x_pads) - WIRE / 2, x_x + WIRE / 2, max(x_pads) + WIRE / 2)

# N-WELL AND ITS GUARD
reset_top = max(device.top for device in (mda, mrb, mre, mrv, mn_in))
y_nwell = reset_top + BAR + 1.0
y_n0 = y_nwell + WELL

# LOADS AND THE A-SIDE RESET
# cross-quad: MP1 at lower left and upper right, MP2 at lower right and upper left
y_p1 = y_n0 + TIE + TIE_SPACE
mra = place("pmosHV", MRA, -outer, y_p1)
mp1a = place("pmosHV", half_p, -inner - width_p, y_p1)
mp2a = place("pmosHV", half_p, inner, y_p1, mirror=True)
mdb = place("pmosHV", MRA, outer - active_box("pmosHV", MRA).width(), y_p1, mirror=True)
p1 = (mra, mp1a, mp2a, mdb)
for device in p1:
    device.to_tie(device.sources, y_n0 + TIE / 2)

strap_low = y_p1 + min(device.top - device.bottom for device in p1) / 2 - 0.41
strap_high = strap_low + 0.82
mra.strap(mra.drains + mp1a.drains, strap_low, strap_high)
mdb.strap(mdb.drains + mp2a.drains, strap_low, strap_high)
stack(x_a, middle((strap_low, strap_high)), 2, 3)
stack(-x_a, middle((strap_low, strap_high)), 2, 3)
link_b = middle((strap_low, strap_high))

gate_b = mp1a.gate_bar("top", reach_left=x_b - WIRE / 2)
stack(x_b, middle(gate_b), 1, 3)
gate_a = mp2a.gate_bar("top", reach_right=-x_b + WIRE / 2)
stack(-x_b, middle(gate_a), 1, 3)

restore_bar = mra.gate_bar("top")
x_restore = middle((mra.fingers[0].left, mra.fingers[-1].right))
stack(x_restore, middle(restore_bar), 1, 4)
stack(x_xb, middle(restore_bar), 3, 4)
rect("Metal4", x_restore, restore_bar[0], x_xb, restore_bar[1])

mirror_bar = mdb.gate_bar("top", reach_right=mdb.sources[0].right)
tie_gate(mirror_bar, mdb.sources[0])

y_p2 = max(device.top for device in p1) + 2 * BAR + CHANNEL
mp2b = place("pmosHV", half_p, -inner - width_p, y_p2)
mp1b = place("pmosHV", half_p, inner, y_p2, mirror=True)
gate_a = mp2b.gate_bar("bottom", reach_left=x_a - WIRE / 2)
stack(x_a, middle(gate_a), 1, 3)
gate_b = mp1b.gate_bar("bottom", reach_right=-x_a + WIRE / 2)
stack(-x_a, middle(gate_b), 1, 3)

y_n1 = mp2b.top + TIE_SPACE
for device, x_trunk in ((mp2b, x_b), (mp1b, -x_b)):
    device.to_tie(device.sources, y_n1 + TIE / 2)
    low, high = band(device)
    device.strap(device.drains, low, high, reach_left=x_trunk, reach_right=x_trunk)
    stack(x_trunk, middle((low, high)), 2, 3)
link_a = middle(band(mp2b))

# TRUNK LINKS
stack(x_a, link_a, 3, 4)
stack(-x_b, link_a, 3, 4)
rect("Metal4", x_a, link_a - WIRE / 2, -x_b, link_a + WIRE / 2)
stack(x_b, link_b, 3, 4)
stack(-x_a, link_b, 3, 4)
rect("Metal4", x_b, link_b - WIRE / 2, -x_a, link_b + WIRE / 2)

# DETECTOR PMOS
y_p3 = y_n1 + TIE + TIE_SPACE
mrp = place("pmosHV", MRP, x_x - 0.6 - active_box("pmosHV", MRP).width(), y_p3)
mp_in = place("pmosHV", MIP, x_xb + 0.6, y_p3, mirror=True)
for device in (mrp, mp_in):
    device.to_tie(device.sources, y_n1 + TIE / 2)

low, high = band(mrp, rows=1)
mrp.strap(mrp.drains, low, high, reach_right=x_x)
stack(x_x, middle((low, high)), 2, 3)
low, high = band(mp_in, rows=1)
mp_in.strap(mp_in.drains, low, high, reach_left=x_xb)
stack(x_xb, middle((low, high)), 2, 3)

weak_bar = mrp.gate_bar("top")
x_weak = middle((mrp.fingers[0].left, mrp.fingers[-1].right))
stack(x_weak, middle(weak_bar), 1, 4)
rect("Metal4", x_vss, weak_bar[0], x_weak, weak_bar[1])
stack(x_vss, middle(weak_bar), 3, 4)
inverter_bar = mp_in.gate_bar("top", reach_left=x_x - WIRE / 2)
stack(x_x, middle(inverter_bar), 1, 3)

y_n2 = max(device.top for device in (mrp, mp_in)) + BAR + 0.3
y_nwell_top = y_n2 + TIE + WELL
tie_ring("ntap1", ring_left, ring_right, [y_n0, y_n1, y_n2])
rect("NWell", ring_left - WELL, y_nwell, ring_right + WELL, y_nwell_top)

# KICK CAPACITORS
# each sits over its own half of the pull-downs, with its top plate taken up to the A or B trunk
island_a = middle(band(mn1a))
plate_top = island_a - 0.31 - 0.3
mim_a = cap(CA, x_a - CA[0] / 2, plate_top - 0.6 - CA[1])
mim_b = cap(CA, -x_a - CA[0] / 2, plate_top - 0.6 - CA[1])
for mim, x_trunk in ((mim_a, x_a), (mim_b, -x_a)):
    top_plate_tap(mim, x_trunk, island_a)
    stack(x_trunk, island_a, 3, 4)
y_tab = mim_a.center().y
rect("Metal5", x_db - WIRE / 2, y_tab - 0.3, mim_a.left - 0.5, y_tab + 0.3)
rect("Metal5", mim_b.right + 0.5, y_tab - 0.3, x_d + WIRE / 2, y_tab + 0.3)
stack(x_db, y_tab, 3, 5)
stack(x_d, y_tab, 3, 5)

# DETECTOR CAPACITORS
# CX sits over the reset row with its top plate taken to the lowest n-well tie, CXB over MRP
x_supply = 2.0                           # clear of the X and XB trunks
y_supply = y_n0 + TIE / 2
plate_top = y_supply - 0.31 - 0.3
mim_x = cap(CX, -CX[0] / 2, plate_top - 0.6 - CX[1])
top_plate_tap(mim_x, x_supply, y_supply)
stack(x_supply, y_supply, 1, 4)
stack(x_x, middle(inverter_low), 3, 5)

mim_xb = cap(CXB, x_weak - CXB[0] / 2, middle(weak_bar) - CXB[1] / 2)
stack(x_weak, middle(weak_bar), 4, 5)
x_island = mim_xb.right + 0.6 + 0.3 + 0.31
top_plate_tap(mim_xb, x_island, middle(weak_bar))
rect("Metal4", x_island, weak_bar[0], x_xb, weak_bar[1])
stack(x_xb, middle(weak_bar), 3, 4)

# TRUNKS
trunk(x_a, middle(band(mn1a)), link_a)
trunk(-x_a, middle(band(mn2a)), link_a)
trunk(x_b, middle(band(mn2b)), link_a)
trunk(-x_b, middle(band(mn1b)), link_a)
trunk(x_db, y_t0, max(y_tab, middle(lower)))
trunk(x_d, y_t0, max(y_tab, middle(lower)))
# the right one only mirrors the left, so D and DB see the same neighbour
trunk(x_vss, y_t0 + TIE / 2, middle(weak_bar))
trunk(-x_vss, y_t0 + TIE / 2, max(y_tab, middle(lower)))
trunk(x_x, middle(inverter_low), middle(inverter_bar))
trunk(x_xb, middle(band(mn_in, rows=1)), middle(weak_bar))

# THICK OXIDE
drawing.thick_oxide()

# PORTS
label("Metal3", "D", db.DBox(x_d - WIRE / 2, y_t0 - WIRE / 2, x_d + WIRE / 2, y_t0 + WIRE / 2))
label("Metal3", "DB", db.DBox(x_db - WIRE / 2, y_t0 - WIRE / 2, x_db + WIRE / 2, y_t0 + WIRE / 2))
label("Metal3", "A", db.DBox(x_a - WIRE / 2, link_a - WIRE / 2, x_a + WIRE / 2, link_a + WIRE / 2))
label("Metal3", "B", db.DBox(-x_a - WIRE / 2, link_b - WIRE / 2, -x_a + WIRE / 2, link_b + WIRE / 2))
label("Metal3", "X", db.DBox(x_x - WIRE / 2, link_a - WIRE / 2, x_x + WIRE / 2, link_a + WIRE / 2))
label("Metal1", "VSS", db.DBox(-1.0, y_t0 + 0.3, 1.0, y_t0 + TIE - 0.3))
label("Metal1", "VDDH", db.DBox(-1.0, y_n2 + 0.3, 1.0, y_n2 + TIE - 0.3))

drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pap_ls.gds")
