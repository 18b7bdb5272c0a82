# Retimer layout

import sys

from draw import finish, hwire, label, place, rect, square, stack, start, via

start("retimer")


# Floorplan
# NMOS row at the bottom inside a ptap ring, PMOS row above it inside an ntap ring and one NWell.
# Every signal runs on a Metal3 track over the NMOS row. NMOS pins reach their track on Metal2,
# PMOS pins on Metal4, so the two rows never compete for a drop. The delay capacitor sits at the
# right end, beside the first delay stage.

N_Y, P_Y = 2.0, 9.8
ROW_X, GAP = 2.8, 1.0
RING_X, RING_BOTTOM, N_RING_TOP, P_RING_BOTTOM, RING_TOP = 0.8, 0.0, 5.2, 7.8, 15.0
TRACK_Y, TRACK_PITCH = 0.5, 0.6
NARROW = 0.2

# Nets that share a track lie apart along the row.
TRACK = {
    "clk": 0, "delay_b": 0, "d": 1, "delay_a": 1, "master": 2, "delay_c": 2, "clk_n": 3, "clk_p": 4,
    "reset_n": 5, "reset": 6, "en": 7, "master_n": 8, "slave": 9, "slave_n": 10, "q": 11, "clk_delayed": 12,
    "en_n": 13,
}
INTERNAL = {"hold_m1", "hold_n1", "hold_p1", "hold_m2", "hold_n2", "hold_p2", "q_mid", "gate_m1", "gate_m2"}

spans = {}


def track_y(net):
    return TRACK_Y + TRACK[net] * TRACK_PITCH


def cut(level, x, y, lower=(0.2, 0.29), upper=(0.2, 0.29)):
    """One via with pads of the given sizes, the endcaps up and down."""
    square(f"Via{level}", x, y, 0.19)
    for metal, (width, height) in ((level, lower), (level + 1, upper)):
        rect(f"Metal{metal}", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def drop(net, x, y, metal):
    """A pin at (x, y) on Metal1 taken to its track on Metal2 (NMOS) or Metal4 (PMOS)."""
    ty = track_y(net)
    if metal == 2:
        cut(1, x, y, lower=(0.21, 0.29))
    else:
        cut(1, x, y, lower=(0.21, 0.29), upper=(0.2, 0.8))
        cut(2, x, y, lower=(0.2, 0.8), upper=(0.2, 0.8))
        cut(3, x, y, lower=(0.2, 0.8))
    # Stretch a short drop to the metal's minimum area.
    low, high = min(y, ty) - 0.145, max(y, ty) + 0.145
    stretch = max(0.75 - (high - low), 0) / 2
    rect(f"Metal{metal}", x - NARROW / 2, low - stretch, x + NARROW / 2, high + stretch)
    cut(metal if metal == 2 else 3, x, ty, lower=(0.2, 0.29), upper=(0.2, 0.29))
    spans.setdefault(net, []).append(x)


class Chain:
    """Gates of one width and length in a row on shared diffusion, strips and gates named in order."""

    def __init__(self, kind, x, w, l, nets, contact=0.5):
        self.x, self.w, self.l, self.contact = x, w, l, contact
        self.pitch = l + 0.38
        self.nmos = kind == "nmosHV"
        self.y = N_Y if self.nmos else P_Y
        gates = len(nets) // 2
        place(kind, x, self.y, w=f"{w * gates:g}u", l=f"{l:g}u", ng=gates)
        self.right = x + gates * self.pitch + 0.3
        for index, net in enumerate(nets):
            if index % 2:
                self.gate(index // 2, net)
            else:
                self.strip(index // 2, net)

    def strip(self, index, net):
        x = self.x + 0.15 + index * self.pitch
        if net in INTERNAL:
            # Lengthen a narrow device's strip to the Metal1 minimum area.
            rect("Metal1", x - 0.08, self.y - 0.05, x + 0.08, self.y + max(self.w, 0.5) + 0.05)
            return
        if net == "vss":
            rect("Metal1", x - 0.08, RING_BOTTOM + 0.9, x + 0.08, self.y + 0.1)
        elif net == "vdd":
            rect("Metal1", x - 0.08, self.y + self.w - 0.1, x + 0.08, RING_TOP + 0.1)
        else:
            drop(net, x, self.y + self.w / 2, 2 if self.nmos else 4)

    def gate(self, index, net):
        x = self.x + 0.34 + index * self.pitch + 0.5 + (self.l - 1) * self.contact
        if self.nmos:
            low, high = self.y + self.w + 0.1, self.y + self.w + 0.7
        else:
            low, high = self.y - 0.7, self.y - 0.1
        pad = (low + high) / 2 + (0.04 if self.nmos else -0.04)
        rect("GatPoly", x - 0.225, low, x + 0.225, high)
        square("Cont", x, pad, 0.16)
        rect("Metal1", x - 0.105, pad - 0.23, x + 0.105, pad + 0.23)
        drop(net, x, pad, 2 if self.nmos else 4)


def ring(kind, left, bottom, right, top):
    """Closed tap ring of 1 um bars, its Metal1 joined at the corners."""
    width, height = right + 1 - left, top + 1 - bottom
    place(kind, left, bottom, w=f"{width:g}u", l="1u")
    place(kind, left, top, w=f"{width:g}u", l="1u")
    place(kind, left, bottom + 1, w="1u", l=f"{height - 2:g}u")
    place(kind, right, bottom + 1, w="1u", l=f"{height - 2:g}u")
    rect("Metal1", left, bottom + 0.08, left + width, bottom + 0.92)
    rect("Metal1", left, top + 0.08, left + width, top + 0.92)
    rect("Metal1", left + 0.08, bottom, left + 0.92, top + 1)
    rect("Metal1", right + 0.08, bottom, right + 0.92, top + 1)


# place NMOS row
# The long gates are contacted at their left end, next to the rest of the delay chain.
x = ROW_X
for w, l, nets in (
    (1, 0.45, "clk_n clk vss clk_n clk_p"),
    (0.5, 0.45, "reset reset_n vss master_n hold_n1 clk_p master clk_n d"),
    (1, 0.45, "master_n master hold_m1 reset_n vss slave_n q reset vss en_n en"),
    (0.5, 0.45, "master_n clk_p slave_n clk_n hold_n2 slave vss slave_n slave reset vss delay_c clk_delayed"),
    (2, 0.45, "en_n q gate_m1 clk_delayed gate_m2 reset_n vss delay_a delay_b"),
    (0.5, 2, "delay_c delay_b vss"),
    (0.5, 20, "vss clk_p delay_a"),
):
    x = Chain("nmosHV", x, w, l, nets.split(), contact=0 if l > 2 else 0.5).right + GAP
n_right = x - GAP

# place PMOS row
x = ROW_X
for w, l, nets in (
    (2, 0.45, "clk_n clk vdd clk_n clk_p"),
    (1, 0.45, "reset reset_n vdd master master_n reset_n vdd"),
    (0.5, 0.45, "d clk_p master clk_n hold_p1 master_n vdd slave hold_p2 clk_p slave_n clk_n master_n"),
    (2, 0.45, "slave reset hold_m2 slave_n vdd"),
    (4, 0.45, "q reset q_mid slave_n vdd"),
    (1.5, 0.45, "en_n q vdd clk_delayed en_n reset_n vdd"),
    (2.5, 0.45, "en en_n vdd"),
    (1, 0.45, "clk_delayed delay_c vdd"),
    (1, 2, "delay_c delay_b vdd"),
    (2, 0.45, "vdd clk_p delay_a"),
    (0.5, 20, "delay_b delay_a vdd"),
):
    x = Chain("pmosHV", x, w, l, nets.split(), contact=0 if l > 2 else 0.5).right + GAP
p_right = x - GAP

ring_right = max(n_right, p_right) + GAP
print(f"NMOS row ends at {n_right:.2f} um, PMOS row at {p_right:.2f} um")


# draw tap rings and wells
ring("ptap1", RING_X, RING_BOTTOM, ring_right, N_RING_TOP)
ring("ntap1", RING_X, P_RING_BOTTOM, ring_right, RING_TOP)
rect("ThickGateOx", ROW_X - 0.3, N_Y - 0.55, n_right + 0.3, N_Y + 2.55)
rect("NWell", RING_X - 0.8, P_RING_BOTTOM - 0.8, ring_right + 1.8, RING_TOP + 1.8)
rect("ThickGateOx", RING_X - 0.8, P_RING_BOTTOM - 0.8, ring_right + 1.8, RING_TOP + 1.8)
label(1, "vss", RING_X + 0.5, RING_BOTTOM + 0.5)
label(1, "vdd", RING_X + 0.5, RING_TOP + 0.5)


# place delay capacitor
# The top plate reaches delay_a through a TopMetal1 strap below the capacitor, as in the DAC core.
CAP_X = ring_right + 2.4
CAP_Y = track_y("delay_a") + 2.5
place("cmim", CAP_X, CAP_Y, w="10u", l="10u")
arm_x, arm_y = CAP_X + 2.0, track_y("delay_a")
rect("TopMetal1", arm_x - 0.82, arm_y, arm_x + 0.82, CAP_Y + 1.0)
via(5, arm_x, arm_y)
stack(arm_x, arm_y, 3, 5)
spans["delay_a"].append(arm_x)

# tie bottom plate to the vss ring
plate_x = CAP_X + 8.0
rect("Metal1", ring_right, RING_BOTTOM + 0.08, plate_x + 0.3, RING_BOTTOM + 0.92)
stack(plate_x, RING_BOTTOM + 0.5, 1, 5)
rect("Metal5", plate_x - 0.3, RING_BOTTOM + 0.3, plate_x + 0.3, CAP_Y)


# draw tracks between their outer drops
used = {}
for net, xs in spans.items():
    low, high = min(xs), max(xs)
    for other, (olow, ohigh) in used.get(TRACK[net], {}).items():
        if low < ohigh + 0.8 and olow < high + 0.8:
            raise SystemExit(f"track {TRACK[net]}: {net} from {low:g} to {high:g} runs into {other}")
    used.setdefault(TRACK[net], {})[net] = (low, high)
    hwire(3, low, max(high, low + 0.4), track_y(net), width=0.3)
    print(f"{net:12s} track {TRACK[net]:2d}  {low:6.2f} to {high:6.2f} um")

# label signal ports
for net in ("clk", "reset_n", "d", "q", "en", "en_n"):
    label(3, net, min(spans[net]), track_y(net))

finish(sys.argv[1])
