# Standard-cell row template

from pathlib import Path

from tech.rules import LAYERS

STDCELL_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STDCELL_GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
REFERENCE_CELL = "sg13g2_inv_1"

# Row values in um
# Site from the SITE statement of the stdcell LEF.
SITE_NAME = "CoreSite"
SITE_WIDTH = 0.48
CELL_HEIGHT = 3.78

# Metal1 rails over the full cell width, from the ABUTMENT pins of the LEF macro.
VSS_RAIL_Y = (-0.22, 0.22)
VDD_RAIL_Y = (3.56, 4.00)

# Tie rows, wells and implants from the reference cell of the stdcell GDS.
SUBSTRATE_TIE_ACTIV_Y = (-0.15, 0.15)
SUBSTRATE_TIE_PSD_Y = (-0.18, 0.18)
WELL_TIE_ACTIV_Y = (3.63, 3.93)
NWELL_Y = (1.75, 4.17)
NWELL_X_OVERHANG = 0.24
PSD_PMOS_Y = (1.76, 3.60)
PSD_X_OVERHANG = 0.07
TIE_CONTACT_PITCH = 0.48
TIE_CONTACT_FIRST_X = 0.24
TIE_CONTACT_SIZE = 0.16

SOURCES = {
    "SITE_NAME": STDCELL_LEF,
    "SITE_WIDTH": STDCELL_LEF,
    "CELL_HEIGHT": STDCELL_LEF,
    "VSS_RAIL_Y": STDCELL_LEF,
    "VDD_RAIL_Y": STDCELL_LEF,
    "SUBSTRATE_TIE_ACTIV_Y": STDCELL_GDS,
    "SUBSTRATE_TIE_PSD_Y": STDCELL_GDS,
    "WELL_TIE_ACTIV_Y": STDCELL_GDS,
    "NWELL_Y": STDCELL_GDS,
    "NWELL_X_OVERHANG": STDCELL_GDS,
    "PSD_PMOS_Y": STDCELL_GDS,
    "PSD_X_OVERHANG": STDCELL_GDS,
    "TIE_CONTACT_PITCH": STDCELL_GDS,
    "TIE_CONTACT_FIRST_X": STDCELL_GDS,
    "TIE_CONTACT_SIZE": STDCELL_GDS,
}

TEMPLATE = {name: globals()[name] for name in SOURCES}

_EPSILON = 1e-6


def _close(a, b):
    return abs(a - b) < _EPSILON


# LEF reading
def _lef_lines(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"kit file missing: {path}")
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        yield f"{path}:{number}", line.split("#")[0].split()


def _number(where, text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number: {text!r}") from None


def read_lef_site(path, name):
    inside = False
    for where, words in _lef_lines(path):
        if words == ["SITE", name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise ValueError(f"{where}: unreadable SIZE: {' '.join(words)}")
            return _number(where, words[1]), _number(where, words[3])
        elif inside and words == ["END", name]:
            raise ValueError(f"{where}: SITE {name} has no SIZE")
    raise ValueError(f"{path}: no SITE {name}")


def read_lef_macro(path, name):
    # Collect size, site and pin rectangles as (layer, x0, y0, x1, y1).
    macro = {"size": None, "site": None, "pins": {}}
    inside = False
    pin = None
    layer = None
    for where, words in _lef_lines(path):
        if words == ["MACRO", name]:
            inside = True
            continue
        if not inside or not words:
            continue
        keyword = words[0]

        if keyword == "END" and words[1:] == [name]:
            if macro["size"] is None:
                raise ValueError(f"{where}: MACRO {name} has no SIZE")
            return macro
        if keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise ValueError(f"{where}: unreadable SIZE: {' '.join(words)}")
            macro["size"] = (_number(where, words[1]), _number(where, words[3]))
        elif keyword == "SITE":
            macro["site"] = words[1]
        elif keyword == "PIN":
            pin = {"shape": None, "rects": []}
            macro["pins"][words[1]] = pin
        elif keyword == "OBS":
            pin = None
        elif keyword == "SHAPE" and pin is not None:
            pin["shape"] = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            if len(words) != 6 or words[5] != ";":
                raise ValueError(f"{where}: unreadable RECT: {' '.join(words)}")
            rect = tuple(_number(where, word) for word in words[1:5])
            if pin is not None:
                pin["rects"].append((layer, *rect))
    if inside:
        raise ValueError(f"{path}: MACRO {name} has no END")
    raise ValueError(f"{path}: no MACRO {name}")


# Shape picking
def rail_extent(rects, width, line_y):
    # Grow from line_y over every full-width rectangle that touches the band.
    full = [(y0, y1) for x0, y0, x1, y1 in rects if x0 <= _EPSILON and x1 >= width - _EPSILON]
    low = high = line_y
    while True:
        touching = [(y0, y1) for y0, y1 in full if y0 <= high and y1 >= low]
        grown = (min([low] + [y0 for y0, _ in touching]), max([high] + [y1 for _, y1 in touching]))
        if grown == (low, high):
            break
        low, high = grown
    if low == high:
        raise ValueError(f"no full-width shape crosses y = {line_y}")
    return low, high


def span(rects):
    if not rects:
        raise ValueError("no shapes to span")
    return (min(rect[0] for rect in rects), min(rect[1] for rect in rects),
            max(rect[2] for rect in rects), max(rect[3] for rect in rects))


def highest(rects):
    if not rects:
        raise ValueError("no shapes to pick from")
    return max(rects, key=lambda rect: rect[3])


def overhang(rects, width):
    left, _, right, _ = span(rects)
    if not _close(-left, right - width):
        raise ValueError(f"unequal overhang {-left:.3f} and {right - width:.3f}")
    return round(-left, 6)


def contact_row(rects, line_y):
    # Return pitch, first centre and size of the square contacts centred on line_y.
    row = [rect for rect in rects if _close((rect[1] + rect[3]) / 2, line_y)]
    if not row:
        raise ValueError(f"no contacts on y = {line_y}")
    sizes = {round(x1 - x0, 6) for x0, _, x1, _ in row} | {round(y1 - y0, 6) for _, y0, _, y1 in row}
    if len(sizes) != 1:
        raise ValueError(f"contacts on y = {line_y} differ in size: {sorted(sizes)}")
    centres = sorted({round((x0 + x1) / 2, 6) for x0, _, x1, _ in row})
    steps = {round(b - a, 6) for a, b in zip(centres, centres[1:])}
    if len(steps) != 1:
        raise ValueError(f"contacts on y = {line_y} have no single pitch: {centres}")
    return steps.pop(), centres[0], sizes.pop()


# GDS reading
def read_gds_rects(path, cell_name):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"kit file missing: {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path}: no cell {cell_name}")

    # Merge each layer, then cut it into horizontal slabs.
    rects = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        slabs = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        boxes = []
        for polygon in slabs.each():
            if not polygon.is_box():
                layer = f"{info.layer}/{info.datatype}"
                raise ValueError(f"{path}: {cell_name} has a shape on {layer} that is not rectilinear")
            box = polygon.bbox().to_dtype(layout.dbu)
            boxes.append((box.left, box.bottom, box.right, box.top))
        if boxes:
            rects[(info.layer, info.datatype)] = boxes
    return rects, layout.dbu


def gds_layer(rects, name):
    boxes = rects.get(LAYERS[name])
    if not boxes:
        raise ValueError(f"reference cell has no {name} shapes")
    return boxes


# Kit template
def read_kit_template(kit_root):
    kit_root = Path(kit_root)
    if not kit_root.is_dir():
        raise FileNotFoundError(f"PDK not found: no directory {kit_root}")

    # Read the reference macro and its site
    macro = read_lef_macro(kit_root / STDCELL_LEF, REFERENCE_CELL)
    if macro["site"] is None:
        raise ValueError(f"{REFERENCE_CELL} names no SITE")
    site_width, site_height = read_lef_site(kit_root / STDCELL_LEF, macro["site"])
    width, height = macro["size"]
    if not _close(height, site_height):
        raise ValueError(f"{REFERENCE_CELL} height {height} differs from its site's {site_height}")
    rails = {}
    for pin, line_y in (("VSS", 0.0), ("VDD", height)):
        if pin not in macro["pins"] or macro["pins"][pin]["shape"] != "ABUTMENT":
            raise ValueError(f"{REFERENCE_CELL} has no ABUTMENT pin {pin}")
        metal = [rect[1:] for rect in macro["pins"][pin]["rects"] if rect[0] == "Metal1"]
        rails[pin] = rail_extent(metal, width, line_y)

    # Read the reference cell shapes
    rects, _ = read_gds_rects(kit_root / STDCELL_GDS, REFERENCE_CELL)
    boundary = span(gds_layer(rects, "prBoundary"))
    if not all(_close(a, b) for a, b in zip(boundary, (0.0, 0.0, width, height))):
        raise ValueError(f"{REFERENCE_CELL} boundary {boundary} differs from the LEF size")
    metal = gds_layer(rects, "Metal1")
    for pin, line_y in (("VSS", 0.0), ("VDD", height)):
        if not all(_close(a, b) for a, b in zip(rail_extent(metal, width, line_y), rails[pin])):
            raise ValueError(f"{REFERENCE_CELL} {pin} rail differs between LEF and GDS")

    # Pick tie, well and implant shapes
    activ = gds_layer(rects, "Activ")
    implant = gds_layer(rects, "pSD")
    well = gds_layer(rects, "NWell")
    well_span = span(well)
    well_tie = rail_extent(activ, width, height)
    if not (well_span[1] <= well_tie[0] and well_tie[1] <= well_span[3]):
        raise ValueError(f"{REFERENCE_CELL} well tie lies outside NWell")
    lower_pitch, lower_first, lower_size = contact_row(gds_layer(rects, "Cont"), 0.0)
    upper = contact_row(gds_layer(rects, "Cont"), height)
    if upper != (lower_pitch, lower_first, lower_size):
        raise ValueError(f"{REFERENCE_CELL} tie contacts differ between the rails")

    return {
        "SITE_NAME": macro["site"],
        "SITE_WIDTH": site_width,
        "CELL_HEIGHT": site_height,
        "VSS_RAIL_Y": rails["VSS"],
        "VDD_RAIL_Y": rails["VDD"],
        "SUBSTRATE_TIE_ACTIV_Y": rail_extent(activ, width, 0.0),
        "SUBSTRATE_TIE_PSD_Y": rail_extent(implant, width, 0.0),
        "WELL_TIE_ACTIV_Y": well_tie,
        "NWELL_Y": (well_span[1], well_span[3]),
        "NWELL_X_OVERHANG": overhang(well, width),
        "PSD_PMOS_Y": highest(implant)[1::2],
        "PSD_X_OVERHANG": overhang(implant, width),
        "TIE_CONTACT_PITCH": lower_pitch,
        "TIE_CONTACT_FIRST_X": lower_first,
        "TIE_CONTACT_SIZE": lower_size,
    }


def compare_template(values, kit):
    problems = []
    for name, value in values.items():
        if name not in kit:
            problems.append(f"{name}: not read from the kit")
        elif isinstance(value, str) or isinstance(kit[name], str):
            if value != kit[name]:
                problems.append(f"{name}: {value!r} differs from the kit's {kit[name]!r}")
        else:
            ours, theirs = _tuple(value), _tuple(kit[name])
            if len(ours) != len(theirs) or not all(_close(a, b) for a, b in zip(ours, theirs)):
                problems.append(f"{name}: {value} differs from the kit's {kit[name]}")
    return problems


def _tuple(value):
    return tuple(value) if isinstance(value, (tuple, list)) else (value,)
