# Device drawing tests

import klayout.db as db
import pytest

from layout.devices import (GATE_LENGTH, Diffusion, Drawing, Gate, Strip, contact_count, draw_strip,
                            join_gates, nm, poly_contact)
from tech.rules import LAYERS, um


def drawing():
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, layout.create_cell("test"))


def region(draw, name):
    number, datatype = LAYERS[name]
    return db.Region(draw.cell.begin_shapes_rec(draw.layout.layer(number, datatype))).merged()


def test_contact_count_limits():
    print("devices: contact count at and just past each fit")
    size, space = um("Cnt.a"), um("Cnt.b")
    assert contact_count(size) == 1
    assert contact_count(size - 0.005) == 0
    assert contact_count(2 * size + space) == 2
    assert contact_count(2 * size + space - 0.005) == 1


def test_grid_snap():
    print("devices: coordinates snap to the 5 nm grid")
    assert nm(0.1225) in (120, 125)
    assert nm(0.13) == 130


def test_strip_rules():
    print("devices: a three-finger strip keeps Cnt.c, Cnt.f and Gat.c")
    draw = drawing()
    strip = draw_strip(draw, Strip("n", 0.0, 0.6, [Diffusion(), Gate(0.74), Diffusion(),
                                                    Gate(0.55), Diffusion(contacted=False),
                                                    Gate(0.55), Diffusion()]))
    activ, poly, contacts = region(draw, "Activ"), region(draw, "GatPoly"), region(draw, "Cont")
    assert contacts.count() > 0
    # every contact lies inside Activ by Cnt.c
    assert (contacts - activ.sized(-nm(um("Cnt.c")))).is_empty()
    # no contact comes closer than Cnt.f to a gate
    assert contacts.separation_check(poly, nm(um("Cnt.f"))).is_empty()
    # end caps of Gat.c
    for gate in strip.gates:
        y0, y1 = strip.span(gate.width)
        gate_box = db.Box(nm(gate.x - 0.065), nm(y0 - um("Gat.c")), nm(gate.x + 0.065), nm(y1 + um("Gat.c")))
        assert (db.Region(gate_box) - poly).is_empty()
    # the uncontacted diffusion has no contact
    middle = strip.diffusions[2]
    assert not contacts.interacting(db.Region(db.Box(nm(middle.x - 0.05), 0, nm(middle.x + 0.05), nm(2)))).count()


def test_uncontacted_end_extension():
    print("devices: an uncontacted end extends Act.c past its gate")
    draw = drawing()
    strip = draw_strip(draw, Strip("n", 0.0, 0.6, [Diffusion(contacted=False), Gate(0.5),
                                                    Diffusion(contacted=False)]))
    gate = strip.gates[0]
    activ = region(draw, "Activ").bbox()
    assert activ.left == nm(gate.x - 0.065 - um("Act.c"))
    assert activ.right == nm(gate.x + 0.065 + um("Act.c"))


@pytest.mark.parametrize("kind, edge", [("n", 0.6), ("p", 3.185)])
@pytest.mark.parametrize("widths", [(0.74, 0.30), (0.30, 0.74)])
def test_strip_unequal_fingers_both_orders(kind, edge, widths):
    print(f"devices: {kind} diffusion between fingers of {widths[0]} and {widths[1]} um steps to the wider "
          "Gat.d clear of the narrower gate")
    draw = drawing()
    strip = draw_strip(draw, Strip(kind, 0.0, edge, [Diffusion(), Gate(widths[0]), Diffusion(),
                                                      Gate(widths[1]), Diffusion()]))
    activ, poly = region(draw, "Activ"), region(draw, "GatPoly")
    assert activ.bbox().height() == nm(0.74)
    assert (activ.bbox().bottom if kind == "n" else activ.bbox().top) == nm(edge)
    assert poly.separation_check(activ, nm(um("Gat.d"))).is_empty()
    assert activ.count() == 1

    # the wider Activ starts exactly Gat.d past the poly of the narrower gate
    narrow = min(strip.gates, key=lambda gate: gate.width)
    side = 1 if narrow is strip.gates[0] else -1
    step = narrow.x + side * (GATE_LENGTH / 2 + um("Gat.d"))
    wide, thin = strip.span(0.74), strip.span(0.30)
    y = (thin[1] + wide[1]) / 2 if kind == "n" else (wide[0] + thin[0]) / 2

    def covered(x):
        return not (db.Region(db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1)) & activ).is_empty()

    assert covered(step + side * 0.005) and not covered(step - side * 0.005)


def test_strip_garbled():
    print("devices: malformed strips fail")
    for items in ([Gate(0.5), Diffusion()], [Diffusion(), Diffusion()], [], [Diffusion(), Gate(0.5)]):
        with pytest.raises(ValueError):
            draw_strip(drawing(), Strip("n", 0.0, 0.6, items))
    with pytest.raises(ValueError):
        draw_strip(drawing(), Strip("x", 0.0, 0.6, [Diffusion(), Gate(0.5), Diffusion()]))


def test_gate_width_limit():
    print("devices: a finger just under Act.a fails")
    bare = [Diffusion(contacted=False), Gate(um("Act.a")), Diffusion(contacted=False)]
    draw_strip(drawing(), Strip("n", 0.0, 0.6, bare))
    bare = [Diffusion(contacted=False), Gate(um("Act.a") - 0.005), Diffusion(contacted=False)]
    with pytest.raises(ValueError):
        draw_strip(drawing(), Strip("n", 0.0, 0.6, bare))


def test_narrow_finger_has_no_contact():
    print("devices: a contacted finger too narrow for a contact fails")
    width = um("Cnt.a") + 2 * um("Cnt.c")
    draw_strip(drawing(), Strip("n", 0.0, 0.6, [Diffusion(), Gate(width), Diffusion()]))
    with pytest.raises(ValueError):
        draw_strip(drawing(), Strip("n", 0.0, 0.6, [Diffusion(), Gate(width - 0.005), Diffusion()]))


def test_poly_contact_enclosure():
    print("devices: a poly pad just short of Cnt.d fails")
    half, enclosure = um("Cnt.a") / 2, um("Cnt.d")
    edge = half + enclosure
    poly_contact(drawing(), 1.0, 1.0, pad=(1.0 - edge, 1.0 - edge, 1.0 + edge, 1.0 + edge))
    for pad in ((1.0 - edge + 0.005, 1.0 - edge, 1.0 + edge, 1.0 + edge),
                (1.0 - edge, 1.0 - edge, 1.0 + edge, 1.0 + edge - 0.005)):
        with pytest.raises(ValueError):
            poly_contact(drawing(), 1.0, 1.0, pad=pad)


def test_poly_contact_metal_endcap():
    print("devices: poly contact Metal1 keeps the M1.c1 end cap")
    draw = drawing()
    poly_contact(draw, 1.0, 1.0)
    metal = region(draw, "Metal1").bbox()
    assert metal.height() == nm(um("Cnt.a") + 2 * um("M1.c1"))


def test_join_gates():
    print("devices: gates on one line are joined, gates off the line fail")
    draw = drawing()
    n = draw_strip(draw, Strip("n", 0.0, 0.6, [Diffusion(), Gate(0.74), Diffusion()]))
    p = draw_strip(draw, Strip("p", 0.0, 3.185, [Diffusion(), Gate(1.12), Diffusion()]))
    join_gates(draw, n, p)
    assert region(draw, "GatPoly").count() == 1
    draw = drawing()
    n = draw_strip(draw, Strip("n", 0.0, 0.6, [Diffusion(), Gate(0.74), Diffusion()]))
    p = draw_strip(draw, Strip("p", 0.005, 3.185, [Diffusion(), Gate(1.12), Diffusion()]))
    with pytest.raises(ValueError):
        join_gates(draw, n, p)
