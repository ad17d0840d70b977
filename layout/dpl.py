"""DPL networks joined by Metal2 lanes"""

from layout.cell import STRAP, CellDrawing
from layout.devices import GATE_LENGTH, poly_contact
from tech.rules import um

# Row edges: inverters and networks of 0.50 um fingers as in padl_xor2_1, so that gate bars pass under
# and over them; networks with 0.30 um fingers pulled in further, so that the contacts of those
# fingers keep M1.b from the channels
EDGES = (0.73, 3.07)
NARROW_EDGES = (0.815, 2.94)

# Gate bars under and over the islands, and the data channels inside them
BAR_LOW, BAR_HIGH = (0.22, 0.35), (3.43, 3.56)
CHANNEL_LOW, CHANNEL_HIGH = (0.44, 0.655), (3.10, 3.34)

# Metal2 lanes across the middle band, the lane over the top channels, and the crossover levels
LANE = (1.45, 1.86, 2.27)
TOP_LANE = 3.23
CROSS_HIGH = 2.775
CROSS_LOW = 0.98

# Wraps stand off the island edge: the inner one M1.b clear of the end column, the outer one a Via1
# landing further
INNER, OUTER = 0.215, 0.68

# Half width of a Metal1 landing that holds a Via1 (V1.a and V1.c)
ACCESS = 0.105


class LaneCell(CellDrawing):
    """A cell of islands joined by Metal2 lanes across the middle band and by gate bars."""

    def landing(self, x, y, layer="Metal1", along_y=True):
        half = um("V1.a") / 2
        side = um("V1.c") if layer == "Metal1" else um("M2.c")
        end = um("V1.c1") if layer == "Metal1" else um("M2.c1")
        across = max(half + side, (um("M2.a") if layer == "Metal2" else um("M1.a")) / 2)
        if along_y:
            self.wire(x - across, y - half - end, x + across, y + half + end, layer)
        else:
            self.wire(x - half - end, y - across, x + half + end, y + across, layer)

    def drop(self, x, y, extend=0, wide=False):
        """A Via1 from a lane at y onto Metal1 at x. On a lone contact the Metal1 landing runs on
        up (extend 1) or down (-1), to make up M1.d."""
        half = um("V1.a") / 2
        self.wire(x - half, y - half, x + half, y + half, "Via1")
        self.landing(x, y, "Metal1", True)
        if extend:
            end = y + extend * (half + um("V1.c1") + 0.15)
            self.wire(x - half - um("V1.c"), min(y, end), x + half + um("V1.c"), max(y, end))
        if wide:
            self.wire(x - 0.16, y - half - um("V1.c1"), x + 0.16, y + half + um("V1.c1"))
        self.landing(x, y, "Metal2", False)

    def joined_contact(self, island, first, y):
        """Join two neighbouring gates by a poly bar with a contact between them."""
        a, b = island.gate(first), island.gate(first + 1)
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        x = (a + b) / 2
        poly_contact(self.draw, x, y, pad=(a - GATE_LENGTH / 2, y - reach, b + GATE_LENGTH / 2, y + reach))
        return x

    def lane(self, y, x0, x1):
        half = um("M2.a") / 2
        self.wire(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, "Metal2")

    def bar(self, y, x0, x1):
        self.wire(min(x0, x1), y[0], max(x0, x1), y[1], "GatPoly")

    def legs(self, island, indices, below):
        """Gate poly from the Activ edge of each finger down to the low bar, or up to the high bar."""
        for index in indices:
            x = island.gate(index)
            if below:
                self.wire(x - GATE_LENGTH / 2, BAR_LOW[0], x + GATE_LENGTH / 2, EDGES[0], "GatPoly")
            else:
                self.wire(x - GATE_LENGTH / 2, EDGES[1], x + GATE_LENGTH / 2, BAR_HIGH[1], "GatPoly")

    def high_contact(self, x):
        """A contact from the high bar onto a top channel, its Metal1 M1.b over the wraps below."""
        y = CHANNEL_HIGH[0] + um("Cnt.a") / 2 + um("V1.c1")
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        poly_contact(self.draw, x, y, pad=(x - reach, y - reach, x + reach, BAR_HIGH[1]))
        return y

    def bar_contact(self, x, below):
        """A contact on a bar, with its poly pad reaching the bar and a Metal1 landing over it."""
        y = 0.56 if below else 3.04
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        pad = (x - reach, min(y - reach, BAR_LOW[1] if below else y - reach),
               x + reach, max(y + reach, BAR_HIGH[0]) if not below else y + reach)
        poly_contact(self.draw, x, y, pad=pad)
        return y


def network(cell, left, fingers, wraps, edges=EDGES):
    """A DPL pass network: node columns 1 and 3 run straight, the data rails of columns 0, 2 and 4
    swap between the rows, and a wrap beside the island closes each rail through a Metal2 crossover.
    wraps gives the side of the low-channel rail's wrap and of the high-channel rail's wrap."""
    island = cell.island(left, fingers, *edges)
    n, p = island.n.diffusions, island.p.diffusions
    column = [island.column(index) for index in range(5)]
    y_low = CROSS_LOW
    cell.vertical(island, 1)
    cell.vertical(island, 3)
    if not set(wraps) <= {"left", "right"} or len(wraps) != 2:
        raise ValueError(f"wraps {wraps} are not two of left and right")
    place = []
    for side, offset in zip(wraps, (INNER, OUTER if wraps[0] == wraps[1] else INNER)):
        place.append(island.n.right + offset if side == "right" else island.n.left - offset)
    low, high = place

    # channels join the end columns, and run on to the wrap of their rail
    cell.wire(min(column[0], low) - STRAP, CHANNEL_LOW[0], max(column[4], low) + STRAP, CHANNEL_LOW[1])
    cell.wire(min(column[0], high) - STRAP, CHANNEL_HIGH[0], max(column[4], high) + STRAP, CHANNEL_HIGH[1])
    for index in (0, 4):
        cell.wire(n[index].x - STRAP, CHANNEL_LOW[0], n[index].x + STRAP, n[index].metal[1])
        cell.wire(p[index].x - STRAP, p[index].metal[0], p[index].x + STRAP, CHANNEL_HIGH[1])

    # the middle column crosses over on Metal2 to the wraps
    cell.wire(column[2] - STRAP, CROSS_HIGH - 0.145, column[2] + STRAP, p[2].metal[1])
    cell.wire(column[2] - STRAP, min(n[2].metal[0], y_low - 0.145), column[2] + STRAP, y_low + 0.145)
    for y in (CROSS_HIGH, y_low):
        cell.wire(column[2] - 0.16, y - 0.145, column[2] + 0.16, y + 0.145)
    for x, y in ((column[2], CROSS_HIGH), (low, CROSS_HIGH), (column[2], y_low), (high, y_low)):
        cell.drop(x, y)
    cell.lane(CROSS_HIGH, column[2], low)
    cell.lane(y_low, column[2], high)
    cell.wire(low - STRAP, CHANNEL_LOW[0], low + STRAP, CROSS_HIGH + 0.145)
    cell.wire(high - STRAP, y_low - 0.145, high + STRAP, CHANNEL_HIGH[1])

    # Widen the high wrap to a Via1 landing at the crossover level, where the Metal2 above it is free. A
    # high channel under a Metal2 lane is then still reachable by a router.
    cell.wire(high - ACCESS, CROSS_HIGH - 0.145, high + ACCESS, CROSS_HIGH + 0.145)
    return island, low, high


def inverter(cell, left, fingers):
    """Fingers of one inverter or two, supply columns strapped and output columns joined."""
    island = cell.island(left, fingers, *EDGES)
    for index in range(0, len(fingers) + 1, 2):
        cell.strap(island, index)
    for index in range(1, len(fingers) + 1, 2):
        cell.vertical(island, index)
    return island


def inverter_gate(cell, island, indices, side, y):
    """Join the gates of one inverter by a poly bar across the band, with a contact beside the
    supply column on the given side; returns the contact's x."""
    cell.gate_bar(island, indices, y)
    gate = indices[0] if side < 0 else indices[-1]
    return cell.gate_contact(island.gate(gate), y, side * 0.125)
