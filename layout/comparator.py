# Comparator layout

import sys

import draw
from draw import Mos, finish, hwire, label, place, rect, stack, start, via, vwire

start("comparator")


# Floorplan
# The matched core is mirrored about the vertical axis x = 0, with the drain_p and out_p side on the
# left. From the bottom up: tail and clock buffers, the input pair in its tail well, the latch PMOS in
# wells of their own, the NMOS regeneration pair and reset switches, the NOR latch and the buffers.

def flip(x):
    return -x


def twin_rect(layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    rect(layer, flip(x1), y1, flip(x2), y2)


def twin_via(level, x, y):
    via(level, x, y)
    via(level, flip(x), y)


def twin_stack(x, y, low, high):
    stack(x, y, low, high)
    stack(flip(x), y, low, high)


def twin_hwire(metal, x1, x2, y):
    hwire(metal, x1, x2, y)
    hwire(metal, flip(x1), flip(x2), y)


def twin_vwire(metal, x, y1, y2):
    vwire(metal, x, y1, y2)
    vwire(metal, flip(x), y1, y2)


def span(l, ng=1):
    """Width of a device's active area."""
    return 0.3 + ng * (l + 0.38)


class Twin:
    """A device on the left and its mirror image on the right, where strip i faces strip ng - i."""

    def __init__(self, kind, x, y, w, l, ng=1, rotation=0):
        width = span(l, ng)
        self.left = Mos(kind, x, y, w, l, ng, rotation)
        mirrored = flip(x) - width if rotation == 0 else flip(x) + width
        self.right = Mos(kind, mirrored, y, w, l, ng, rotation)
        self.ng = ng

    def gate_pad(self):
        self.left.gate_pad()
        self.right.gate_pad()

    def strip_point(self, index, y=None):
        return self.left.strip_point(index, y)

    def gate_point(self, index=0):
        return self.left.gate_point(index)


# Input pair
# Two rows of six 4 um fingers, D A B B A D over D B A A B D, with A on inp and drain_p. The lower
# row is the upper one turned by 180 degrees about the centre, which exchanges A and B, so every
# shape inside the ring has an image on the other net of the pair.
PAIR_PITCH, PAIR_W, PAIR_L = 2.6, 4, 1.25
PAIR_GAP = 0.5
FINGER_X = [-(5 * PAIR_PITCH + span(PAIR_L)) / 2 + k * PAIR_PITCH for k in range(6)]
ROW = "DABBAD"
BUS = {"tail": 0.6, "outer": 2.0, "inner": 3.4}
DRAIN_X = FINGER_X[0] + span(PAIR_L) / 2
GATE_X = 8.4
RING_X, RING_Y = 9.2, 7.6


def pair_finger(k, turned):
    """Finger k of the upper row, or its image in the lower row."""
    x = FINGER_X[k]
    if turned:
        device = Mos("pmosHV", flip(x), -PAIR_GAP, PAIR_W, PAIR_L, rotation=180)
    else:
        device = Mos("pmosHV", x, PAIR_GAP, PAIR_W, PAIR_L)
    device.gate_pad()
    return device


def bus_y(name, turned):
    return -PAIR_GAP - BUS[name] if turned else PAIR_GAP + BUS[name]


for turned in (False, True):
    for k, letter in enumerate(ROW):
        device = pair_finger(k, turned)
        source_x, source_y = device.strip_point(0, BUS["tail"])
        via(1, source_x, source_y)

        # tie the end dummies to tail
        if letter == "D":
            device.rect("Metal1", 0.07, PAIR_W - 0.6, 0.6, PAIR_W + 0.62)
            device.rect("Metal1", PAIR_L, PAIR_W - 0.6, PAIR_L + 0.61, PAIR_W + 0.62)
            continue

        # drain to the bus of the outer or inner fingers
        drain = "outer" if k in (1, 4) else "inner"
        via(1, *device.strip_point(1, BUS[drain]))

        # gate to the line at the pad, or by a stub to the line beyond it
        gate_x, gate_y = device.gate_point()
        if letter == "A":
            via(1, gate_x, gate_y)
        else:
            reach = 0.84 if not turned else -0.84
            rect("Metal1", gate_x - 0.08, gate_y, gate_x + 0.08, gate_y + reach)
            via(1, gate_x, gate_y + reach)

    for name in BUS:
        y = bus_y(name, turned)
        if name == "tail":
            hwire(2, -RING_X + 0.5, RING_X - 0.5, y)
            via(1, -RING_X + 0.5, y)
            via(1, RING_X - 0.5, y)
        else:
            hwire(2, -DRAIN_X, DRAIN_X, y)

# gate lines, pad line and stub line of each row
PAD_Y = PAIR_GAP + PAIR_W + 0.46
for y in (PAD_Y, PAD_Y + 0.84, -PAD_Y, -PAD_Y - 0.84):
    hwire(2, -GATE_X, GATE_X, y)
vwire(3, -GATE_X, PAD_Y, -PAD_Y - 0.84)
via(2, -GATE_X, PAD_Y)
via(2, -GATE_X, -PAD_Y - 0.84)
vwire(3, GATE_X, -PAD_Y, PAD_Y + 0.84)
via(2, GATE_X, -PAD_Y)
via(2, GATE_X, PAD_Y + 0.84)
label(3, "inp", -GATE_X, 0)
label(3, "inn", GATE_X, 0)

# drain columns, drain_p on the left
# drain_p joins the upper row's outer bus to the lower row's inner bus, and drain_n is its image.
# Both columns run the whole height of the ring, so they cross the same buses.
for y in (bus_y("outer", False), bus_y("inner", True)):
    via(2, DRAIN_X, y)
for y in (bus_y("inner", False), bus_y("outer", True)):
    via(2, flip(DRAIN_X), y)

# ring of the pair's well, on tail
place("ntap1", -RING_X, RING_Y - 1, w=f"{2 * RING_X:g}u", l="1u")
place("ntap1", -RING_X, -RING_Y, w=f"{2 * RING_X:g}u", l="1u")
place("ntap1", -RING_X, -RING_Y + 1, w="1u", l=f"{2 * RING_Y - 2:g}u")
place("ntap1", RING_X - 1, -RING_Y + 1, w="1u", l=f"{2 * RING_Y - 2:g}u")
rect("Metal1", -RING_X + 0.08, RING_Y - 0.9, RING_X - 0.08, RING_Y - 0.1)
rect("Metal1", -RING_X + 0.08, -RING_Y + 0.1, RING_X - 0.08, -RING_Y + 0.9)
twin_rect("Metal1", -RING_X + 0.08, -RING_Y + 0.1, -RING_X + 0.92, RING_Y - 0.1)
rect("NWell", -RING_X - 0.62, -RING_Y - 0.62, RING_X + 0.62, RING_Y + 0.62)

# one implant shape over both rows, whose own shapes would sit closer than the implant spacing
top_edge = PAIR_GAP + PAIR_W + 0.4
draw.top.shapes(draw.layout.layer(14, 0)).insert(
    draw.db.DBox(FINGER_X[0] - 0.18, -top_edge, flip(FINGER_X[0]) + 0.18, top_edge))


# Latch PMOS, each in a well on its own source
OUT_X = DRAIN_X + 1.38
LATCH_Y = 10.7
latch = Twin("pmosHV", DRAIN_X - 0.15, LATCH_Y, 2, 1)
latch.gate_pad()
LATCH_TAP_X = DRAIN_X - 1.8
place("ntap1", LATCH_TAP_X - 0.5, LATCH_Y, w="1u", l="2u")
place("ntap1", flip(LATCH_TAP_X) - 0.5, LATCH_Y, w="1u", l="2u")
twin_rect("NWell", LATCH_TAP_X - 1.12, LATCH_Y - 0.62, OUT_X + 0.15 + 0.62, LATCH_Y + 2.62)
LATCH_MID = LATCH_Y + 1
twin_rect("Metal1", LATCH_TAP_X, LATCH_MID - 0.15, DRAIN_X, LATCH_MID + 0.15)
twin_stack(DRAIN_X, LATCH_MID, 1, 3)
twin_via(1, OUT_X, LATCH_MID)


# NMOS regeneration pair, turned so that its gate pad meets the latch's
REGEN_TOP = 16.3
regen = Twin("nmosHV", OUT_X + 0.15, REGEN_TOP, 2, 1, rotation=180)
regen.gate_pad()
REGEN_MID = REGEN_TOP - 1
twin_via(1, OUT_X, REGEN_MID)

# join the latch and regeneration gate pads
latch_gate_x, latch_gate_y = latch.gate_point()
regen_gate_x, regen_gate_y = regen.gate_point()
twin_rect("Metal1", regen_gate_x - 0.5, latch_gate_y - 0.16, latch_gate_x + 0.5, regen_gate_y + 0.16)
GATE_BLOCK_X = (latch_gate_x + regen_gate_x) / 2

# Reset switches, one two-finger device a side
# The middle strip is vss, the outer strips are drain_p and out_p.
RESET_TOP = 17.9
reset = Twin("nmosHV", OUT_X + 0.15, RESET_TOP, 1, 0.45, ng=2, rotation=180)
reset.gate_pad()
RESET_MID = RESET_TOP - 0.25
twin_via(1, OUT_X, RESET_MID)
reset_drain_x, _ = reset.strip_point(2)
twin_stack(reset_drain_x, RESET_MID, 1, 3)
reset_vss_x, _ = reset.strip_point(1)
RESET_GATE_X, RESET_GATE_Y = latch.gate_point()[0], reset.gate_point()[1]

# drain_p and out_p columns
twin_vwire(3, DRAIN_X, -RING_Y + 0.5, RESET_MID)
twin_vwire(3, reset_drain_x, RESET_MID - 0.3, RESET_MID)

# Cross-coupling
# Each output crosses on Metal3 to the far gate pads. The two crossings cannot be exact images, so
# they run side by side over the same stretch.
CROSS_LOW, CROSS_HIGH = latch_gate_y, regen_gate_y
via(2, OUT_X, CROSS_LOW)
hwire(3, OUT_X, flip(GATE_BLOCK_X), CROSS_LOW)
stack(flip(GATE_BLOCK_X), CROSS_LOW, 1, 3)
via(2, flip(OUT_X), CROSS_HIGH)
hwire(3, flip(OUT_X), GATE_BLOCK_X, CROSS_HIGH)
stack(GATE_BLOCK_X, CROSS_HIGH, 1, 3)


# vss of the core: rail above the resets and columns down the sides
RAIL_Y = 18.4
CORE_X = 11.0
place("ptap1", -CORE_X, RAIL_Y, w=f"{2 * CORE_X:g}u", l="1u")
SIDE_TAP_X = LATCH_TAP_X - 0.6
place("ptap1", SIDE_TAP_X - 0.5, 14.0, w="1u", l=f"{RAIL_Y - 14.5:g}u")
place("ptap1", flip(SIDE_TAP_X) - 0.5, 14.0, w="1u", l=f"{RAIL_Y - 14.5:g}u")
twin_rect("Metal1", SIDE_TAP_X - 0.42, 14.1, SIDE_TAP_X + 0.42, RAIL_Y + 0.5)
twin_rect("Metal1", SIDE_TAP_X, REGEN_MID - 0.15, DRAIN_X, REGEN_MID + 0.15)
twin_rect("Metal1", reset_vss_x - 0.08, RESET_TOP - 0.1, reset_vss_x + 0.08, RAIL_Y + 0.2)
label(1, "vss", 0, RAIL_Y + 0.5)


# NOR latch and output buffers
# Lower row NMOS with the pads on top, upper row PMOS turned with the pads at the bottom. Strips of
# the NOR from the outside in: vss, hold_n, vss below; vdd, mid_n, hold_n above.
NOR_N_Y, NOR_P_TOP = 20.0, 24.6
STRIP = [OUT_X, OUT_X + 0.83, OUT_X + 1.66]
nor_n_out = Twin("nmosHV", STRIP[0] - 0.15, NOR_N_Y, 0.5, 0.45)
nor_n_hold = Twin("nmosHV", STRIP[1] - 0.15, NOR_N_Y, 0.5, 0.45)
nor_p_out = Twin("pmosHV", STRIP[1] + 0.15, NOR_P_TOP, 2, 0.45, rotation=180)
nor_p_hold = Twin("pmosHV", STRIP[2] + 0.15, NOR_P_TOP, 2, 0.45, rotation=180)
for device in (nor_n_out, nor_n_hold, nor_p_out, nor_p_hold):
    device.gate_pad()

BUFFER_STRIP = [OUT_X - 1.86, OUT_X - 1.03]
buffer_n = Twin("nmosHV", BUFFER_STRIP[0] - 0.15, NOR_N_Y, 0.5, 0.45)
buffer_p = Twin("pmosHV", BUFFER_STRIP[1] + 0.15, NOR_P_TOP - 1, 1, 0.45, rotation=180)
buffer_n.gate_pad()
buffer_p.gate_pad()
BUFFER_P_TOP = NOR_P_TOP - 1

# upper well and its vdd rail
VDD_RAIL_Y = 25.2
place("ntap1", -CORE_X, VDD_RAIL_Y, w=f"{2 * CORE_X:g}u", l="1u")
rect("NWell", -CORE_X - 0.62, NOR_P_TOP - 2 - 0.62, CORE_X + 0.62, VDD_RAIL_Y + 1.62)
label(1, "vdd", 0, VDD_RAIL_Y + 0.5)

# tie sources to the rails
for x in (STRIP[0], STRIP[2], BUFFER_STRIP[1]):
    twin_rect("Metal1", x - 0.08, RAIL_Y + 0.8, x + 0.08, NOR_N_Y + 0.2)
for x, y in ((STRIP[0], NOR_P_TOP), (BUFFER_STRIP[1], BUFFER_P_TOP)):
    twin_rect("Metal1", x - 0.08, y - 0.2, x + 0.08, VDD_RAIL_Y + 0.2)

# join each column's NMOS and PMOS gate pads
N_PAD_Y = NOR_N_Y + 0.5 + 0.46
P_PAD_Y = NOR_P_TOP - 2 - 0.46
BUFFER_PAD_Y = BUFFER_P_TOP - 1 - 0.46
for device, pad_y in ((nor_n_out, P_PAD_Y), (nor_n_hold, P_PAD_Y), (buffer_n, BUFFER_PAD_Y)):
    gate_x, gate_y = device.gate_point()
    twin_rect("Metal1", gate_x - 0.08, gate_y, gate_x + 0.08, pad_y)

# out_p up to the NOR, landing beside the pad of its column
OUT_GATE_X = nor_n_out.gate_point()[0]
twin_rect("Metal1", OUT_X - 0.16, N_PAD_Y - 0.16, OUT_GATE_X, N_PAD_Y + 0.16)
twin_via(1, OUT_X, N_PAD_Y)
twin_vwire(2, OUT_X, LATCH_MID, N_PAD_Y)

# hold_n from the NMOS drain and the PMOS stack to an inner column
HOLD_X = STRIP[2] + 0.8
HOLD_LOW = NOR_N_Y + 0.25
HOLD_HIGH = NOR_P_TOP - 1
twin_via(1, STRIP[1], HOLD_LOW)
twin_via(1, STRIP[2], HOLD_HIGH)
twin_hwire(2, STRIP[1], HOLD_X, HOLD_LOW)
twin_hwire(2, STRIP[2], HOLD_X, HOLD_HIGH)
twin_vwire(2, HOLD_X, HOLD_LOW, HOLD_HIGH)

# hold crossings: hold_n to the right NOR and the left buffer, hold_p as its twin one track up
HOLD_GATE_X = nor_n_hold.gate_point()[0]
BUFFER_GATE_X = buffer_n.gate_point()[0]
HOLD_CROSS = [N_PAD_Y + 0.3, N_PAD_Y + 0.95]
for side, y in ((1, HOLD_CROSS[0]), (-1, HOLD_CROSS[1])):
    via(2, side * HOLD_X, y)
    hwire(3, side * BUFFER_GATE_X, -side * HOLD_GATE_X, y)
    stack(side * BUFFER_GATE_X, y, 1, 3)
    stack(-side * HOLD_GATE_X, y, 1, 3)

# buffer outputs d and d_n
D_X = BUFFER_STRIP[0] - 0.9
D_LOW, D_HIGH = NOR_N_Y + 0.25, BUFFER_P_TOP - 0.5
twin_via(1, BUFFER_STRIP[0], D_LOW)
twin_via(1, BUFFER_STRIP[0], D_HIGH)
twin_hwire(2, BUFFER_STRIP[0], D_X, D_LOW)
twin_hwire(2, BUFFER_STRIP[0], D_X, D_HIGH)
twin_vwire(2, D_X, D_LOW, D_HIGH)
label(2, "d", D_X, (D_LOW + D_HIGH) / 2)
label(2, "d_n", flip(D_X), (D_LOW + D_HIGH) / 2)


# Tail, tail switch and clock buffers below the pair, in a vdd well
P_TOP = -10.64
tail = Mos("pmosHV", -span(10) / 2, P_TOP - 0.5, 0.5, 10)
tail.gate_pad()
switch = Mos("pmosHV", -7.6, P_TOP - 1, 1, 0.45)
switch.gate_pad()
clock_p = Mos("pmosHV", -10.2, P_TOP - 2, 2, 0.45)
clock_p.gate_pad()
clock_bp = Mos("pmosHV", -13.2, P_TOP - 0.6, 0.6, 0.45)
clock_bp.gate_pad()
N_TOP = -15.54
clock_n = Mos("nmosHV", -10.2, N_TOP - 1, 1, 0.45)
clock_n.gate_pad()
clock_bn = Mos("nmosHV", -13.2, N_TOP - 0.3, 0.3, 0.45)
clock_bn.gate_pad()
VDD_TAP_Y = -14.3
place("ntap1", -14.0, VDD_TAP_Y, w="19u", l="1u")
rect("NWell", -14.62, VDD_TAP_Y - 0.62, 6.0, P_TOP + 0.62)
VSS_TAP_Y = -18.0
place("ptap1", -14.0, VSS_TAP_Y, w="19u", l="1u")

# tail drain up to the ring, source to the switch
x, y = tail.strip_point(1)
via(1, x, y)
vwire(2, x, y, -RING_Y + 0.5)
via(1, x, -RING_Y + 0.5)
x, y = tail.strip_point(0)
sx, _ = switch.strip_point(1)
rect("Metal1", sx, y - 0.15, x, y + 0.15)

# tail gate to vss
gate_x, gate_y = 0, tail.gate_point()[1]
via(1, gate_x, gate_y)
vwire(2, gate_x, gate_y, VSS_TAP_Y + 0.5)
via(1, gate_x, VSS_TAP_Y + 0.5)

# sources to the rails
for device in (switch, clock_p, clock_bp):
    x, y = device.strip_point(0, 0)
    rect("Metal1", x - 0.08, VDD_TAP_Y + 0.5, x + 0.08, y + 0.1)
for device in (clock_n, clock_bn):
    x, y = device.strip_point(0, 0)
    rect("Metal1", x - 0.08, VSS_TAP_Y + 0.5, x + 0.08, y + 0.1)

# inverter gates and drains
for upper, lower in ((clock_bp, clock_bn), (clock_p, clock_n)):
    ux, uy = upper.gate_point()
    lx, ly = lower.gate_point()
    via(1, ux, uy)
    via(1, lx, ly)
    vwire(2, ux, uy, ly)
    upper_x, upper_y = upper.strip_point(1)
    lower_x, lower_y = lower.strip_point(1)
    rect("Metal1", upper_x, upper_y - 0.15, upper_x + 0.7, upper_y + 0.15)
    rect("Metal1", lower_x, lower_y - 0.15, lower_x + 0.7, lower_y + 0.15)
    stack(upper_x + 0.7, upper_y, 1, 3)
    stack(lower_x + 0.7, lower_y, 1, 3)
    vwire(3, upper_x + 0.7, upper_y, lower_y)
label(2, "clk", clock_bp.gate_point()[0], (clock_bp.gate_point()[1] + clock_bn.gate_point()[1]) / 2)

# clock_b to the second inverter's gates
bx, by = clock_bp.strip_point(1)
gx, gy = clock_p.gate_point()
CLOCK_B_Y = -13.0
hwire(3, bx + 0.7, gx, CLOCK_B_Y)
stack(gx, CLOCK_B_Y, 2, 3)

# Clock tree
# The buffer output reaches the axis, then equal Metal4 branches run up both sides to the reset
# pads, and the tail switch taps the feed.
cx, cy = clock_p.strip_point(1)
FEED_Y = -9.4
TREE_X = CORE_X - 0.5
vwire(3, cx + 0.7, cy, FEED_Y)
hwire(3, cx + 0.7, 0, FEED_Y)
via(3, 0, FEED_Y)
hwire(4, -TREE_X, TREE_X, FEED_Y)
twin_vwire(4, -TREE_X, FEED_Y, RESET_GATE_Y)
twin_hwire(4, -TREE_X, RESET_GATE_X, RESET_GATE_Y)
twin_stack(RESET_GATE_X, RESET_GATE_Y, 1, 4)
sx, sy = switch.gate_point()
via(1, sx, sy)
vwire(2, sx, sy, FEED_Y)
via(2, sx, FEED_Y)

# join the rails of both wells and of both substrate ties along the sides
EDGE_X = 15.0
vwire(2, -EDGE_X, VDD_TAP_Y + 0.5, VDD_RAIL_Y + 0.5)
hwire(2, -EDGE_X, -13.5, VDD_TAP_Y + 0.5)
via(1, -13.5, VDD_TAP_Y + 0.5)
hwire(2, -EDGE_X, -CORE_X + 0.5, VDD_RAIL_Y + 0.5)
via(1, -CORE_X + 0.5, VDD_RAIL_Y + 0.5)
vwire(2, EDGE_X, VSS_TAP_Y + 0.5, RAIL_Y + 0.5)
hwire(2, 4.5, EDGE_X, VSS_TAP_Y + 0.5)
via(1, 4.5, VSS_TAP_Y + 0.5)
hwire(2, CORE_X - 0.5, EDGE_X, RAIL_Y + 0.5)
via(1, CORE_X - 0.5, RAIL_Y + 0.5)

# internal nets named for probes
for text, x, y in (("drain_p", DRAIN_X, 9.0), ("drain_n", flip(DRAIN_X), 9.0), ("hold_p", HOLD_X, HOLD_LOW + 1.5),
                   ("hold_n", -HOLD_X, HOLD_LOW + 1.5)):
    label(3 if text.startswith("drain") else 2, text, x, y)
label(2, "out_p", OUT_X, 15.0)
label(2, "out_n", flip(OUT_X), 15.0)

# one thick-oxide shape over the whole cell
box = draw.top.dbbox()
rect("ThickGateOx", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)

finish(sys.argv[1])
