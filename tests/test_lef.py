"""LEF writer tests"""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from layout import lef

CASES = Path(__file__).parent / "cases" / "lef"
CELLS_CDL = CASES / "cells.cdl"


def report(message):
    print(f"test_lef: {message}", flush=True)


# Cell descriptions


def inverter(width=1.44, height=3.78):
    return {
        "width": width,
        "height": height,
        "metal1": [
            (0, 3.56, width, 4.0),
            (0.33, 2.235, 0.59, 4.0),
            (0.33, -0.22, 0.59, 1.21),
            (0, -0.22, width, 0.22),
            (0.31, 1.52, 0.625, 1.85),
            (1.085, 1.52, 1.3, 1.85),
            (0.855, 0.61, 1.085, 3.175),
            (1.2, 2.4, 1.35, 3.0),
            (1.2, 0.3, 1.35, 0.9),
        ],
        "metal2": [(0.3, 2.5, 1.2, 2.7), (0.2, 0.5, 0.4, 0.9)],
        "labels": [("VSS", 0.7, 0.0), ("X", 0.97, 2.0), ("VDD", 0.7, 3.78), ("A", 0.45, 1.68)],
    }


def draw(directory, name, cell):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    for box in cell.get("boundary", [(0, 0, cell["width"], cell["height"])]):
        top.shapes(layout.layer(189, 4)).insert(kdb.DBox(*box))
    for box in cell["metal1"]:
        top.shapes(layout.layer(8, 0)).insert(kdb.DBox(*box))
    for box in cell["metal2"]:
        top.shapes(layout.layer(10, 0)).insert(kdb.DBox(*box))

    # Place each label with a small pin shape under it
    for text, x, y in cell["labels"]:
        top.shapes(layout.layer(8, 25)).insert(kdb.DText(text, x, y))
        top.shapes(layout.layer(8, 2)).insert(kdb.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))

    path = Path(directory) / f"{name}.gds"
    layout.write(str(path))
    return path


def relabel(cell, labels):
    return dict(cell, labels=labels)


def rects(text, layer):
    """Return the Metal1 or Metal2 rectangles of a macro as a list of DBoxes."""
    found = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(kdb.DBox(*map(float, words[1:5])))
    return found


# Good cells


def test_inverter_macro(tmp_path):
    gds = draw(tmp_path, "padl_test_inv", inverter())
    text = lef.macro_text(gds, CELLS_CDL)
    expected = (CASES / "padl_test_inv.lef").read_text()
    assert text == expected
    report("inverter macro matches the hand-written abstract")


def test_pins_follow_subckt_order(tmp_path):
    gds = draw(tmp_path, "padl_test_inv", inverter())

    # Check both .SUBCKT orders against one label order
    forward = lef.macro_text(gds, CELLS_CDL)
    backward = lef.macro_text(gds, CASES / "reversed.cdl")
    assert re.findall(r"^  PIN (\S+)$", forward, re.M) == ["A", "X", "VDD", "VSS"]
    assert re.findall(r"^  PIN (\S+)$", backward, re.M) == ["VSS", "VDD", "X", "A"]
    assert "    DIRECTION INPUT ;" in backward.split("PIN A")[1]
    report("pins follow .SUBCKT order in both directions")


def test_every_metal1_shape_written_once(tmp_path):
    cell = inverter(width=4.32)
    gds = draw(tmp_path, "padl_test_wide", cell)
    text = lef.macro_text(gds, CELLS_CDL)

    drawn = kdb.Region()
    for box in cell["metal1"]:
        drawn.insert(kdb.DBox(*box).to_itype(0.001))
    written = [box.to_itype(0.001) for box in rects(text, "Metal1")]

    # Compare the union and the summed area to find gaps and overlaps
    union = kdb.Region()
    for box in written:
        union.insert(box)
    assert (union ^ drawn).is_empty()
    assert sum(box.area() for box in written) == drawn.merged().area()
    assert "  SIZE 4.32 BY 3.78 ;" in text
    report("every Metal1 shape of the wide cell appears exactly once")


@pytest.mark.parametrize("order", [("inv", "wide"), ("wide", "inv")])
def test_library_sorted_by_name(tmp_path, order):
    widths = {"inv": 1.44, "wide": 4.32}
    paths = [draw(tmp_path, f"padl_test_{key}", inverter(width=widths[key])) for key in order]
    text = lef.library_text(paths, [CELLS_CDL])

    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END padl_test_wide\n\nEND LIBRARY\n")
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == ["padl_test_inv", "padl_test_wide"]
    assert re.findall(r"^  SIZE (\S+) BY", text, re.M) == ["1.44", "4.32"]
    assert "SITE CoreSite ;" in text and "\nSITE " not in text
    report(f"library from {order[0]}, {order[1]} is sorted by name")


def test_output_is_deterministic(tmp_path):
    inv = draw(tmp_path, "padl_test_inv", inverter())
    wide = draw(tmp_path, "padl_test_wide", inverter(width=4.32))

    first = tmp_path / "first" / "padl.lef"
    second = tmp_path / "second" / "padl.lef"
    lef.write_lef([inv, wide], [CELLS_CDL], first)
    assert lef.main(["-o", str(second), "--cdl", str(CELLS_CDL), str(wide), str(inv)]) == 0
    assert first.read_bytes() == second.read_bytes()
    report("two runs give byte-identical files")


# Faulty cells


@pytest.mark.parametrize("width, height, message", [
    (0.48 * 3 + 0.005, 3.78, "not a whole number of CoreSite widths"),
    (1.44, 3.785, "height 3.785"),
])
def test_bad_outline_fails(tmp_path, width, height, message):
    gds = draw(tmp_path, "padl_test_inv", inverter(width=width, height=height))
    with pytest.raises(lef.LefError, match=message):
        lef.macro_text(gds, CELLS_CDL)
    report(f"outline {width:.3f} by {height:.3f} rejected")


@pytest.mark.parametrize("boundary", [
    [(0, 0, 1.44, 3.78), (0, 0, 0.96, 3.78)],
    [(0, 0, 0.96, 3.78), (0, 0, 1.44, 3.78)],
])
def test_two_outlines_fail(tmp_path, boundary):
    gds = draw(tmp_path, "padl_test_inv", dict(inverter(), boundary=boundary))
    with pytest.raises(lef.LefError, match="prBoundary must be exactly one box"):
        lef.macro_text(gds, CELLS_CDL)
    report(f"two outlines rejected, first {boundary[0][2]} wide")


LABELS = inverter()["labels"]


@pytest.mark.parametrize("labels, message", [
    (LABELS[:3], "port A has no Metal1 label"),
    (LABELS + [("B", 1.27, 2.7)], "label B has no CDL port"),
    (LABELS[:3] + [("A", 0.7, 1.68)], "label A at 0.7,1.68 lies on no Metal1"),
    (LABELS[:3] + [("A", 0.97, 1.0)], "labels X and A lie on one Metal1 piece"),
    (LABELS + [("A", 0.45, 1.6)], "port A has 2 labels"),
], ids=["missing", "extra", "off_metal", "shorted", "repeated"])
def test_bad_labels_fail(tmp_path, labels, message):
    gds = draw(tmp_path, "padl_test_inv", relabel(inverter(), labels))
    with pytest.raises(lef.LefError, match=message):
        lef.macro_text(gds, CELLS_CDL)
    report(f"labels rejected: {message}")


def test_short_rail_fails(tmp_path):
    cell = inverter()
    cell["metal1"][0] = (0, 3.56, 1.3, 4.0)
    gds = draw(tmp_path, "padl_test_inv", cell)
    with pytest.raises(lef.LefError, match="VDD Metal1 does not cover the rail"):
        lef.macro_text(gds, CELLS_CDL)
    report("short VDD rail rejected")


@pytest.mark.parametrize("name, message", [
    ("no_pininfo.cdl", "has no \\*.PININFO line"),
    ("garbled_entry.cdl", "garbled PININFO entry 'X'"),
    ("garbled_direction.cdl", "garbled PININFO entry 'A:Q'"),
    ("partial_pininfo.cdl", "PININFO lacks VSS"),
])
def test_bad_cdl_fails(tmp_path, name, message):
    gds = draw(tmp_path, "padl_test_inv", inverter())
    with pytest.raises(lef.LefError, match=message):
        lef.macro_text(gds, CASES / name)
    report(f"{name} rejected")


def test_command_reports_errors(tmp_path, capsys):
    gds = draw(tmp_path, "padl_test_inv", relabel(inverter(), LABELS[:3]))
    output = tmp_path / "padl.lef"
    assert lef.main(["-o", str(output), "--cdl", str(CELLS_CDL), str(gds)]) == 1
    assert "port A has no Metal1 label" in capsys.readouterr().err
    assert not output.exists()
    report("command line exits 1 on a missing label")
