# DAC core layout

import sys

import klayout.db as db

from draw import LAYER, WIDTH, Mos, finish, hwire, inset, label, place, rect, stack, start, via, vwire

top = start("dac_core")


# Floorplan
# The pair and its guard ring take the left half, and the flat mode's rsil string a column of its own
# on the right. The PMOS devices share one NWell at the top right,
# and the NMOS cascodes, bias devices and resistor sit below them. Nets cross between the right-hand
# blocks on Metal4 tracks in the channel, reached by Metal3 drops.

TRACK = {
    "wide_source": 39, "wide_drain": 40, "pair_gate": 41, "ncas": 42, "arm": 43, "feed": 44,
    "en_n": 45, "pbias": 46, "pcas": 47, "en": 48, "out": 49, "flat": 50, "flat_n": 51,
    "flat_b": 52,
}

# Over the pair the three pair nets run in the gap between its middle and upper rows, so that no
# unit device has Metal4 over its gate, and jog down to their tracks beside the guard ring.
PAIR_TRACK = {"wide_source": (47.8, 65.2), "wide_drain": (48.8, 66.0), "pair_gate": (49.8, 66.8)}


taps = {net: [] for net in TRACK}
drops = []


def drop(net, x, y):
    """Metal3 from a pin at (x, y) to the net's track."""
    low, high = sorted((y, TRACK[net]))
    for other, ox, olow, ohigh in drops:
        if other != net and abs(ox - x) < WIDTH + 0.25 and low < ohigh + 0.65 and olow < high + 0.65:
            raise SystemExit(f"drop of {net} at x = {x:g} runs into the drop of {other} at x = {ox:g}")
    drops.append((net, x, low, high))
    vwire(3, x, y, TRACK[net])
    via(3, x, TRACK[net])
    taps[net].append(x)


# NMOS pair, XM1 in the centre of eight XM2 copies, one ring of dummies
PAIR = [
    "ddddd",
    "dABCd",
    "dH1Dd",
    "dGFEd",
    "ddddd",
]
PAIR_X, PAIR_Y, PAIR_DX, PAIR_DY = 2.5, 4.0, 12.5, 15.5
SOURCE_BUS, DRAIN_BUS = -1.0, -1.8
TRUNK = {"pair_gate": 1.5, "wide_drain": 4.0, "wide_source": 6.5}


def tap_x(column):
    """Centre of the substrate strip left of a pair column."""
    return PAIR_X + column * PAIR_DX - 1.34


rows = len(PAIR)
for row, line in enumerate(reversed(PAIR)):
    for column, name in enumerate(line):
        x, y = PAIR_X + column * PAIR_DX, PAIR_Y + row * PAIR_DY
        device = Mos("nmosHV", x, y, 48, 2, 4)
        device.gate_pad()
        for finger in range(4):
            via(1, *device.gate_point(finger))
        for index in range(5):
            bus = SOURCE_BUS if index % 2 == 0 else DRAIN_BUS
            sx, _ = device.strip_point(index)
            rect("Metal1", sx - 0.08, y + bus, sx + 0.08, y + 0.1)
            via(1, sx, y + bus)
        gate_y = y + device.w + 0.46
        if name == "d":
            for bar in (gate_y, y + SOURCE_BUS, y + DRAIN_BUS):
                hwire(2, tap_x(column), tap_x(column + 1), bar)
                via(1, tap_x(column), bar)
                via(1, tap_x(column + 1), bar)
            continue
        hwire(2, x + 0.34, x + 9.48, gate_y)
        hwire(2, x - 0.05, x + 9.87, y + SOURCE_BUS)
        hwire(2, x - 0.05, x + 9.87, y + DRAIN_BUS)
        via(2, x + TRUNK["pair_gate"], gate_y)
        if name == "1":
            via(2, x + TRUNK["pair_gate"], y + DRAIN_BUS)
            hwire(2, tap_x(column), x, y + SOURCE_BUS)
            via(1, tap_x(column), y + SOURCE_BUS)
        else:
            via(2, x + TRUNK["wide_drain"], y + DRAIN_BUS)
            via(2, x + TRUNK["wide_source"], y + SOURCE_BUS)

# draw guard ring and column strips
ring_bottom, ring_top = PAIR_Y - 3.6, PAIR_Y + (rows - 1) * PAIR_DY + 15.4
ring_left, ring_right = tap_x(0) - 0.5, tap_x(rows) + 0.5
place("ptap1", ring_left, ring_bottom, w=f"{ring_right - ring_left:g}u", l="1u")
place("ptap1", ring_left, ring_top, w=f"{ring_right - ring_left:g}u", l="1u")
rect("Metal1", ring_left, ring_bottom + 0.1, ring_right, ring_bottom + 0.9)
rect("Metal1", ring_left, ring_top + 0.1, ring_right, ring_top + 0.9)
for column in range(rows + 1):
    place("ptap1", tap_x(column) - 0.5, ring_bottom + 1, w="1u", l=f"{ring_top - ring_bottom - 1:g}u")
    rect("Metal1", tap_x(column) - 0.42, ring_bottom + 0.1, tap_x(column) + 0.42, ring_top + 0.9)

# run pair trunks up to the gap tracks, then jog to the channel tracks
for column in (1, 2, 3):
    x = PAIR_X + column * PAIR_DX
    for net, offset in TRUNK.items():
        vwire(3, x + offset, PAIR_Y + PAIR_DY + DRAIN_BUS, PAIR_Y + 3 * PAIR_DY + 12.46)
        via(3, x + offset, PAIR_TRACK[net][0])
for net, (y, jog_x) in PAIR_TRACK.items():
    hwire(4, PAIR_X + PAIR_DX + TRUNK[net], jog_x, y)
    vwire(3, jog_x, y, TRACK[net])
    via(3, jog_x, y)
    via(3, jog_x, TRACK[net])
    taps[net].append(jog_x)


# NMOS cascodes and bias devices
XM3 = Mos("nmosHV", 69, 24, 10, 2)
XM4 = Mos("nmosHV", 73, 24, 10, 2)
XM9 = Mos("nmosHV", 77, 22, 12, 2)
XM14 = Mos("nmosHV", 81, 22, 12, 2)
for device in (XM3, XM4, XM9, XM14):
    device.gate_pad()
# Cover each device group with one thick-oxide shape. The PCells' own shapes of neighbouring
# devices would otherwise sit closer than the thick-oxide spacing rule allows.
rect("ThickGateOx", 68.73, 21.48, 83.95, 34.52)
place("ptap1", 68.5, 19.6, w="16.5u", l="1u")

# start-up feed and off switches
XM15 = Mos("nmosHV", 86, 33.5, 0.5, 10)
XM19 = Mos("nmosHV", 98.5, 33.5, 0.5, 0.45)
XM20 = Mos("nmosHV", 100.5, 33.5, 0.5, 0.45)
for device in (XM15, XM19, XM20):
    device.gate_pad()
rect("ThickGateOx", 98.23, 32.98, 101.9, 34.52)
place("ptap1", 86, 31.6, w="16u", l="1u")

# resistor runs, a dummy run at each edge
RUNS_X, RUNS_Y, RUN_DX, RUN_L = 106.0, 10.5, 1.4, 23.2
for run in range(7):
    place("rppd", RUNS_X + run * RUN_DX, RUNS_Y, w="0.5u", l=f"{RUN_L:g}u", b="0")
place("ptap1", RUNS_X - 1.7, RUNS_Y - 0.5, w="1u", l="24.2u")
place("ptap1", RUNS_X + 6 * RUN_DX + 1.2, RUNS_Y - 0.5, w="1u", l="24.2u")


def run_end(run, end):
    """Centre of a resistor run's contact pad: end 0 at the bottom, 1 at the top."""
    return RUNS_X + run * RUN_DX + 0.25, RUNS_Y - 0.28 if end == 0 else RUNS_Y + RUN_L + 0.28


# PTAT mode switch under the rppd runs, beside the string's low end, with its own substrate tap
XM21 = Mos("nmosHV", 108.0, 2.6, 10, 0.45, ng=2)
XM21.gate_pad()
place("ptap1", 107.5, 0.5, w="3u", l="0.8u")

# mode inverter and the half-latch pull-down, below the start-up feed
XM23 = Mos("nmosHV", 88.0, 24.0, 0.5, 1)
XM25 = Mos("nmosHV", 90.0, 18.0, 0.5, 10)
for device in (XM23, XM25):
    device.gate_pad()
rect("ThickGateOx", 87.7, 17.5, 101.0, 26.1)

# rsil string: 40 equal runs between dummy runs, the flat mode's switch beside its low end
RSIL_X, RSIL_Y, RSIL_L, RSIL_RUNS = 129.4, -17.0, 110.0, 40
for run in range(RSIL_RUNS + 2):
    place("rsil", RSIL_X + run * RUN_DX, RSIL_Y, w="0.5u", l=f"{RSIL_L:g}u", b="0")
RSIL_LEFT, RSIL_RIGHT = RSIL_X - 1.2, RSIL_X + (RSIL_RUNS + 1) * RUN_DX + 1.7
place("ptap1", RSIL_LEFT - 0.5, RSIL_Y - 0.5, w="1u", l=f"{RSIL_L + 1:g}u")
place("ptap1", RSIL_RIGHT - 0.5, RSIL_Y - 0.5, w="1u", l=f"{RSIL_L + 1:g}u")
XM22 = Mos("nmosHV", RSIL_RIGHT + 2.0, RSIL_Y + 0.5, 10, 0.45, ng=2)
XM22.gate_pad()


def rsil_end(run, end):
    """Centre of an rsil run's contact pad: end 0 at the bottom, 1 at the top."""
    return RSIL_X + run * RUN_DX + 0.25, RSIL_Y - 0.2 if end == 0 else RSIL_Y + RSIL_L + 0.2


# PMOS block in one NWell
MIRROR_X, MIRROR_TOP, MIRROR_DX = 70.0, 90.0, 6.6
MIRROR_W, MIRROR_L = 5, 22
CASCODE_TOP = MIRROR_TOP - MIRROR_L - 1.68
SWITCH_Y = CASCODE_TOP - 6.32
PCAS_Y = CASCODE_TOP - 3.3
rect("NWell", 68.2, SWITCH_Y - 3.2, 115.8, MIRROR_TOP + 2.7)
rect("ThickGateOx", 68.2, SWITCH_Y - 3.2, 115.8, MIRROR_TOP + 2.7)
place("ntap1", 69.0, MIRROR_TOP + 1.0, w="45u", l="1u")
place("ntap1", 69.0, SWITCH_Y - 2.5, w="51u", l="1u")
# The NWell reaches right past the switch row for the mode inverters' PMOS devices.
rect("NWell", 115.0, SWITCH_Y - 3.2, 122.0, SWITCH_Y + 5.5)
rect("ThickGateOx", 115.0, SWITCH_Y - 3.2, 122.0, SWITCH_Y + 5.5)

# mirror and output row, interdigitated
MIRROR_ROW = ["dummy", "XM11A", "XM5", "XM6", "XM11B", "dummy"]
CASCODE_ROW = ["dummy", "XM12A", "XM7", "XM8", "XM12B", "dummy"]
mirror, cascode = {}, {}
for slot, (upper, lower) in enumerate(zip(MIRROR_ROW, CASCODE_ROW)):
    x = MIRROR_X + slot * MIRROR_DX
    device = Mos("pmosHV", x, MIRROR_TOP, MIRROR_W, MIRROR_L, rotation=270)
    device.gate_pad()
    mirror[slot if upper == "dummy" else upper] = device
    device = Mos("pmosHV", x, CASCODE_TOP, 3, 2, rotation=270)
    device.gate_pad()
    cascode[slot if lower == "dummy" else lower] = device

# pcas diode and switches
XM10 = Mos("pmosHV", 69.5, SWITCH_Y, 0.5, 35)
XM16 = Mos("pmosHV", 106.0, SWITCH_Y, 0.5, 0.45)
XM17 = Mos("pmosHV", 108.0, SWITCH_Y, 0.5, 0.45)
XM18 = Mos("pmosHV", 110.0, SWITCH_Y, 0.5, 0.45)
XM13 = Mos("pmosHV", 112.0, SWITCH_Y, 0.5, 0.45)
XM24 = Mos("pmosHV", 116.8, SWITCH_Y, 4, 0.45)
XM27 = Mos("pmosHV", 119.0, SWITCH_Y, 2, 0.45)
for device in (XM10, XM16, XM17, XM18, XM13, XM24, XM27):
    device.gate_pad()

# second mode inverter's NMOS, right of the NWell, its source on the rsil string's vss bar
XM26 = Mos("nmosHV", 123.5, SWITCH_Y - 2.0, 1, 0.45)
XM26.gate_pad()

# arm capacitor beside the PMOS block
CAP_X, CAP_Y = 117.5, 81.5
place("cmim", CAP_X, CAP_Y, w="8u", l="8u")


# Wiring

# join vss tie bars along the bottom
rect("Metal1", ring_right, ring_bottom + 0.1, 117.0, ring_bottom + 0.9)
rect("Metal1", 68.5, ring_bottom + 0.1, 68.9, 20.4)
rect("Metal1", 86.1, ring_bottom + 0.1, 86.5, 32.4)
for x in (RUNS_X - 1.2, RUNS_X + 6 * RUN_DX + 1.7):
    rect("Metal1", x - 0.42, ring_bottom + 0.1, x + 0.42, RUNS_Y + 23.6)
for device in (XM9, XM14):
    x, _ = device.strip_point(0)
    rect("Metal1", x - 0.08, 20.4, x + 0.08, 22.1)
for device in (XM19, XM20):
    x, _ = device.strip_point(0)
    rect("Metal1", x - 0.08, 32.4, x + 0.08, 33.6)
label(1, "vss", ring_left + 1.0, ring_bottom + 0.5)

# join vdd ties, sources and capacitor plate
rect("Metal1", 68.6, SWITCH_Y - 2.4, 69.2, MIRROR_TOP + 1.9)
tie_left, tie_right = inset(0, MIRROR_W, 0.5)
for slot in range(6):
    x = MIRROR_X + slot * MIRROR_DX
    rect("Metal1", x + tie_left, MIRROR_TOP - 0.23, x + tie_right, MIRROR_TOP + 1.2)
for device in (XM17, XM18, XM13, XM16, XM10):
    x, _ = device.strip_point(0)
    rect("Metal1", x - 0.08, SWITCH_Y - 1.7, x + 0.08, SWITCH_Y + 0.1)
rect("Metal1", 113.0, MIRROR_TOP + 1.1, 117.4, MIRROR_TOP + 1.9)
stack(117.0, MIRROR_TOP + 1.5, 1, 5)
rect("Metal5", 116.7, CAP_Y + 8.0, 117.3, MIRROR_TOP + 1.8)
label(1, "vdd", 70.0, MIRROR_TOP + 1.5)

# tie end dummies to vdd
for slot in (0, 5):
    upper, lower = mirror[slot], cascode[slot]
    upper.rect("Metal1", 0.07, MIRROR_W - 0.6, 0.6, MIRROR_W + 0.62)
    upper.rect("Metal1", MIRROR_L, MIRROR_W - 0.6, MIRROR_L + 0.61, MIRROR_W + 0.62)
    lower.rect("Metal1", 0.07, 2.4, 2.61, 3.62)

# join mirror drains to cascode sources
# Keep each strap within the narrower of the mirror device and the 3 um cascode below it.
join_left, join_right = inset(0, min(MIRROR_W, 3), 0.3)
for slot in range(6):
    x = MIRROR_X + slot * MIRROR_DX
    rect("Metal1", x + join_left, CASCODE_TOP - 0.23, x + join_right, MIRROR_TOP - MIRROR_L - 0.45)

# join XM11A and XM11B drains
link_x, link_y = (join_left + join_right) / 2, CASCODE_TOP + 0.5
for slot in (1, 4):
    via(1, MIRROR_X + slot * MIRROR_DX + link_x, link_y)
hwire(2, MIRROR_X + MIRROR_DX + link_x, MIRROR_X + 4 * MIRROR_DX + link_x, link_y)

# pbias gate bus
# Space the vias 3.9 um apart along each gate bar, as many as its length holds.
gate_vias = int((MIRROR_L - 1.32) / 3.9) + 1
for name in ("XM11A", "XM5", "XM6", "XM11B"):
    device = mirror[name]
    gx, _ = device.gate_point()
    for n in range(gate_vias):
        via(1, *device.at(1.5 + n * 3.9, MIRROR_W + 0.46))
    vwire(2, gx, MIRROR_TOP - 1.5 - (gate_vias - 1) * 3.9, MIRROR_TOP + 0.4)
hwire(2, mirror["XM11A"].gate_point()[0], mirror["XM11B"].gate_point()[0], MIRROR_TOP + 0.4)
pbias_x = MIRROR_X + 3 * MIRROR_DX - 0.6
via(2, pbias_x, MIRROR_TOP + 0.4)
drop("pbias", pbias_x, MIRROR_TOP + 0.4)

# pcas gate bus
for name in ("XM12A", "XM7", "XM8", "XM12B"):
    device = cascode[name]
    gx, gy = device.at(1.34, 3.46)
    via(1, gx, gy)
    vwire(2, gx, gy, PCAS_Y)
hwire(2, cascode["XM12A"].at(0, 3.46)[0], cascode["XM12B"].at(0, 3.46)[0], PCAS_Y)
pcas_x = MIRROR_X + 2 * MIRROR_DX + 3.5
via(2, pcas_x, PCAS_Y)
drop("pcas", pcas_x, PCAS_Y)

# drop cascode drains
for name, net in (("XM12A", "out"), ("XM7", "ncas"), ("XM8", "pbias"), ("XM12B", "out")):
    x, y = cascode[name].at(2.53, 1.5)
    stack(x, y, 1, 3)
    drop(net, x, y)

# wire switch row
XM10.rect("Metal1", 35.2, 0.3, 35.61, 1.12)
for device, net in ((XM17, "pbias"), (XM18, "pcas"), (XM13, "arm"), (XM16, "feed"), (XM10, "pcas")):
    x, y = device.strip_point(1)
    stack(x, y, 1, 3)
    drop(net, x, y)
for device in (XM17, XM18, XM13, XM16):
    via(1, *device.gate_point())
en_x, en_y = 114.0, XM17.gate_point()[1]
hwire(2, XM17.gate_point()[0], en_x, en_y)
via(2, en_x, en_y)
drop("en", en_x, en_y)
gx, gy = XM16.gate_point()
hwire(2, gx - 0.65, gx, gy)
via(2, gx - 0.65, gy)
drop("en_n", gx - 0.65, gy)

# wire NMOS cascodes and bias devices
XM3.rect("Metal1", 2.2, 9.4, 2.61, 10.62)
for device, source, gate, drain in (
    (XM3, "pair_gate", "ncas", None),
    (XM4, "wide_drain", "ncas", "pbias"),
    (XM9, None, "pair_gate", "pcas"),
    (XM14, None, "pair_gate", "arm"),
):
    top_y = device.w - 0.3
    if source:
        x, y = device.strip_point(0, top_y)
        stack(x, y, 1, 3)
        drop(source, x, y)
    x, y = device.gate_point()
    stack(x, y, 1, 3)
    drop(gate, x, y)
    if drain:
        x, y = device.strip_point(1, top_y)
        stack(x, y, 1, 3)
        drop(drain, x, y)

# wire start-up feed and off switches
x, y = XM15.strip_point(0)
stack(x, y, 1, 3)
drop("ncas", x, y)
x, y = XM15.strip_point(1)
stack(x, y, 1, 3)
drop("feed", x, y)
x, y = XM15.at(5.5, XM15.w + 0.46)
stack(x, y, 1, 3)
drop("arm", x, y)
for device, net in ((XM19, "pair_gate"), (XM20, "ncas")):
    x, y = device.strip_point(1)
    stack(x, y, 1, 3)
    drop(net, x, y)
    via(1, *device.gate_point())
gy = XM19.gate_point()[1]
hwire(2, XM19.gate_point()[0], 102.5, gy)
via(2, 102.5, gy)
drop("en_n", 102.5, gy)

# chain runs 1 to 5, dummies on vss
for run, end in ((1, 0), (2, 1), (3, 0), (4, 1)):
    x1, y = run_end(run, end)
    x2, _ = run_end(run + 1, end)
    rect("Metal1", x1, y - 0.15, x2, y + 0.15)
for end in (0, 1):
    x, y = run_end(0, end)
    rect("Metal1", RUNS_X - 1.2, y - 0.15, x, y + 0.15)
    # Run 5's lower end is the chain's low end, r_ptat, so both straps start at the dummy run 6.
    x, y = run_end(6, end)
    rect("Metal1", x, y - 0.15, RUNS_X + 6 * RUN_DX + 1.7, y + 0.15)
x, y = run_end(1, 1)
rect("Metal1", x - 0.16, y, x + 0.16, y + 1.2)
stack(x, y + 1.2, 1, 3)
drop("wide_source", x, y + 1.2)

# drop capacitor top plate to arm
arm_x, arm_y = CAP_X + 3.0, CAP_Y - 3.0
rect("TopMetal1", arm_x - 0.82, arm_y, arm_x + 0.82, CAP_Y + 1.0)
via(5, arm_x, arm_y)
stack(arm_x, arm_y, 3, 5)
drop("arm", arm_x, arm_y)

# PTAT mode switch: sources to the vss strap, drain to run 5's lower end, gate to flat_n
for index in (0, 2):
    x, _ = XM21.strip_point(index)
    rect("Metal1", x - 0.08, ring_bottom + 0.5, x + 0.08, 2.7)
x, y = XM21.strip_point(1)
ptat_x, ptat_y = run_end(5, 0)
via(1, x, y)
hwire(2, x, ptat_x, y)
vwire(2, ptat_x, y, ptat_y)
via(1, ptat_x, ptat_y)
label(1, "r_ptat", ptat_x, ptat_y)
gx, gy = XM21.gate_point()
via(1, gx, gy)
hwire(2, 103.3, gx, gy)
via(2, 103.3, gy)
drop("flat_n", 103.3, gy)

# mode inverter and pull-down: sources to the vss strap, flat from the inverter's gate to the
# pull-down's drain on Metal2, flat_n from the inverter's drain and the pull-down's gate
for device, top_y in ((XM23, XM23.w), (XM25, XM25.w)):
    x, _ = device.strip_point(0)
    rect("Metal1", x - 0.08, ring_bottom + 0.5, x + 0.08, device.at(0, top_y / 2)[1])
gx, gy = XM23.gate_point()
dx, dy = XM25.strip_point(1)
via(1, gx, gy)
hwire(2, gx, dx, gy)
vwire(2, dx, dy, gy)
via(1, dx, dy)
via(2, dx, gy)
drop("flat", dx, gy)
# flat_n runs on Metal2 from the inverter's drain to the pull-down's gate, clear of the pbias drop
x, y = XM23.strip_point(1)
gx, gy = XM25.gate_point()
via(1, x, y)
vwire(2, x, y, 21.5)
hwire(2, x, gx, 21.5)
vwire(2, gx, gy, 21.5)
stack(gx, gy, 1, 3)
drop("flat_n", gx, gy)

# mode inverter's PMOS: source to the vdd tie, gate to flat, drain to flat_n
x, _ = XM24.strip_point(0)
rect("Metal1", x - 0.08, SWITCH_Y - 1.7, x + 0.08, SWITCH_Y + 0.1)
gx, gy = XM24.gate_point()
via(1, gx, gy)
hwire(2, 116.2, gx, gy)
via(2, 116.2, gy)
drop("flat", 116.2, gy)
x, y = XM24.strip_point(1)
via(1, x, y)
hwire(2, x, 118.6, y)
via(2, 118.6, y)
drop("flat_n", 118.6, y)

# second mode inverter: flat_n in from the first one's drain, flat_b out to the flat mode's switch
x, _ = XM27.strip_point(0)
rect("Metal1", x - 0.08, SWITCH_Y - 1.7, x + 0.08, SWITCH_Y + 0.1)
gx, gy = XM27.gate_point()
via(1, gx, gy)
hwire(2, 118.6, gx, gy)
vwire(2, 118.6, XM24.strip_point(1)[1], gy)
x, y = XM27.strip_point(1)
via(1, x, y)
hwire(2, x, 121.3, y)
via(2, 121.3, y)
drop("flat_b", 121.3, y)
x, _ = XM26.strip_point(0)
source_y = XM26.at(0, -0.9)[1]
rect("Metal1", x - 0.08, source_y - 0.15, x + 0.08, XM26.at(0, 0.5)[1])
rect("Metal1", x - 0.08, source_y - 0.15, RSIL_LEFT, source_y + 0.15)
x, y = XM26.strip_point(1)
via(1, x, y)
hwire(2, 121.3, x, y)
vwire(2, 121.3, y, XM27.strip_point(1)[1])
gx, gy = XM26.gate_point()
stack(gx, gy, 1, 3)
drop("flat_n", gx, gy)

# rsil string: wide_source at run 1's lower end, straps alternating top and bottom, run 40's lower
# end is r_flat
for run in range(1, RSIL_RUNS):
    end = 1 if run % 2 == 1 else 0
    x1, y = rsil_end(run, end)
    x2, _ = rsil_end(run + 1, end)
    rect("Metal1", x1, y - 0.13, x2, y + 0.13)
# dummy runs and the vss bars: bars over the taps, joined below the pads and to the vss strap
for x in (RSIL_LEFT, RSIL_RIGHT):
    rect("Metal1", x - 0.42, RSIL_Y - 2.0, x + 0.42, RSIL_Y + RSIL_L + 0.6)
for end in (0, 1):
    x, y = rsil_end(0, end)
    rect("Metal1", RSIL_LEFT, y - 0.13, x, y + 0.13)
    x, y = rsil_end(RSIL_RUNS + 1, end)
    rect("Metal1", x, y - 0.13, RSIL_RIGHT, y + 0.13)
rect("Metal1", 117.0, ring_bottom + 0.1, RSIL_LEFT, ring_bottom + 0.9)
switch_right, _ = XM22.strip_point(2)
rect("Metal1", RSIL_LEFT, RSIL_Y - 2.0, switch_right + 0.08, RSIL_Y - 1.2)
x, y = rsil_end(1, 0)
via(1, x, y)
hwire(2, 126.5, x, y)
via(2, 126.5, y)
drop("wide_source", 126.5, y)

# flat mode switch: sources to the bar below the pads, drain to run 40's lower end, gate to flat
for index in (0, 2):
    x, _ = XM22.strip_point(index)
    rect("Metal1", x - 0.08, RSIL_Y - 1.6, x + 0.08, RSIL_Y + 0.6)
x, y = XM22.strip_point(1)
flat_x, flat_y = rsil_end(RSIL_RUNS, 0)
via(1, x, y)
hwire(2, flat_x, x, y)
vwire(2, flat_x, flat_y, y)
via(1, flat_x, flat_y)
label(1, "r_flat", flat_x, flat_y)
x, y = XM22.gate_point()
stack(x, y, 1, 3)
drop("flat_b", x, y)

# draw tracks between their outer drops
for net, y in TRACK.items():
    hwire(4, min(taps[net]), max(taps[net]), y)
for net in ("en", "en_n", "out", "flat"):
    label(4, net, min(taps[net]), TRACK[net])

# check Metal4 over the pair's units
# Metal over a gate moves its threshold slightly, so every unit must see the same cover.
gates = db.Region(top.begin_shapes_rec(top.layout().layer(*LAYER["Activ"])))
gates &= db.Region(top.begin_shapes_rec(top.layout().layer(*LAYER["GatPoly"])))
metal4 = db.Region(top.begin_shapes_rec(top.layout().layer(*LAYER["Metal4"])))
covered = []
for row, line in enumerate(reversed(PAIR)):
    for column, name in enumerate(line):
        if name != "d":
            x, y = PAIR_X + column * PAIR_DX, PAIR_Y + row * PAIR_DY
            unit = gates & db.Region(db.DBox(x - 0.5, y - 0.5, x + 10.5, y + 12.5).to_itype(top.layout().dbu))
            covered.append((unit & metal4).area() * top.layout().dbu ** 2)
print(f"Metal4 over each unit of the pair: {min(covered):.2f} um2 to {max(covered):.2f} um2")
if max(covered) - min(covered) > 0.01:
    raise SystemExit("the pair's units have unequal Metal4 over their gates")

finish(sys.argv[1])
