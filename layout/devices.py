"""MOS device drawing"""

import math
from dataclasses import dataclass

import klayout.db as db

from tech.rules import LAYERS, um

GATE_LENGTH = 0.13


def nm(value):
    """Convert um to database units, snapped to the 5 nm grid."""
    grid = round(um("grid") * 1000)
    return int(round(value * 1000 / grid)) * grid


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


class Drawing:
    """Shapes of one cell, by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = LAYERS[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(box(x0, y0, x1, y1))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contact_count(length):
    """How many contacts fit in a line of the given length, at minimum space."""
    size, space = um("Cnt.a"), um("Cnt.b")
    return max(0, int(math.floor((length + space + 1e-9) / (size + space))))


def contact_line(draw, x, y0, y1):
    """Fill a vertical span with contacts, centred; return the Metal1 extent."""
    size, space = um("Cnt.a"), um("Cnt.b")
    count = contact_count(y1 - y0)
    if count == 0:
        raise ValueError(f"no contact fits between y={y0:.3f} and y={y1:.3f}")
    used = count * size + (count - 1) * space
    start = (y0 + y1 - used) / 2
    for i in range(count):
        bottom = start + i * (size + space)
        draw.rect("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
    top = start + used
    endcap = um("M1.c1")
    return start - endcap, top + endcap


@dataclass
class Gate:
    width: float
    x: float = 0.0


@dataclass
class Diffusion:
    contacted: bool = True
    x: float = 0.0
    metal: tuple = (0.0, 0.0)


@dataclass
class Strip:
    """One Activ strip of fingers with shared diffusion between them."""

    kind: str
    left: float
    edge: float
    items: list

    @property
    def gates(self):
        return [item for item in self.items if isinstance(item, Gate)]

    @property
    def diffusions(self):
        return [item for item in self.items if isinstance(item, Diffusion)]

    def span(self, width):
        """Activ y extent of a finger of the given width."""
        if self.kind == "n":
            return self.edge, self.edge + width
        return self.edge - width, self.edge

    @property
    def right(self):
        return self.extents[-1][1]

    @property
    def extents(self):
        """Activ x extent of each item, from the left edge."""
        last = len(self.items) - 1
        x = self.left
        spans = []
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                width = GATE_LENGTH
            elif item.contacted:
                width = um("Cnt.a") + um("Cnt.f") + (um("Cnt.c") if index in (0, last) else um("Cnt.f"))
            else:
                width = um("Act.c") if index in (0, last) else um("Gat.b")
            spans.append((x, x + width))
            x += width
        return spans


def draw_strip(draw, strip):
    """Draw a strip of sg13_lv_nmos or sg13_lv_pmos fingers.

    Items alternate between Diffusion and Gate and start and end with a
    Diffusion. Gate poly is drawn over the Activ with its end caps; the
    caller extends it to a poly contact.
    """
    if strip.kind not in ("n", "p"):
        raise ValueError(f"unknown device kind {strip.kind!r}")
    kinds = [isinstance(item, Gate) for item in strip.items]
    if not strip.items or kinds[0] or kinds[-1] or any(a == b for a, b in zip(kinds, kinds[1:])):
        raise ValueError("a strip alternates diffusion and gate, with diffusion at both ends")
    for gate in strip.gates:
        if gate.width < um("Act.a") - 1e-9:
            raise ValueError(f"gate width {gate.width} is below Act.a")

    # place items along x; a contact sits Cnt.f from its gate
    extents = strip.extents
    last = len(strip.items) - 1
    for index, (item, (x0, x1)) in enumerate(zip(strip.items, extents)):
        if isinstance(item, Gate) or not item.contacted:
            item.x = (x0 + x1) / 2
        elif index == 0:
            item.x = x1 - um("Cnt.f") - um("Cnt.a") / 2
        elif index == last:
            item.x = x0 + um("Cnt.f") + um("Cnt.a") / 2
        else:
            item.x = (x0 + x1) / 2

    # Activ, one rectangle per item so that fingers may differ in width
    for index, (item, (x0, x1)) in enumerate(zip(strip.items, extents)):
        if isinstance(item, Gate):
            y0, y1 = strip.span(item.width)
            draw.rect("Activ", x0, y0, x1, y1)
            continue
        neighbours = [strip.items[i] for i in (index - 1, index + 1) if 0 <= i <= last]
        narrow, wide = min(n.width for n in neighbours), max(n.width for n in neighbours)
        y0, y1 = strip.span(narrow)
        draw.rect("Activ", x0, y0, x1, y1)

        # Step up to the wider finger Gat.d clear of the narrower gate, whose poly runs on past its Activ
        if wide > narrow:
            if neighbours[0].width == narrow:
                x0 += um("Gat.d")
            else:
                x1 -= um("Gat.d")
            y0, y1 = strip.span(wide)
            draw.rect("Activ", x0, y0, x1, y1)

    # gates with end caps
    cap = um("Gat.c")
    for gate in strip.gates:
        y0, y1 = strip.span(gate.width)
        draw.rect("GatPoly", gate.x - GATE_LENGTH / 2, y0 - cap, gate.x + GATE_LENGTH / 2, y1 + cap)

    # diffusion contacts
    enclosure = um("Cnt.c")
    for index, item in enumerate(strip.items):
        if isinstance(item, Diffusion) and item.contacted:
            neighbours = [strip.items[i] for i in (index - 1, index + 1) if 0 <= i <= last]
            y0, y1 = strip.span(min(n.width for n in neighbours))
            m0, m1 = contact_line(draw, item.x, y0 + enclosure, y1 - enclosure)
            half = um("Cnt.a") / 2
            draw.rect("Metal1", item.x - half, m0, item.x + half, m1)
            item.metal = (m0, m1)
    return strip


def poly_contact(draw, x, y, pad=None):
    """A contact on GatPoly with its poly pad and Metal1 cover, centred at x, y.

    pad, if given, is the (x0, y0, x1, y1) poly extent; it must enclose the
    contact by Cnt.d.
    """
    half = um("Cnt.a") / 2
    enclosure = um("Cnt.d")
    if pad is None:
        pad = (x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)
    x0, y0, x1, y1 = pad
    if x0 > x - half - enclosure + 1e-9 or x1 < x + half + enclosure - 1e-9 \
            or y0 > y - half - enclosure + 1e-9 or y1 < y + half + enclosure - 1e-9:
        raise ValueError("poly pad does not enclose its contact by Cnt.d")
    draw.rect("GatPoly", *pad)
    draw.rect("Cont", x - half, y - half, x + half, y + half)
    endcap = um("M1.c1")
    draw.rect("Metal1", x - half, y - half - endcap, x + half, y + half + endcap)


def join_gates(draw, n_strip, p_strip, index=0):
    """Join the gate of an nMOS finger to the pMOS finger above it."""
    n_gate, p_gate = n_strip.gates[index], p_strip.gates[index]
    if abs(n_gate.x - p_gate.x) > 1e-9:
        raise ValueError("the two gates are not on one line")
    y0 = n_strip.span(n_gate.width)[1]
    y1 = p_strip.span(p_gate.width)[0]
    draw.rect("GatPoly", n_gate.x - GATE_LENGTH / 2, y0, n_gate.x + GATE_LENGTH / 2, y1)


def pmos_implant(draw, strip, well=True):
    """pSD and NWell around a stand-alone pMOS strip."""
    widths = [gate.width for gate in strip.gates]
    y0, y1 = strip.span(max(widths))
    psd = um("pSD.c")
    draw.rect("pSD", strip.left - psd, y0 - psd, strip.right + psd, y1 + psd)
    if well:
        well_enclosure = um("NW.c")
        draw.rect("NWell", strip.left - well_enclosure, y0 - well_enclosure,
                  strip.right + well_enclosure, y1 + well_enclosure)
