import klayout.db as db

from insetcells import draw, tech

WIDTH = tech.CNT_A + 2 * tech.CNT_C         # narrowest Activ that holds a contact row
METAL = tech.CNT_A + 2 * tech.M1_C1         # Metal1 over the contacts, below the M1.e width


def frame(x1, y1, x2, y2, width):
    """Region of a closed frame of `width` outside the box, in database units."""
    def dbu(value):
        return int(round(tech.snap(value) / tech.DBU))
    outer = db.Box(dbu(x1 - width), dbu(y1 - width), dbu(x2 + width), dbu(y2 + width))
    inner = db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
    return db.Region(outer) - db.Region(inner)


def guardring(canvas, box, kind, net, width=WIDTH, label=True):
    """Draw a ring whose Activ starts at the edge of `box` (x1, y1, x2, y2) and is `width` wide.

    Returns the outer edge of the ring with its pSD, or for an n ring of the NWell that
    nwell() draws around it.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    if width < WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um leaves no room for a contact row")
    x1, y1, x2, y2 = (tech.snap(v) for v in box)
    width = tech.snap(width)
    inner_span = min(x2 - x1, y2 - y1)
    if inner_span < tech.ACT_B:
        raise ValueError("ring inner box is narrower than Act.b")

    canvas.polygon(tech.ACTIV, frame(x1, y1, x2, y2, width))
    if kind == "p":
        grow = tech.PSD_C1
        canvas.polygon(tech.PSD, frame(x1 + grow, y1 + grow, x2 - grow, y2 - grow, width + 2 * grow))
        reach = width + grow
    else:
        reach = width + tech.NW_E

    # CONTACTS AND METAL1
    middle = width / 2
    margin = tech.CNT_C
    left, right = x1 - middle, x2 + middle
    bottom, top = y1 - middle, y2 + middle
    for y in (bottom, top):
        draw.cut_row(canvas, tech.CONT, y, left - middle, right + middle,
                     tech.CNT_A, tech.CNT_B, margin)
    for x in (left, right):
        draw.cut_column(canvas, tech.CONT, x, bottom + middle, top - middle,
                        tech.CNT_A, tech.CNT_B, tech.CNT_B)
    metal_gap = (width - METAL) / 2
    canvas.polygon(tech.METAL1, frame(x1 - metal_gap, y1 - metal_gap, x2 + metal_gap,
                                      y2 + metal_gap, METAL))
    if label:
        canvas.pin(0, net, left - METAL / 2, bottom - METAL / 2, left + METAL / 2, bottom + METAL / 2)
    return (x1 - reach, y1 - reach, x2 + reach, y2 + reach)


def nwell(canvas, box, ring_width=WIDTH):
    """NWell over an n+ ring drawn around `box` and everything inside it."""
    x1, y1, x2, y2 = box
    reach = ring_width + tech.NW_E
    canvas.box(tech.NWELL, x1 - reach, y1 - reach, x2 + reach, y2 + reach)

