from dataclasses import dataclass

from insetcells import draw, tech
from insetcells.devices import MosRow, draw_column, draw_tracks
from insetcells.primitives import guardring
from insetcells.views import xschem

COLUMN_PITCH = 0.44
COLUMN_OFFSET = 0.60
RING_MARGIN = 0.40
MAX_INNER = 30.0        # transistor within 20 um of its tie


@dataclass(frozen=True)
class Mos:
    kind: str = "nmos"
    w: float = 1.0          # finger width, um
    l: float = 0.13         # gate length, um
    fingers: int = 2
    dummies: int = 0        # dummy fingers at each end

    @property
    def rail(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def row(self):
        strips = ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]
        left, right = strips[0], strips[-1]
        gates = [left] * self.dummies + ["G"] * self.fingers + [right] * self.dummies
        strips = [left] * self.dummies + strips + [right] * self.dummies
        dummies = list(range(self.dummies)) + list(range(len(gates) - self.dummies, len(gates)))
        return MosRow(self.kind, self.w, self.l, gates, strips, dummies)


def place(canvas, mos, x0=0.0, y0=0.0):
    """Draw the transistor with its columns; returns the box that a ring must clear."""
    row = mos.row()
    plan = row.draw(canvas, x0, y0, gate_order=["G"], strip_order=["S", "D"])
    x1, y1, x2, y2 = plan.extent
    columns = {"G": x1 - COLUMN_OFFSET, "S": x1 - COLUMN_OFFSET - COLUMN_PITCH, "D": x2 + COLUMN_OFFSET}
    tracks = list(plan.gate_tracks.values()) + list(plan.strip_tracks.values())
    draw_tracks(canvas, tracks, {net: [x] for net, x in columns.items()})
    half = (tech.VX_A + 2 * tech.MX_C) / 2
    for net, x in columns.items():
        draw_column(canvas, net, x, [t.y for t in tracks if t.net == net], label=net)
    return (columns["S"] - half, y1, columns["D"] + half, y2)


@dataclass(frozen=True)
class RingCell:
    """A tap ring of a given inner size and width around a small transistor of the ring's kind.

    The sign-off LVS needs a device in every cell, so rings are signed off in this form.
    """

    kind: str = "p"
    inner_width: float = 6.0
    inner_height: float = 4.0
    width: float = guardring.WIDTH

    def __post_init__(self):
        ring = guardring.GuardRing(self.kind, self.inner_width, self.inner_height, self.width)
        for key in ("inner_width", "inner_height", "width"):
            object.__setattr__(self, key, getattr(ring, key))
        need_x, need_y = self.need()
        if need_x > ring.inner_width + 1e-9 or need_y > ring.inner_height + 1e-9:
            raise ValueError(f"{self.name}: the transistor needs inner_width of at least {need_x:g} um "
                             f"and inner_height of at least {need_y:g} um")
        for value in (ring.inner_width, ring.inner_height):
            if value > MAX_INNER + 1e-9:
                raise ValueError(f"{self.name}: inner_width or inner_height over {MAX_INNER:g} um leaves "
                                 f"the transistor out of LU.a and LU.b reach of its ring")

    @property
    def ring(self):
        return guardring.GuardRing(self.kind, self.inner_width, self.inner_height, self.width)

    @property
    def mos(self):
        return Mos("nmos" if self.kind == "p" else "pmos", 1.0, 0.13, 2)

    @property
    def name(self):
        return self.ring.name.replace("guardring_", "ringmos_", 1)

    @property
    def ports(self):
        return ["D", "G", "S", self.mos.rail]

    def pins(self):
        return [xschem.Port(name, "in" if name == "G" else "inout") for name in self.ports]

    def layout(self):
        return build_ring_cell(self)

    def devices(self):
        device = self.mos
        return [xschem.mos("M1", ["D", "G", "S", device.rail], device.model, tech.snap(device.w * device.fingers),
                           device.l, device.fingers)]

    def need(self):
        """Inner box that the transistor and its margins take."""
        probe = draw.Canvas.new("probe")
        x1, y1, x2, y2 = place(probe, self.mos)
        return tech.snap(x2 - x1 + 2 * RING_MARGIN), tech.snap(y2 - y1 + 2 * RING_MARGIN)


def build_ring_cell(cell):
    canvas = draw.Canvas.new(cell.name)
    probe = draw.Canvas.new("probe")
    x1, y1, x2, y2 = place(probe, cell.mos)
    dx = tech.snap((cell.inner_width - (x2 - x1)) / 2 - x1)
    dy = tech.snap((cell.inner_height - (y2 - y1)) / 2 - y1)
    place(canvas, cell.mos, dx, dy)
    cell.ring.draw(canvas)
    return canvas
