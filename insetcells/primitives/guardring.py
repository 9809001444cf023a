from dataclasses import dataclass

import klayout.db as db

from insetcells import draw, tech
from insetcells.views.xschem import Port

WIDTH = tech.CNT_A + 2 * tech.CNT_C         # narrowest Activ that holds a contact row
MAX_WIDTH = 1.5                             # four contact rows, below the Cnt.b1 arrays
MIN_INNER = 1.0
MAX_INNER = 1000.0
RAILS = {"p": "VSS", "n": "VDD"}


def frame(x1, y1, x2, y2, width):
    """Region of a closed frame of `width` outside the box, in database units."""
    def dbu(value):
        return int(round(tech.snap(value) / tech.DBU))
    outer = db.Box(dbu(x1 - width), dbu(y1 - width), dbu(x2 + width), dbu(y2 + width))
    inner = db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
    return db.Region(outer) - db.Region(inner)


def contact_rows(width):
    """Centres of the contact rows across a ring of `width`, from its outer edge, and the array's inset."""
    rows = draw.centred_count(width, tech.CNT_A, tech.CNT_B, tech.CNT_C)
    span = rows * tech.CNT_A + (rows - 1) * tech.CNT_B
    inset = tech.snap((width - span) / 2 - tech.GRID / 4)
    return [inset + tech.CNT_A / 2 + index * (tech.CNT_A + tech.CNT_B) for index in range(rows)], inset


def guardring(canvas, box, kind, net, width=WIDTH, label=True):
    """Draw a ring whose Activ starts at the edge of `box` (x1, y1, x2, y2) and is `width` wide.

    Returns the outer edge of the ring with its pSD, or for an n ring of the NWell that
    nwell() draws around it.
    """
    if kind not in RAILS:
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    width = tech.length("ring width", width, WIDTH, MAX_WIDTH)
    x1, y1, x2, y2 = (tech.length("ring box", value, -1e6, 1e6) for value in box)
    if min(x2 - x1, y2 - y1) < MIN_INNER - 1e-9:
        raise ValueError(f"ring inner box {x2 - x1:g} x {y2 - y1:g} um is below {MIN_INNER:g} um")

    canvas.polygon(tech.ACTIV, frame(x1, y1, x2, y2, width))
    if kind == "p":
        grow = tech.PSD_C1
        canvas.polygon(tech.PSD, frame(x1 + grow, y1 + grow, x2 - grow, y2 - grow, width + 2 * grow))
        reach = width + grow
    else:
        reach = width + tech.NW_E

    # CONTACTS
    # The horizontal rows run through the corners, so they keep the same inset from the outer
    # edge as from the sides and the Metal1 frame covers their end cuts too.
    rows, inset = contact_rows(width)
    for offset in rows:
        for y in (y1 - width + offset, y2 + width - offset):
            draw.cut_row(canvas, tech.CONT, y, x1 - width, x2 + width, tech.CNT_A, tech.CNT_B, inset)
        for x in (x1 - width + offset, x2 + width - offset):
            draw.cut_column(canvas, tech.CONT, x, y1, y2, tech.CNT_A, tech.CNT_B, tech.CNT_B)

    # METAL1
    metal_gap = inset - tech.M1_C1
    metal = width - 2 * metal_gap
    canvas.polygon(tech.METAL1, frame(x1 - metal_gap, y1 - metal_gap, x2 + metal_gap, y2 + metal_gap, metal))
    if label:
        corner = (x1 - width + metal_gap, y1 - width + metal_gap)
        canvas.pin(0, net, corner[0], corner[1], corner[0] + metal, corner[1] + metal)
    return (x1 - reach, y1 - reach, x2 + reach, y2 + reach)


def nwell(canvas, box, ring_width=WIDTH):
    """NWell over an n+ ring drawn around `box` and everything inside it."""
    x1, y1, x2, y2 = box
    reach = ring_width + tech.NW_E
    canvas.box(tech.NWELL, x1 - reach, y1 - reach, x2 + reach, y2 + reach)


@dataclass(frozen=True)
class GuardRing:
    """A bare tap ring around an empty box, for a designer to place around devices of their own."""

    kind: str = "p"
    inner_width: float = 6.0
    inner_height: float = 4.0
    width: float = WIDTH

    def __post_init__(self):
        if self.kind not in RAILS:
            raise ValueError(f"ring kind must be 'p' or 'n', not {self.kind!r}")
        for key in ("inner_width", "inner_height"):
            object.__setattr__(self, key, tech.length(key, getattr(self, key), MIN_INNER, MAX_INNER))
        object.__setattr__(self, "width", tech.length("width", self.width, WIDTH, MAX_WIDTH))

    @property
    def rail(self):
        return RAILS[self.kind]

    @property
    def name(self):
        size = f"{tech.tag(self.inner_width)}x{tech.tag(self.inner_height)}"
        return f"guardring_{self.kind}_{size}_w{tech.tag(self.width)}"

    def pins(self):
        return [Port(self.rail, "inout")]

    def layout(self):
        return build(self)

    def devices(self):
        return []

    def draw(self, canvas, x0=0.0, y0=0.0, label=True):
        """Ring around the box whose lower left corner is (x0, y0); returns its outer edge."""
        box = (x0, y0, x0 + self.inner_width, y0 + self.inner_height)
        edge = guardring(canvas, box, self.kind, self.rail, width=self.width, label=label)
        if self.kind == "n":
            nwell(canvas, box, ring_width=self.width)
        return edge


def build(ring):
    canvas = draw.Canvas.new(ring.name)
    ring.draw(canvas)
    return canvas
