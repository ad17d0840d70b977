"""Row frame of a cell"""

from layout.devices import Drawing
from tech import template as row


def frame(layout, name, sites):
    """Start a cell of the given width in sites with rails, ties, well and implant."""
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    width = sites * row.SITE_WIDTH

    draw.rect("prBoundary", 0, 0, width, row.CELL_HEIGHT)

    # supply rails
    draw.rect("Metal1", 0, row.VSS_RAIL_Y[0], width, row.VSS_RAIL_Y[1])
    draw.rect("Metal1", 0, row.VDD_RAIL_Y[0], width, row.VDD_RAIL_Y[1])

    # substrate tie under VSS, well tie under VDD
    draw.rect("Activ", 0, row.SUBSTRATE_TIE_ACTIV_Y[0], width, row.SUBSTRATE_TIE_ACTIV_Y[1])
    draw.rect("pSD", -row.PSD_X_OVERHANG, row.SUBSTRATE_TIE_PSD_Y[0],
              width + row.PSD_X_OVERHANG, row.SUBSTRATE_TIE_PSD_Y[1])
    draw.rect("Activ", 0, row.WELL_TIE_ACTIV_Y[0], width, row.WELL_TIE_ACTIV_Y[1])
    half = row.TIE_CONTACT_SIZE / 2
    for y in (sum(row.SUBSTRATE_TIE_ACTIV_Y) / 2, sum(row.WELL_TIE_ACTIV_Y) / 2):
        for i in range(sites):
            x = row.TIE_CONTACT_FIRST_X + i * row.TIE_CONTACT_PITCH
            draw.rect("Cont", x - half, y - half, x + half, y + half)

    # NWell and pSD over the pMOS half
    draw.rect("NWell", -row.NWELL_X_OVERHANG, row.NWELL_Y[0], width + row.NWELL_X_OVERHANG, row.NWELL_Y[1])
    draw.rect("pSD", -row.PSD_X_OVERHANG, row.PSD_PMOS_Y[0], width + row.PSD_X_OVERHANG, row.PSD_PMOS_Y[1])
    return draw, width


def pin(draw, net, x0, y0, x1, y1, label=None):
    """Metal1 of a port with its pin shape, and the label at the given point or the centre."""
    draw.rect("Metal1", x0, y0, x1, y1)
    draw.rect("Metal1.pin", x0, y0, x1, y1)
    x, y = label if label else ((x0 + x1) / 2, (y0 + y1) / 2)
    draw.label("Metal1.text", net, x, y)


def rails(draw, width):
    """Pin shapes and labels of the two rails."""
    pin(draw, "VSS", 0, row.VSS_RAIL_Y[0], width, row.VSS_RAIL_Y[1])
    pin(draw, "VDD", 0, row.VDD_RAIL_Y[0], width, row.VDD_RAIL_Y[1])

