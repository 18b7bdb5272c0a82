# Down-shifter layout

import sys

import klayout.db as db

import draw
from draw import Mos, finish, hwire, label, layout, rect, start, via, vwire

draw.LAYER["pSD"] = (14, 0)
start("level_down")


class FlippedMos(Mos):
    """A kit transistor mirrored about its x axis, so that its gate pad lies below it."""

    def __init__(self, kind, x, y, w, l):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        self.trans = db.DCplxTrans(1, 0, True, x, y)
        draw.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.w, self.l, self.ng = w, l, 1
        self.pitch = l + 0.38


def place_tap(kind, x, y, width, height):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{height:g}u"})
    draw.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def tap_ring(kind, left, bottom, right, top, bars=()):
    """Closed 1 um tap ring, with more horizontal bars across it at the given heights."""
    rows = sorted([bottom, *bars, top])
    for y in rows:
        place_tap(kind, left, y, right - left, 1)
        rect("Metal1", left + 0.08, y + 0.08, right - 0.08, y + 0.92)

    # Stop each side piece 0.1 um short of the bars, where two PCells' contacts would come too
    # close, and close the gaps with plain diffusion and Metal1.
    for low, high in zip(rows, rows[1:]):
        for x in (left, right - 1):
            place_tap(kind, x, low + 1.1, 1, high - low - 1.2)
            rect("Activ", x, low + 1, x + 1, high)
            if kind == "ptap1":
                rect("pSD", x - 0.03, low + 1, x + 1.03, high)
            rect("Metal1", x + 0.08, low + 0.5, x + 0.92, high + 0.5)


# Floorplan
# One column for each inverter, the NMOS in the lower row and the PMOS above them in an n-well
# on vdd_logic. The ptap ring closes around the NMOS row and again around the n-well, which so
# stays apart from the vdd wells of the blocks placed beside it. Gates and drains cross the
# rings on Metal2.
CHAINS = [
    # input, output, NMOS width, PMOS width
    [("bit", "bit_n", 0.5, 2), ("bit_n", "bit_logic", 0.5, 2)],
    [("clk", "clk_n", 0.5, 2), ("clk_n", "clk_p", 0.5, 2), ("clk_p", "clk_logic", 1, 4)],
    [("reset_n", "reset_b", 0.5, 2), ("reset_b", "reset_logic_n", 1, 4)],
]
PORTS = ("bit", "clk", "reset_n", "bit_logic", "clk_logic", "reset_logic_n")
LENGTH = 0.45
PITCH = 2.2
# An extra micron between chains keeps each 3.3 V input wire off the output of the chain
# beside it (0.9 fF of coupling at the plain pitch, 0.23 fF with the gap).
CHAIN_GAP = 1.0
FIRST_X = 4.0
NMOS_Y, PMOS_TOP = 1.6, 12.0
LINK_Y = 5.0

STAGES = [(stage, chain) for chain, stages in enumerate(CHAINS) for stage in stages]
WIDTH = FIRST_X + (len(STAGES) - 1) * PITCH + (len(CHAINS) - 1) * CHAIN_GAP + 5.2
VSS_BAR, WELL_BOTTOM, WELL_TOP = 3.7, 5.32, 14.42
NTAP_BOTTOM, NTAP_TOP = WELL_BOTTOM + 0.62, WELL_TOP - 1.62


# Rings and wells
tap_ring("ptap1", 0, 0, WIDTH, WELL_TOP + 0.62, bars=[VSS_BAR])
tap_ring("ntap1", 2.24, NTAP_BOTTOM, WIDTH - 2.24, NTAP_TOP)
rect("NWell", 1.62, WELL_BOTTOM, WIDTH - 1.62, WELL_TOP)
# One thick-oxide shape over the whole block, because the PCells' own shapes of neighbouring
# devices would break the thick-oxide spacing rule.
rect("ThickGateOx", -0.3, -0.3, WIDTH + 0.3, WELL_TOP + 1.92)
label(1, "vss", 0.5, 0.5)
label(1, "vdd_logic", 2.74, NTAP_BOTTOM + 0.5)


# Inverters
ends = {}
for index, ((input_net, output_net, nmos_width, pmos_width), chain) in enumerate(STAGES):
    x = FIRST_X + index * PITCH + chain * CHAIN_GAP
    nmos = Mos("nmosHV", x, NMOS_Y, nmos_width, LENGTH)
    pmos = FlippedMos("pmosHV", x, PMOS_TOP, pmos_width, LENGTH)

    # take sources to the rings
    nmos.rect("Metal1", 0.07, -NMOS_Y + 0.5, 0.23, 0.1)
    pmos.rect("Metal1", 0.07, PMOS_TOP - NTAP_TOP - 0.5, 0.23, 0.1)

    # extend each gate pad to the left and join the two on Metal2
    gates = []
    for device in (nmos, pmos):
        device.gate_pad()
        device.rect("Metal1", -0.61, device.w + 0.30, 0.79, device.w + 0.62)
        gates.append(device.at(-0.45, device.w + 0.46))
        via(1, *gates[-1])
    vwire(2, x - 0.45, gates[0][1], gates[1][1])

    # join the drains on Metal2
    drains = [device.strip_point(1) for device in (nmos, pmos)]
    for point in drains:
        via(1, *point)
    vwire(2, x + 0.98, drains[0][1], drains[1][1])

    ends.setdefault(input_net, []).append(x - 0.45)
    ends.setdefault(output_net, []).append(x + 0.98)

# link each output to the next gate, label the ports
for net, xs in ends.items():
    if len(xs) > 1:
        hwire(2, min(xs), max(xs), LINK_Y)
    if net in PORTS:
        label(2, net, xs[0], LINK_Y)

finish(sys.argv[1])
