"""LEF abstract writer"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tech import template  # noqa: E402
from tech.rules import DBU, LAYERS  # noqa: E402

SITE_WIDTH = round(template.SITE_WIDTH / DBU)
ROW_HEIGHT = round(template.CELL_HEIGHT / DBU)
VSS_RAIL = tuple(round(y / DBU) for y in template.VSS_RAIL_Y)
VDD_RAIL = tuple(round(y / DBU) for y in template.VDD_RAIL_Y)

BOUNDARY = LAYERS["prBoundary"]
METAL1 = LAYERS["Metal1"]
METAL1_LABEL = LAYERS["Metal1.text"]
METAL2 = LAYERS["Metal2"]

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAIL_USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


# CDL ports


def read_cdl(cdl_path):
    """Return {subckt name: [(port, direction), ...]} in .SUBCKT port order."""
    lines = []
    for line in Path(cdl_path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if len(words) < 2:
                raise LefError(f"{cdl_path}: .SUBCKT without a name")
            name = words[1]
            if name in subckts:
                raise LefError(f"{cdl_path}: subckt {name} defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            subckts[name] = {"ports": ports, "pininfo": None}
        elif keyword == ".ENDS":
            name = None
        elif keyword == "*.PININFO" and name is not None:
            if subckts[name]["pininfo"] is not None:
                raise LefError(f"{cdl_path}: subckt {name} has two PININFO lines")
            subckts[name]["pininfo"] = words[1:]

    return {name: pin_directions(cdl_path, name, entry["ports"], entry["pininfo"])
            for name, entry in subckts.items()}


def pin_directions(cdl_path, name, ports, pininfo):
    where = f"{cdl_path}: subckt {name}"
    if pininfo is None:
        raise LefError(f"{where} has no *.PININFO line")
    if len(set(ports)) != len(ports):
        raise LefError(f"{where} repeats a port")

    # Parse name:direction pairs
    directions = {}
    for token in pininfo:
        match = re.fullmatch(r"([^:\s]+):([A-Za-z])", token)
        if not match or match.group(2).upper() not in DIRECTIONS:
            raise LefError(f"{where}: garbled PININFO entry '{token}'")
        port, letter = match.groups()
        if port in directions:
            raise LefError(f"{where}: PININFO lists {port} twice")
        if port not in ports:
            raise LefError(f"{where}: PININFO names {port}, which is no port")
        directions[port] = DIRECTIONS[letter.upper()]

    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{where}: PININFO lacks {' '.join(missing)}")
    for rail in RAIL_USES:
        if rail not in ports:
            raise LefError(f"{where} has no {rail} port")
    return [(port, directions[port]) for port in ports]


# GDS geometry


def boxes(region, where):
    result = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{where}: shape {polygon} is not Manhattan")
            box = piece.bbox()
            result.append((box.bottom, box.left, box.top, box.right))
    return sorted(result)


def read_gds(gds_path):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.name != Path(gds_path).stem:
        raise LefError(f"{gds_path}: top cell {top.name} is not named like the file")
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{gds_path}: database unit {layout.dbu}, expected {DBU}")

    # Merge into flat copies, because a Region drawn from the layout dies with it
    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # Check the row cell outline
    outline = kdb.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if outline.count() != 1 or not outline.is_box():
        raise LefError(f"{gds_path}: prBoundary must be exactly one box")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary does not start at 0,0")
    if box.width() <= 0 or box.width() % SITE_WIDTH:
        raise LefError(f"{gds_path}: width {um(box.width())} is not a whole "
                       f"number of CoreSite widths ({um(SITE_WIDTH)})")
    if box.height() != ROW_HEIGHT:
        raise LefError(f"{gds_path}: height {um(box.height())}, expected {um(ROW_HEIGHT)}")

    # Collect top cell labels
    labels = []
    for shape in top.shapes(layout.layer(*METAL1_LABEL)).each():
        if shape.is_text():
            labels.append((shape.text_string, shape.text_pos))

    return {
        "name": top.name,
        "width": box.width(),
        "metal1": region(METAL1),
        "metal2": region(METAL2),
        "labels": labels,
    }


# Macro text


def macro_lines(cell, ports, where):
    name = cell["name"]
    width = cell["width"]
    port_names = [port for port, _ in ports]

    # Attach each label to its Metal1 piece
    pieces = list(cell["metal1"].each())
    owners = [None] * len(pieces)
    for text, position in cell["labels"]:
        if text not in port_names:
            raise LefError(f"{where}: label {text} has no CDL port")
        hits = [i for i, piece in enumerate(pieces) if piece.inside(position)]
        if not hits:
            raise LefError(f"{where}: label {text} at {um(position.x)},{um(position.y)} "
                           "lies on no Metal1")
        for i in hits:
            if owners[i] not in (None, text):
                raise LefError(f"{where}: labels {owners[i]} and {text} "
                               "lie on one Metal1 piece")
            owners[i] = text

    labelled = [text for text, _ in cell["labels"]]
    for port in port_names:
        if port not in labelled:
            raise LefError(f"{where}: port {port} has no Metal1 label")
        if labelled.count(port) > 1:
            raise LefError(f"{where}: port {port} has {labelled.count(port)} labels")

    def region_of(owner):
        region = kdb.Region()
        for piece, piece_owner in zip(pieces, owners):
            if piece_owner == owner:
                region.insert(piece)
        return region

    # Check the rails span the cell
    rail_boxes = {
        "VSS": kdb.Box(0, VSS_RAIL[0], width, VSS_RAIL[1]),
        "VDD": kdb.Box(0, VDD_RAIL[0], width, VDD_RAIL[1]),
    }
    for rail, rail_box in rail_boxes.items():
        if not (kdb.Region(rail_box) - region_of(rail)).is_empty():
            raise LefError(f"{where}: {rail} Metal1 does not cover the rail "
                           f"{um(rail_box.left)} {um(rail_box.bottom)} "
                           f"{um(rail_box.right)} {um(rail_box.top)}")

    def rect_lines(region, indent):
        return [f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;"
                for bottom, left, top, right in boxes(region, where)]

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(ROW_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Pins in .SUBCKT order
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;",
                  f"    USE {RAIL_USES.get(port, 'SIGNAL')} ;"]
        if port in RAIL_USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(region_of(port), "        ")
        lines += ["    END", f"  END {port}"]

    # Obstructions
    obstructions = []
    for layer, region in (("Metal1", region_of(None)), ("Metal2", cell["metal2"])):
        if not region.is_empty():
            obstructions += [f"    LAYER {layer} ;"] + rect_lines(region, "      ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines.append(f"END {name}")
    return lines


def macro_text(gds_path, cdl_path):
    """Return the LEF MACRO of one cell GDS, with ports from its CDL."""
    cell = read_gds(gds_path)
    subckts = read_cdl(cdl_path)
    if cell["name"] not in subckts:
        raise LefError(f"{cdl_path}: no subckt {cell['name']}")
    return "\n".join(macro_lines(cell, subckts[cell["name"]], gds_path)) + "\n"


def library_text(gds_paths, cdl_paths):
    """Return the LEF of a library, macros sorted by name."""
    subckts = {}
    sources = {}
    for cdl_path in cdl_paths:
        for name, ports in read_cdl(cdl_path).items():
            if name in subckts:
                raise LefError(f"subckt {name} is in both {sources[name]} and {cdl_path}")
            subckts[name] = ports
            sources[name] = cdl_path

    macros = {}
    for gds_path in gds_paths:
        cell = read_gds(gds_path)
        name = cell["name"]
        if name in macros:
            raise LefError(f"{gds_path}: cell {name} given twice")
        if name not in subckts:
            raise LefError(f"{gds_path}: no CDL subckt {name}")
        macros[name] = macro_lines(cell, subckts[name], gds_path)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name in sorted(macros):
        lines += macros[name] + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write_lef(gds_paths, cdl_paths, lef_path):
    """Write the library LEF of the given cell GDS files."""
    text = library_text(gds_paths, cdl_paths)
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of row cells.")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    parser.add_argument("--cdl", action="append", required=True, help="CDL netlist")
    parser.add_argument("gds", nargs="+", help="cell GDS files")
    args = parser.parse_args(argv)

    try:
        write_lef(args.gds, args.cdl, args.output)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {len(args.gds)} macros to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
